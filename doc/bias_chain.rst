Bias chain
==========

``bias_chain`` biases the driver's four cascode cells from the reference current IREF, nominally 100 uA sourced into the chip. An sg13_lv nmos mirror takes IREF and draws twice that current from an sg13_lv pmos mirror on VCC. The pmos mirror sources about 2.3 mA into an npn13G2 reference of two unit instances and 0.3 mA into a diode stack that sets the cascode-base reference. A beta helper drives the bias line, from which each cell takes its base current through its own ballast R1. The chain draws 2.8 to 3.0 mA from VCC, reference included.

Every sg13_lv device is held within 1.2 V between any two of its terminals at the operating point, with IREF off at VCC 2.6 V, and through the ramp bench's VCC and IREF ramps of 20 us. A VCC edge of 10 ns fails: it takes MP3C past 1.2 V while cas charges. npn13G2 devices take the voltage between the nmos and the pmos parts of the chain, pmos cascodes with a gate bias derived from VCC take the rest, and small keep-alive currents keep every cascode conducting when IREF is off.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - iref
     - input
     - reference current, 100 uA sourced into the pin; the pin sits near 1.4 V
   * - vcc
     - supply
     - 2.2 to 2.6 V
   * - bias
     - output
     - base bias line of the cascode cells, from the beta helper's emitter, about 0.9 V
   * - cas
     - output
     - cascode-base reference of the cells, about 1.63 V
   * - vss
     - ground
     - closed Metal1 ring over ptap, substrate and every return

Design
------

IREF flows through QD and the diode-connected MN1 in series. QD lifts the iref node by one Vbe, so that QN, whose base sits on the iref node, holds the drain of MN2 (node x) at about the gate voltage of MN1. The two nmos devices then see nearly the same drain voltage, and MN2, with twice the fingers of MN1, sinks 200 uA. QN passes this current up to the diode-connected MP1 and takes the voltage between x and the pmos mirror.

MP2 (23 fingers against the two of MP1) sources the reference current through its cascode MP2C. MP3 (three fingers) sources 0.3 mA through MP3C into the stack QC1 and QC2, whose top is cas. The stack gives two Vbe, which do not track VCC, and CC (0.6 pF) decouples it next to the chain. Each cell has its own bypass C3 as well.

The reference is built from QR1 and QR2, two npn13G2 instances of one emitter each, at the cells' current density of about 1.1 mA an emitter. The kit's HBT mismatch is an area spread of 10 % for each instance, whatever its emitter count, so only separate instances average it. QRC, a cascode of two emitters with its base on cas, holds the collectors of the reference at the Vce of a cell's common-emitter device (0.74 to 0.77 V against 0.75 to 0.78 V), and the reference and the cell's Q1 dissipate alike. QH, the beta helper, drives the bias line from the reference node and sources the base currents of the four cells. RH sets its current to about 0.2 mA, CB (0.6 pF) decouples the line, and RHC in its collector keeps its Vce under the model's vce_max of 1.6 V at VCC 2.6 V with IREF on.

The reference bases are fed from the bias line through RB1 to RB4, four copies of the cell's ballast R1 in series. CM, between the reference node and the reference bases, compensates the loop that the reference and the helper form (see Stability). A cell's base current passes R1, and the reference's base current, a quarter of a cell's for two emitters against eight, passes four times R1. The ballast drop of the reference then equals that of a cell at every corner, and it does not move the mirror ratio.

Two emitters are the most that the budget allows. Each unit emitter carries 1.1 mA, so four would take 4.5 mA for the reference alone, against the 3 to 4 mA that the chain may take under the driver's 40 mA stretch row.

The gate bias of the pmos cascodes, vpc, is VCC less the source-gate voltages of MPB1 and MPB2, two diode-connected pmos in series fed about 20 uA through RS, so vpc stays about 1.3 V below VCC at every supply. MPK2 and MPK3 mirror MPB1 and feed about 5 uA each into the cascode sources w2 and w3, whether IREF is on or off.

sg13_lv stress
--------------

An sg13_lv nmos has its bulk on the substrate, so its drain and gate must stay within 1.2 V of vss. A pmos in a well of its own, tied to its source, can take the upper part of VCC. The table gives what bounds each device, first at the operating point and then with IREF off, where every resistor but RH, RHC and RS carries almost nothing.

