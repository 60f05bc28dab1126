Sizing tool: equations
======================

The tool rates a stage of equal cells from the figures of one reference cell, with the closed-form equations of the modular approach ("Modular design approach for mm-wave watt-level SiGe power amplifiers", sections 2.4, 3.5 and 6.3). It reads a requirement, takes the reference cell at the corner of least output power from the technology data ``tech/sg13g2_cascode.tcl`` (doc/characterisation.rst), scales it to 1, 2, 4 and 8 cells, sizes the output shunt spiral for each count and picks the least count whose combined power reaches the requirement with its margin. The equations live in ``lib/viocomb/equations.tcl`` (``package require viocomb::equations``) and the command is ``bin/viocomb``. Release 0.1 holds the equations and the rating of the cell count. The explorer, the writers and the prover follow.

Requirement
-----------

A requirement is a Tcl dict of field value pairs in a file, one field a line, and a line that starts with ``#`` is a comment. ``specs/vsat_driver.tcl`` holds the VSAT driver's, from the locked specification.

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
     - Range
     - VSAT driver
   * - name
     - name of the stage
     - one word
     - vsat_driver
   * - band_ghz
     - band, {low high}
     - 1 to 300 GHz, low not above high, and it must hold the technology data's frequency
     - {29.5 30}
   * - psat_dbm
     - least Psat into the load
     - -30 to 40 dBm
     - 13
   * - gain_db
     - least small-signal gain
     - 0 to 40 dB
     - 10
   * - pae_pct
     - least peak PAE
     - 0.1 to 99.9 %
     - 15
   * - vcc_v
     - supply range, {low high}
     - 0.5 to 5 V, and inside the supplies of the sign-off corners that the technology data holds (2.2 to 2.6 V in signoff/cells.toml)
     - {2.2 2.6}
   * - load_ohm
     - load resistance
     - 1 to 1000 ohm
     - 50

A requirement that is garbled, misses a field, holds an unknown field or has a value out of range stops the tool. So does one that no cell count can meet: more Psat than eight cells give at the worst corner after the output network, more gain than the cell's small-signal gain at that corner, or more PAE than the cell's peak PAE there. The message names the field and the reason (for example ``requirement field psat_dbm: 20 dBm is more than 8 cells give at slow_low, 19.13 dBm``), it goes to the standard error, the exit status is 1 and nothing else is printed or written.

Equations
---------

Every equation takes SI units (W, V, A, ohm, H, F, Hz), efficiencies and PAE as fractions and gains as ratios, except where the table says otherwise. Complex values are lists {re im} of ``math::complexnumbers``. Each procedure stops with the argument named when a value is missing, no number or out of its range.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Equation
     - Thesis
   * - ``loadline vmax imax``
     - Zopt = Vmax/Imax, Po = 0.5 Re(Vmax Imax*), from amplitudes or phasors
     - section 2.4.2, equation 2.6
   * - ``scale cell q``
     - Q cells in parallel: Po and Pin plus 10 log Q, Icc, Imax and Cout times Q, Zopt, Zin, rload and lload over Q, gain, efficiency, PAE and Vmax kept
     - section 6.3, equations 6.5 to 6.9
   * - ``module_zopt zopt cells modules``
     - load of each of N modules sharing the cells, Zopt,cell N/cells, which doubles when N doubles at a fixed output power
     - section 6.3, Table 6.6
   * - ``cell_count power modules efficiency po_cell``
     - Q = ceil(Pdes/(N eta_CNW Po,cell))
     - section 6.3, equation 6.12
   * - ``combined_power po_cell cells modules efficiency``
     - Po = Po,cell Q N eta_CNW
     - section 6.3, equation 6.15
   * - ``parallel zopt f``, ``shunt_inductance zopt f``
     - parallel form of the load, RA = 1/Re(1/Zopt) and L = -1/(w Im(1/Zopt)), which sizes the shunt spiral
     - section 6.3
   * - ``series_inductance zopt f``
     - Im(Zopt)/w, which reproduces Table 6.6 only and is 1 + (R/X)^2 times too small for the spiral
     - section 6.3, Table 6.6
   * - ``shunt_efficiency ra l q f``
     - eta_Lsh = 1/(1 + RA/(Q w L)), RA and L in parallel form
     - section 6.3, equation 6.14
   * - ``match_efficiency from to q``
     - single-section LC match, 1/(1 + sqrt(ITR - 1)/Q), ITR the ratio of the two resistances
     - section 2.4.2, equation 2.7
   * - ``resonance l c``
     - 1/(2 pi sqrt(L C)), the shunt spiral with the cells' Cout
     -
   * - ``pae_two_stage pae1 g1 pae2 g2``
     - PAE of two cascaded stages
     - section 2.4.3, equation 2.8
   * - ``pae_cascade blocks input``
     - PAE of K power blocks, each {gain output_efficiency network_gain}, behind a splitter of gain input: (1 - 1/GPA) / sum of 1/(eta_k GCNW,k times the gains after block k)
     - section 6.3, equation 6.2 (Appendix B)
   * - ``combining_efficiency zin zopt intrinsic``
     - equal inputs: eta_intr times the load mismatch factor, Re Zin/Re Zopt when the current limits and Re Yin/Re Yopt when the voltage limits
     - section 3.5, equations 3.4 to 3.10

