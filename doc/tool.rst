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

A requirement that is garbled, misses a field, holds an unknown field or has a value out of range stops the tool. So does one that no cell count can meet: more Psat than eight cells give at the worst corner after the output network, more gain than the cell's small-signal gain at that corner, or more PAE than the cell's peak PAE there. The message names the field and the reason (for example ``requirement field psat_dbm: 20 dBm is more than 8 cells give at slow_low, 19.18 dBm``), it goes to the standard error, the exit status is 1 and nothing else is printed or written.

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
   slow_low     10.67   14.49   30.14       34.46  15.4    1.628   19.23    84.66          63.10 + j56.36  34.67
   typical      12.08   15.53   32.15       34.69  19.38   1.901   22.9     83.01          61.50 + j55.74  32.69
   fast_high    13.47   16.35   34.26       33.24  25.75   2.208   28.06    78.69          56.54 + j54.81  30.82
   slow_high    11.73   15.27   31.88       36.21  15.8    2.043   21.36    95.65          65.18 + j69.92  34.19
   fast_low     12.29   15.46   31.72       31.16  24.72   1.735   26.3     65.97          48.99 + j44.19  31.19
   typical_low  11.49   15.07   31.23       33.34  19.21   1.676   21.64    77.45          60.15 + j48.78  32.92
   worst corner: slow_low (least Po)

   cell counts at slow_low
   cells  Zopt Zcell/Q ohm  Zopt load-pull ohm  error %  RA ohm  Lsh par pH  Lsh ser pH  spiral d um  Q     eta_Lsh dB  eta_match dB  f_res GHz  Po dBm  Gss dB  PAE at Psat %
   1      63.10 + j56.36    63.10 + j56.36      0.0      113.44  679.4       301.5       183.2        18.6  -0.20       -0.26         32.79      10.21   14.03   19.3
   2      31.55 + j28.18    32.19 + j29.10      2.6      56.72   339.7       150.8       114.1        23.4  -0.16       -0.07         32.79      13.45   14.26   21.0
   4      15.78 + j14.09    16.35 + j15.24      5.8      28.36   169.9       75.4        64.2         22.4  -0.17       -0.17         32.79      16.35   14.15   20.2
   8      7.89 + j7.04      -                   -        14.18   84.9        37.7        43.7*        20.2  -0.19       -0.33         32.79      19.18   13.97   18.9
   * outside the one-turn spiral's range: Q of its nearer end

   cells: 4, the least count whose combined power reaches 14.0 dBm (Psat and margin); equation 6.12 gives Q = 3

The load-pull column holds the characterisation's own Zopt of two and four cells, which the technology data carries at slow_low only. The resonance of the parallel-form spiral with Q times the cell's Cout lands at 32.79 GHz for every count, because the load-pull's Zopt at Psat asks for less shunt inductance than the small-signal Cout of the cell on the bias chain's decoupling would resonate at 29.75 GHz. Equation 6.12 asks for three cells, and the binary tree takes four.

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
     - 0.0, 2.6, 5.8 %
   * - a conjugated Zopt, and twice or half of it, at 1, 2 and 4 cells
     - the same
     - must fail
     - all fail
   * - shunt-spiral loss x = 1/eta - 1 of four cells (RA 28.36 ohm, 169.9 pH, Q 22.4)
     - ngspice, RA with the inductor2 model at d 64.2 um, one thread
     - 30 % relative, floor 0.02
     - 0.0399 predicted, 0.0398 simulated; the ideal spiral gives eta 1.00000

The ngspice deck drives 1 A into RA in parallel with the spiral, from the node to AC ground, at 29.75 GHz. Eta is the power in RA over the power into the node. A second branch with an ideal inductor of the same Leff gives eta = 1, which holds the measurement itself.

A doubled x fails, and so does a halved one (0.0202 from 0.0404). The margin is thin, because the 0.02 floor catches a halved x only from x = 0.04 up.

The thesis gives about -0.72 dB at N = 4 and -0.36 dB at N = 16 for the shunt spiral at RA/wL = 2.65 (section 6.3, Figure 6.26). With the tabled Q of 12 and 24, equation 6.14 gives -0.867 and -0.455 dB, so the test asserts these and prints the thesis' points beside them without asserting them.

Fault
-----

The fault ``zopt_inverted`` of ``signoff/vsat_driver.toml`` plants ``tests/faults/zopt_inverted.patch``, which scales the Zopt of Q cells as Zopt times Q. Its command ``tclsh tests/all.tcl 'equations-zopt-*'`` runs the Zopt comparisons and must print ``FAILED: equations-zopt-4``. On the patched copy two cells are predicted at 126.2 + j112.7 ohm (an error of 290 %, 3.9 times the load-pull) and four at 252.4 + j225.4 ohm (1414 %, 15.1 times), and ``signoff run signoff/vsat_driver.toml --only faults`` reports the fault caught. One cell is unchanged by the fault, which is why the comparison runs at two and four cells.

Limits
------

* The technology data holds two and four cells at slow_low only, so the Zopt of more cells and of the other corners is predicted and not compared.
* The one-turn spiral of the rating is an estimate of Q. The writers will size the drawn spiral, and eight cells need less L than a one-turn 8 um spiral gives.
* The combined power and gain leave out the input splitter and the lines of the combiner, and the PAE is taken at Psat, not at its peak.