.. list-table::
   :header-rows: 1

   * - Devices
     - Operating point
     - IREF off
   * - MN1, MN2
     - drain and gate near 0.6 to 0.7 V, set by the gate voltage of MN1 at 100 uA; the drain of MN2 cannot rise above the iref node less the Vbe of QN
     - the iref node falls to zero with MN1, QN is cut off and cannot raise x, so both devices sit near vss
   * - MP1
     - diode-connected, so every voltage is its source-gate voltage at 200 uA, 0.86 V at most
     - the same diode at leakage current, less
   * - MP2, MP3, MPK2, MPK3, MPB1
     - sources and wells on vcc, gates on the diodes MP1 or MPB1; drains w2 and w3 are the sources of the cascodes, at vpc plus their source-gate voltage, 0.4 to 0.7 V below VCC
     - the keep-alive currents hold MP2C and MP3C conducting, so w2 and w3 stay at vpc plus a subthreshold source-gate voltage, about 1.0 V below VCC
   * - MP2C, MP3C
     - own wells on w2 and w3, gates on vpc, drains on the reference node (about 1.7 V) and cas (1.63 V)
     - the keep-alive currents flow on into the reference and the stack, which hold ref and cas near two Vbe at a few uA, 1.4 to 1.5 V, so no cascode drain falls to ground
   * - MPB2
     - own well on gb, diode-connected between gb and vpc at 20 uA
     - unchanged, because RS feeds it from VCC
   * - QN, QD, QH, QRC
     - npn13G2 take the voltage between the nmos and pmos parts (QN) and between the reference and VCC (QH, through RHC)
     - QN, QD and QRC are cut off; their collector-base junctions take up to 2.6 V, within the model's vbc_max of 5.1 V. QH still carries the helper's current through RH, with its Vce above the model's vce_max of 1.6 V at VCC 2.6 V

The bounds rest on conducting devices in every state: diodes for the gates, the cascodes for w2 and w3, the reference and the stack for their nodes, and QN for x. No node is left to a ratio of leakage currents. With IREF off the chain draws 0.17 to 0.22 mA from VCC, mostly the helper's current through RH, and the keep-alive current in the reference gives each cell about 22 uA (ramp bench, typical, VCC 2.6 V).

The ramp bench follows the states in between: VCC rises from 0 to 2.6 V in 20 us with IREF off and holds, IREF rises to 100 uA in 20 us, and VCC then falls to the corner's supply. The highest stress over the whole ramp is 1.045 V, on MP2 between drain and source with IREF off at VCC 2.6 V.

Devices
-------

The sizes live in ``cells/bias_chain.params``. The layout script reads them, and ``cells/bias_chain_sch.tcl`` writes the schematic from them (``make schematic``); tests hold the committed schematic to its generator and the netlist to the parameter file.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Role
   * - QD
     - npn13G2
     - Nx = 1
     - level shift of the iref node
   * - MN1
     - sg13_lv_nmos
     - 2 x 2 um / 1 um
     - mirror input, diode-connected
   * - MN2
     - sg13_lv_nmos
     - 4 x 2 um / 1 um
     - mirror output, 200 uA
   * - QN
     - npn13G2
     - Nx = 1
     - cascode of MN2, takes the voltage up to the pmos mirror
   * - MP1
     - sg13_lv_pmos
     - 2 x 10 um / 0.5 um
     - pmos mirror input, diode-connected
   * - MP2, MP2C
     - sg13_lv_pmos
     - 23 x 10 um / 0.5 um each
     - reference current source and its cascode
   * - MP3, MP3C
     - sg13_lv_pmos
     - 3 x 10 um / 0.5 um each
     - stack current source and its cascode
   * - MPB1, MPB2
     - sg13_lv_pmos
     - 2.5 um / 0.5 um each
     - cascode gate bias vpc, diode-connected
   * - RS
     - rhigh
     - 0.5 x 22 um, about 72 kohm
     - feed of MPB1 and MPB2
   * - MPK2, MPK3
     - sg13_lv_pmos
     - 1.25 um / 1 um each
     - keep-alive feeds of the cascodes
   * - QC1, QC2
     - npn13G2
     - Nx = 1 each
     - cascode-base stack
   * - CC
     - cap_cmim
     - 20 x 20 um, about 0.6 pF
     - decoupling of cas
   * - QRC
     - npn13G2
     - Nx = 2
     - cascode of the reference
   * - QR1, QR2
     - npn13G2
     - Nx = 1 each
     - reference, two separate instances
   * - RB1 to RB4
     - rppd
     - 0.5 x 1.8 um each, about 4.2 kohm in all
     - reference ballast, four times the cell's R1
   * - QH
     - npn13G2
     - Nx = 1
     - beta helper
   * - RH
     - rppd
     - 0.5 x 8 um, about 4.2 kohm
     - helper current
   * - RHC
     - rppd
     - 0.5 x 1.8 um, about 1.05 kohm
     - helper collector, keeps its Vce under 1.6 V
   * - CB
     - cap_cmim
     - 20 x 20 um, about 0.6 pF
     - decoupling of the bias line
   * - CM
     - cap_cmim
     - 14 x 14 um, about 0.3 pF
     - compensation of the helper loop, bottom plate on the reference node