The thesis tells current from voltage limiting by the real parts of Zin and Zopt. The tool compares their magnitudes, which is the same for real loads and keeps the factor continuous where the two meet.

Rating
------

The reference cell is the single cell at the corner of least Po (slow_low for the committed data), because every row of the specification must hold at every corner. For each count of 1, 2, 4 and 8 cells the tool scales the cell, takes the load's parallel form and sizes a one-turn inductor2 spiral (w 8 um, s 2.1 um, the spiral cell's class) by bisection on its inner diameter, between the PCell's least and 200 um, until the project's spiral model gives the required Leff at the technology data's frequency. The spiral's Q from that model enters equation 6.14. Where the required L lies outside the one-turn range (99.1 to 673.9 pH at 29.75 GHz), the spiral at the nearer end stands in for Q and the row is marked. The output network's efficiency is the shunt spiral's (6.14) times that of a single-section match from RA to the load at the same Q (2.7).

The combined power (6.15) uses one module. The gain is the cell's small-signal gain plus the output network's efficiency in dB. The PAE at Psat comes from equation 6.2 with one block, the cell's output efficiency and gain at Psat and the output network, and the input splitter left out. The target is the required Psat plus 1 dB of margin, as section 6.3 of the thesis sets its target, and the pick is the least count whose combined power reaches it. Equation 6.12 is printed beside the pick with the network efficiency of the picked count.

Command
-------

``bin/viocomb equations SPEC`` (tclsh) prints the requirement, the reference cell at every corner with its load line, and the rating of every count. Output of ``bin/viocomb equations specs/vsat_driver.tcl`` on the committed technology data:

.. code-block:: text

   requirement vsat_driver: 29.5 to 30 GHz, Psat 13 dBm, gain 10 dB, PAE 15 %, VCC 2.2 to 2.6 V, 50 ohm
   technology data sg13g2_cascode.tcl, 29.75 GHz

   reference cell (one cell) at every corner
   corner       Po dBm  Gss dB  peak PAE %  eff %  Icc mA  Vmax V  Imax mA  Vmax/Imax ohm  Zopt ohm        Cout fF
   slow_low     10.69   14.48   30.37       34.87  15.29   1.624   19.65    82.65          60.70 + j56.02  34.64
   typical      12.1    15.52   32.51       35.11  19.23   1.895   23.24    81.54          59.96 + j55.27  32.64
   fast_high    13.49   16.44   34.8        33.63  25.56   2.245   28.27    79.41          55.91 + j56.45  30.75
   slow_high    11.75   15.3    32.26       36.71  15.69   2.045   21.71    94.20          63.49 + j69.56  34.16
   fast_low     12.31   15.53   32.13       31.27  24.75   1.769   26.56    66.60          48.23 + j45.90  31.13
   typical_low  11.51   15.05   31.34       33.66  19.11   1.671   22.03    75.85          58.29 + j48.53  32.87
   worst corner: slow_low (least Po)

   cell counts at slow_low
   cells  Zopt Zcell/Q ohm  Zopt load-pull ohm  error %  RA ohm  Lsh par pH  Lsh ser pH  spiral d um  Q     eta_Lsh dB  eta_match dB  f_res GHz  Po dBm  Gss dB  PAE at Psat %
   1      60.70 + j56.02    60.70 + j56.02      0.0      112.40  651.6       299.7       196.2        17.4  -0.22       -0.27         33.50      10.20   13.99   19.3
   2      30.35 + j28.01    30.35 + j29.23      2.9      56.20   325.8       149.8       123.5        21.6  -0.18       -0.07         33.50      13.45   14.23   21.1
   4      15.18 + j14.01    16.25 + j15.55      8.4      28.10   162.9       74.9        70.2         20.8  -0.19       -0.18         33.50      16.34   14.11   20.2
   8      7.59 + j7.00      -                   -        14.05   81.4        37.5        43.7*        18.4  -0.21       -0.36         33.50      19.15   13.91   18.7
   * outside the one-turn spiral's range: Q of its nearer end

   cells: 4, the least count whose combined power reaches 14.0 dBm (Psat and margin); equation 6.12 gives Q = 3

