* the bias chain on a supply of its own, with three idle cells on its lines as in the driver
.subckt bias_on_chain bias cas
xchain iref chain_vcc bias cas 0 bias_chain
iiref 0 iref 100u
vchain chain_vcc 0 {vdd}
vcompanion companion_vcc 0 {vdd}
xcompanion1 cin1 companion_vcc bias cas 0 cascode_cell
xcompanion2 cin2 companion_vcc bias cas 0 cascode_cell
xcompanion3 cin3 companion_vcc bias cas 0 cascode_cell
rcompanion1 cin1 0 50
rcompanion2 cin2 0 50
rcompanion3 cin3 0 50
.ends