Layout
------

``layout/bias_chain.py`` places the devices in one row inside a closed Metal1 ring over ptap, nmos and npn13G2 devices nearest the ring. Each terminal rises on Metal3 to its own Metal4 track in a band above the row, and the three capacitors stand above the band. The tracks of the reference node and the reference bases run on under CM, whose bottom plate drops on Metal5 to the first and whose top plate reaches the second through an island. The pmos devices on VCC share one well, and MP2C, MP3C and MPB2 each have a well of their own. Each well is tied to its source bar through ntap1 cells under the bar, one at each end of the wide devices. The ports are labelled on their Metal4 tracks (iref, vcc, bias, cas) and on the ring (vss). The cell measures 219.06 x 71.98 um.

Three paths are drawn for the mirror's accuracy rather than for routing alone. The sources of the pmos devices on VCC are joined on Metal1 and Metal2 along the well, so that MP1 and MP2 see the same supply. The drains of MP2 and the sources of MP2C rise on 1.5 um risers. A first layout with 0.6 um risers, and sources joined only through the vcc track, dropped 60 mV between MP2 and MP2C and ran 7 % below the schematic at slow_low. The emitters of QR1, QR2 and QC2 go straight down to the ring, so that the reference sits on the cells' ground and not behind the length of the vss track.

Benches
-------