The load-pull column holds the characterisation's own Zopt of two and four cells, which the technology data carries at slow_low only. The resonance of the parallel-form spiral with Q times the cell's Cout lands at 33.50 GHz for every count, because the load-pull's Zopt at Psat asks for less shunt inductance than the small-signal Cout of the cell on the bias chain's decoupling would resonate at 29.75 GHz. Equation 6.12 asks for three cells, and the binary tree takes four.

Comparisons
-----------

``tests/equations.test`` holds every equation to a hand calculation written in the test (within 0.1 %, with a case just past it), and to the thesis tables and the characterisation data as below. The figures are from the run ``tclsh tests/all.tcl`` on the committed technology data.

.. list-table::
   :header-rows: 1

   * - Comparison
     - With
     - Tolerance
     - Reached
   * - Zopt and Po of the load line, every corner and count
     - the load-pull's |Zopt| and Po
     - 2 % and 0.05 dB
     - all within
   * - Lo4, series form, of the Zopt of Table 6.6 at 30 GHz, N = 4, 8, 16
     - 30, 60, 120 pH
     - 5 %
     - 29.2, 58.4, 116.7 pH (2.7 % under)
   * - ratio of successive Lo4
     - 2
     - 1 %
     - 2.000
   * - Table 6.6 module loads from the Table 6.5 cell (41.6 + j88.3 ohm, 64 cells)
     - 2.6 + j5.5, 5.2 + j11, 10.4 + j22 ohm
     - 1 %
     - within, doubling exact
   * - cell count, equation 6.13 of the thesis
     - Q = 16, 8, 4 for N = 4, 8, 16
     - exact
     - 16, 8, 4
   * - combined power, equation 6.15 of the thesis
     - 31.1 dBm
     - 0.1 %
     - 1294 mW, 31.1 dBm
   * - Zopt of 1, 2 and 4 cells, Zcell/Q from the one-cell data at slow_low
     - load-pull of 1, 2 and 4 cells at slow_low, complex
     - abs(Zpred - Zsim) within 30 % of abs(Zsim)
     - 0.0, 2.9, 8.4 %
   * - a conjugated Zopt, and twice or half of it, at 1, 2 and 4 cells
     - the same
     - must fail
     - all fail
   * - shunt-spiral loss x = 1/eta - 1 of four cells (RA 28.10 ohm, 162.9 pH, Q 20.8)
     - ngspice, RA with the inductor2 model at d 70.2 um, one thread
     - 30 % relative, floor 0.02
     - 0.0445 predicted, 0.0444 simulated; the ideal spiral gives eta 1.00000

The ngspice deck drives 1 A into RA in parallel with the spiral, from the node to AC ground, at 29.75 GHz. Eta is the power in RA over the power into the node. A second branch with an ideal inductor of the same Leff gives eta = 1, which holds the measurement itself.

A doubled x fails, and so does a halved one (0.0222 from 0.0444). The margin is thin, because the 0.02 floor catches a halved x only from x = 0.04 up.

The thesis gives about -0.72 dB at N = 4 and -0.36 dB at N = 16 for the shunt spiral at RA/wL = 2.65 (section 6.3, Figure 6.26). With the tabled Q of 12 and 24, equation 6.14 gives -0.867 and -0.455 dB, so the test asserts these and prints the thesis' points beside them without asserting them.

Fault
-----

The fault ``zopt_inverted`` of ``signoff/vsat_driver.toml`` plants ``tests/faults/zopt_inverted.patch``, which scales the Zopt of Q cells as Zopt times Q. Its command ``tclsh tests/all.tcl 'equations-zopt-*'`` runs the Zopt comparisons and must print ``FAILED: equations-zopt-4``. On the patched copy two cells are predicted at 123.0 + j112.6 ohm (an error of 288 %, 3.9 times the load-pull) and four at 246.0 + j225.2 ohm (1406 %, 15.1 times), and ``signoff run signoff/vsat_driver.toml --only faults`` reports the fault caught. One cell is unchanged by the fault, which is why the comparison runs at two and four cells.

Limits
------

* The technology data holds two and four cells at slow_low only, so the Zopt of more cells and of the other corners is predicted and not compared.
* The one-turn spiral of the rating is an estimate of Q. The writers will size the drawn spiral, and eight cells need less L than a one-turn 8 um spiral gives.
* The combined power and gain leave out the input splitter and the lines of the combiner, and the PAE is taken at Psat, not at its peak.
