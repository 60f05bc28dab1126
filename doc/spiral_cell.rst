Spiral cell
===========

``spiral_cell`` is one kit inductor2 spiral on TopMetal2 inside a closed ground ring. It is the class of the driver's output shunt spiral and VCC feed, which carries the average collector current of four cells, sized for about 95 mA, four cells at the top of the cascode cell's power bench at fast_high; the driver draws less at the top of its own sweep. At the kit's 16 mA/um for TopMetal2 (SG13G2 Process Specification, section 2.15, Maximum Current Densities) 95 mA needs 5.94 um, so the track is 8 um wide and carries up to 128 mA. The spiral has one turn, so no underpass and no TopVia2 lies in the current path, and both leads stay on TopMetal2 to the cell edge.

With an inner diameter of 100 um, the model (doc/passives.rst) gives 219 pH for the turn with the gap that the feed lines leave in it, and 239 pH at low frequency with the feed lines, within 0.1 % of the partial-inductance sum over the drawn PCell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - la
     - TopMetal2
     - spiral lead LA, the RF end (the combining node in the driver)
   * - lb
     - TopMetal2
     - spiral lead LB, the supply end (VCC, bypassed to ground in the driver)
   * - vss
     - Metal1
     - ground ring over ptap, and the substrate node of the spiral model

The la and lb labels sit on the PCell's pins, where each lead leaves the spiral. The own extraction relies on this (see below).

Devices
-------

The sizes live in ``cells/spiral_cell.params``. The layout script ``layout/spiral_cell.py`` reads them, and ``cells/spiral_cell_sch.tcl`` writes the schematic from them with the kit symbol ``sg13g2_pr/inductor.sym`` and device inductor2.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Role
   * - L1
     - inductor2
     - w = 8 um, s = 2.1 um, d = 100 um, nr_r = 1
     - shunt spiral and VCC feed

The PCell's keep-out octagon (176 um across, with its PWell block) holds no tie, so the ring keeps 6 um outside it. The cell measures 192.0 x 191.0 um (36680 um2).

Extraction
----------

Magic cannot extract inductor2, and the kit has no inductor model, so the cell is signed off on the project's own netlist, ``build/rc/spiral_cell.spice``, written by ``make`` with ``tclsh layout/extract.tcl GDS SCHEMATIC CELL OUT``. The model ``models/inductor2.lib`` is included in every simulation of the sign-off run.

The script works on a flattened copy of the GDS made by KLayout (``layout/extract_cut.py``). Each inductor2 instance is removed whole, with its feed lines, which the model holds. Every lead must carry one label on its pin in the top cell, on the text layer of the pin's metal (134/25 for TopMetal2), and the label names the net of that lead. Magic (``layout/extract_magic.tcl``) then extracts the copy with wire resistance and capacitance. In the netlist, each spiral becomes one pi model with its sizes read from the PCell instance, ``leads=1`` and ``shunt=0``, and the model's oxide and substrate branches are written beside it as plain capacitors and resistors (for L1: CXL1_oxa, RXL1_suba, CXL1_suba and the same on the lb side), with the values of ``lib/viocomb/passives.tcl``. The netlist so shows the spiral's own capacitance to the substrate. Magic's extraction of the whole layout finds only 12.1 fF (the figure the sign-off compared with in an earlier run that kept the feed lines as wires), well under the 37 fF that Magic's own TopMetal2 coefficients (3.23 aF/um2 and 31.2 aF/um of edge) give for the spiral's track, so it does not count the spiral's capacitance to the substrate. Its instance name and substrate net are those of the schematic's inductor2 between the same two nets. The subcircuit takes the schematic's ports in their order.

Each npn13G2 is mended as the sign-off mends it. Magic finds one emitter and leaves it open, so a second Magic run on a copy with a label on each emitter strap gives the emitter's net, and the line is written with all emitters on that net, Nx from the PCell and no le or we. This second copy is not used for the RC run, because Magic's resistance extraction crashes on it. The tie's sub! labels are removed from both copies for the same reason.

The script stops with a message when Magic or KLayout is not on the PATH, when the GDS holds no inductor2, when a lead has no label on its pin or two, and when a schematic port has no label in the layout. A cell without spirals is signed off on Magic's own extraction.

A test holds the written branches to the model's values, and an ngspice run holds the split model (``shunt=0`` with the written branches) to the whole one at 30 GHz (tests/extract.test).

Bench
-----

``benches/spiral_cell/sp.sp`` drives 1 A AC into la with lb and vss grounded, as the spiral is used in the driver, from 1 to 200 GHz in 0.25 GHz steps. The voltage at la is the impedance Z.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - leff_ph
     - Im(Z)/omega at 29.75 GHz
   * - q
     - Im(Z)/Re(Z) at 29.75 GHz
   * - srf_ghz
     - the first frequency at which Im(Z) falls through zero, interpolated between points; not printed when there is none below 200 GHz

Results
-------

Extracted netlist of ``build/rc/spiral_cell.spice`` (``make extracted``), from the runs ``signoff sim signoff/cells.toml spiral --corner CORNER`` at each of the six corners. The figures are the same at all six, because neither the pi model nor Magic's wiring depends on the corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical, slow_low, slow_high, fast_low, fast_high, typical_low
   * - Leff at 29.75 GHz (pH)
     - none
     - 252.4
   * - Q at 29.75 GHz
     - at least 10
     - 21.5
   * - Self-resonance (GHz)
     - above 60
     - 107.6

The extracted netlist holds 56.7 fF of capacitance (the sign-off's pex figure, ``signoff run signoff/cells.toml --only pex``). Of it, 53.4 fF are the spiral's own oxide and substrate branches and 3.4 fF Magic's wiring of the top cell's leads. The schematic netlist, with the whole model and no wiring, gives 248.2 pH, Q = 21.8 and 120.2 GHz (``signoff sim ... --schematic`` at typical and slow_low), so the leads outside the PCell lower the self-resonance by about a tenth.