The benches are ngspice decks under ``benches/bias_chain``. Each holds the chain with four cascode cells on its bias and cas lines, as in the driver, and 2 pH between the cells' ground and the bench ground.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - chain_dc
     - operating point, IREF 100 uA, chain and cells on their own supplies
     - ichain_ma (the chain's VCC current), ic_cell_ma (collector current of cell 1), cas_v, bias_v, lv_vmax_v
   * - chain_ramp
     - transient: VCC 0 to 2.6 V in 20 us with IREF off, IREF 0 to 100 uA in 20 us, VCC down to the corner's supply
     - lv_vmax_v over the whole transient, ichain_off_ma (IREF off, VCC 2.6 V) and ichain_on_ma
   * - chain_ring
     - transient from the operating point without RF drive: 200 uA for 100 ps into the bias line at 1 ns, 20 ns at a step of at most 5 ps
     - bias_pp_mv and cas_pp_mv (peak to peak from 15 to 20 ns), ring_pp_mv (the greater of the two), ring_decay_db (bias, last window against the window from 1 to 6 ns)

lv_vmax_v is measured by ``benches/bias_chain/stress.tcl``, which signoff runs after each run of either deck. The deck writes all node voltages to an ascii raw file. The script reads the sg13_lv devices of the chain and their d, g, s and b nets from the netlist that signoff simulated (schematic or extracted), maps them through the chain's instance in the deck, and takes the greatest magnitude of the six terminal differences over every device and every point. A missing file, vector or device, a garbled raw file or a value that is no number stops it with an error, which fails the run.

The swings of chain_ring are measured by ``benches/bias_chain/ring.tcl`` from the ascii raw file of v(bias) and v(cas). It takes the last point as the end of the run and the kick time and window length from its arguments (1 ns and 5 ns in ``signoff/cells.toml``). A missing file or vector, a garbled raw file, a run too short for both windows, or a bias line that does not move after the kick stops it with an error. A late swing under 1 nV counts as 1 nV in the decay.

Results
-------

Extracted RC netlists of the chain with CM and the cells, from the run ``taskset -c 2-5 signoff run signoff/cells.toml`` (SIGNOFF PASS). The rows are lv_stress and lv_stress_ramp (1.2 V at most), ic_cell (8.0 to 10.0 mA), ring (1 mV at most, see Stability) and, as a stretch row, ichain (3.5 mA at most). The same run on the layout before CM gave the same figures to the digits of the table, and bias and cas voltages within 1 uV of these at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Chain VCC current (mA)
     - Ic of one cell (mA)
     - lv_vmax, operating point (V)
     - lv_vmax over the ramps (V)
     - Chain current, IREF off (mA)
   * - typical
     - 2.97
     - 8.94
     - 0.784
     - 1.019
     - 0.19
   * - typical_low
     - 2.86
     - 8.55
     - 0.880
     - 1.019
     - 0.19
   * - slow_low
     - 2.82
     - 8.27
     - 0.946
     - 1.043
     - 0.17
   * - slow_high
     - 3.01
     - 8.94
     - 0.786
     - 1.043
     - 0.17
   * - fast_low
     - 2.91
     - 8.79
     - 0.831
     - 1.045
     - 0.22
   * - fast_high
     - 3.03
     - 9.25
     - 0.684
     - 1.045
     - 0.22

The ramp reaches VCC 2.6 V at every corner, so the ramp figure depends on the process corner only. The cell current rises with VCC because MP2 has 0.33 V between source and drain at VCC 2.2 V and 0.57 V at 2.6 V (slow corners), and the current of its 0.5 um channel changes by about 8 % over that range. The window of ic_cell is 1 mA either side of the cell's design current of 9 mA. Its top is the current at which four cells alone take the driver's 40 mA stretch row, and the cell's own rows hold at the currents the chain gives, the lowest being 8.27 mA at slow_low, where Psat is 10.25 dBm against the 9.5 dBm row. Four cells at fast_high and the chain take 40.0 mA, on the stretch limit.

The lowest stress margins are in the states with IREF off, where MP2 and MPK2 carry about 1.04 V between drain and source. They are set by vpc, which sits one subthreshold source-gate voltage of MP2C below w2. A vpc further below VCC would give MP2 more headroom at VCC 2.2 V but less margin with IREF off.

Stability
---------

The reference and the helper form a loop. The reference bases (rb) drive QR1 and QR2, whose collector current sets the reference node (ref) through QRC at the high-impedance output of MP2C, QH follows ref onto the bias line, and RB1 to RB4 return the bias line to rb. The loop is negative feedback, with 22 to 52 dB of gain at DC (the output resistance of MP2C rises with VCC), and it has three poles near one another: ref with its own capacitance, rb with RB1 to RB4 against the diffusion capacitance of the reference, and the bias line behind the emitter resistance of QH with CB and the inputs of the four cells. Left to itself it has little phase margin.

In the extracted layout the helper's collector track (hc) runs beside the track of the reference bases and couples 1.84 fF to it, and about 0.5 fF more to the nodes between RB1 and RB4. hc carries the bias line's current through RHC, so it swings with the line, and the coupling closes a second path from ref back to rb. With it, the phase of the loop gain reaches -180 degrees at 2.1 to 2.7 GHz with 6 to 16 dB of gain left, and the bias and cas lines oscillate. At full swing the oscillation runs at 1.28 GHz at typical and 1.17 GHz at fast_high (rising crossings of the bias line through its mean from 15 to 20 ns, in chain_ring at typical and in its 2 ps copy at fast_high, both before CM), lower than the small-signal crossing. The cas line has no loop of its own and swings because the cells' cascode base currents follow the bias line. With the four coupling capacitors removed from the extracted netlist, the helper loop alone crosses unity at 2.0 to 3.8 GHz with a phase margin of 39 degrees at slow_low, 14 at typical and -1 at fast_high, and a kicked chain at typical rings down.

CM (14 x 14 um, 0.296 pF at typical) from ref to rb makes the reference and its cascode a Miller integrator. The current that RB1 to RB4 carry from the bias line flows into CM, and rb stays at a low impedance. The loop then has a dominant pole at 0.3 to 5 MHz, and its gain falls at 20 dB a decade to unity well below the other poles. It crosses unity at 65 to 96 MHz with 81 to 88 degrees of phase margin and 43.5 dB or more of gain margin, and the path through hc, broken at the coupling capacitors, has less than -27 dB of gain at any frequency. By hand, an integrator of 4.2 kohm and 0.296 pF behind the helper's follower gain of about 0.85 gives 20.7 dB at 10 MHz, and the simulated loop gain at typical is 19.3 dB there. CM carries no DC and leaves the operating point as it was.

.. list-table::
   :header-rows: 1

   * - Corner
     - Without CM, loop gain at -180 degrees
     - Without CM or the hc coupling, unity gain and phase margin
     - With CM, unity gain and phase margin
   * - typical
     - 11.2 dB at 2.37 GHz
     - 2.81 GHz, 14 degrees
     - 80 MHz, 82 degrees
   * - typical_low
     - 7.7 dB at 2.66 GHz
     - 2.41 GHz, 29 degrees
     - 77 MHz, 84 degrees
   * - slow_low
     - 6.4 dB at 2.51 GHz
     - 2.01 GHz, 39 degrees
     - 65 MHz, 88 degrees
   * - slow_high
     - 13.8 dB at 2.11 GHz
     - 2.85 GHz, 6 degrees
     - 69 MHz, 83 degrees
   * - fast_low
     - 9.3 dB at 2.66 GHz
     - 2.86 GHz, 23 degrees
     - 93 MHz, 82 degrees
   * - fast_high
     - 15.9 dB at 2.37 GHz
     - 3.79 GHz, -1 degree
     - 96 MHz, 81 degrees

The loop gains come from Tian's method, a voltage and a current injection in two AC runs of ngspice, on the extracted netlists of ``signoff run signoff/cells.toml --only drc,lvs,pex`` with the chain and four cells placed as in chain_dc. The first column breaks the wire between the end of RB4 and the reference bases, which cuts both paths, the others break the loop between RB4 and its end, so that CM lies inside the loop's amplifier. The decks are copies of the netlists with the injection put in by hand and are not committed.

The row ring of ``signoff/cells.toml`` holds the bench chain_ring to 1 mV peak to peak on either line after settling, at every corner. 1 mV on the bias line moves a cell's current by under 4 %, within its 1 mA window, and a stable chain settles far below it. Without CM the lines swing by 120 to 200 mV, and at fast_high ngspice stops the run at 8.7 ns on the helper's timestep, which fails the row as well (``signoff sim signoff/cells.toml chain_ring`` on the layout before CM). A copy of the deck with a step of at most 2 ps runs through at fast_high and reads 218.9 mV. With CM the bench reads at most 6.3 uV (``signoff run signoff/cells.toml``).

.. list-table::
   :header-rows: 1

   * - Corner
     - ring_pp_mv without CM (mV)
     - Bias decay without CM (dB)
     - ring_pp_mv with CM (mV)
     - Bias decay with CM (dB)
   * - typical
     - 177.0
     - 0.1
     - 0.0025
     - -78.4
   * - typical_low
     - 140.2
     - 0.0
     - 0.0025
     - -80.6
   * - slow_low
     - 122.9
     - 0.0
     - 0.0063
     - -90.0
   * - slow_high
     - 196.4
     - 0.0
     - 0.0057
     - -86.3
   * - fast_low
     - 150.2
     - -0.1
     - 0.0018
     - -79.0
   * - fast_high
     - run stopped at 8.7 ns
     - run stopped
     - 0.0023
     - -76.8

The bench takes 14 s of ngspice CPU time at slow_low on one core (the sign-off's deck under ``taskset -c 5``, with other runs on the machine). The spec group of the cells sign-off on four cores took 272 s with the bench and CM, against 251 s before.

Current spread
--------------

The stretch row ic_spread of ``signoff/cells.toml`` runs the cascode cell's dc bench on the extracted chain and cell at typical_low over 40 mismatch samples (seeds 1 to 40, the kit's mos, hbt, res and cap mismatch sections) and reads 0.113 (sigma over mean) in the run ``make test``, against 0.109 with the stand-in of a single Nx = 8 reference. With CM in the chain it reads 0.103 (``taskset -c 2-5 signoff run signoff/cells.toml``). CM carries no DC, but it is one more device with a mismatch draw, so the same seeds give other samples. ``make mismatch`` on the extracted netlists of the same run (seeds 7301 to 7340, 20 of them for the power bench) gives 11.6 %, against 14.7 % on the stand-in with the same seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - Ic (mA)
     - 8.53
     - 0.99 (11.6 %)
     - 6.79
     - 10.53
   * - S21 at 29.75 GHz (dB)
     - 11.75
     - 0.73
     - 10.50
     - 12.93
   * - S11 at 29.75 GHz (dB)
     - -7.74
     - 0.43
     - -8.39
     - -6.91
   * - mu, 1 to 100 GHz
     - 1.057
     - 0.003
     - 1.052
     - 1.063
   * - Psat (dBm, 20 samples)
     - 11.00
     - 0.29
     - 10.40
     - 11.41
   * - Peak PAE (%, 20 samples)
     - 30.4
     - 0.7
     - 29.2
     - 31.5

Sigma is the sample sigma, with n - 1. A sigma from 40 samples is itself uncertain by about 11 %, so the two seed sets agree, and the limit of 0.05 is missed by both.

Two emitters halve the reference's share of the area spread against one instance, but the chain adds the mismatch of its two mirrors, and the cell's own Q1 keeps its 10 % whatever the reference. The spread that the chain can reach is bounded below by that 10 %, damped only by the cell's ballast drop of about 16 mV against a thermal voltage of 26 mV.
