Sizing tool: equations and explorer
===================================

The tool rates a stage of equal cells from the figures of one reference cell, with the closed-form equations of the modular approach ("Modular design approach for mm-wave watt-level SiGe power amplifiers", sections 2.4, 3.5 and 6.3). It reads a requirement, takes the reference cell at the corner of least output power from the technology data ``tech/sg13g2_cascode.tcl`` (doc/characterisation.rst), scales it to 1, 2, 4 and 8 cells, sizes the output shunt spiral for each count and picks the least count whose combined power reaches the requirement with its margin. The equations live in ``lib/viocomb/equations.tcl`` (``package require viocomb::equations``) and the command is ``bin/viocomb``. Release 0.1 holds the equations, the rating of the cell count, the explorer (section Explorer), the writer of the schematic (section Writer) and the prover (section Prover). The other writers follow.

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
   * - pavs_max_dbm
     - available input power at the top of the power sweep, which the explorer rates each option up to
     - -20 to 30 dBm
     - 6, from the specification's psat row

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

Explorer
--------

``bin/viocomb explore SPEC`` rates every option of the modular approach for a requirement and picks the best ("Modular design approach for mm-wave watt-level SiGe power amplifiers", sections 5.2 to 5.4, and section 6.3, steps 11 to 14). The code is ``lib/viocomb/explore.tcl`` (``package require viocomb::explore``). ``viocomb equations`` is unchanged.

.. list-table::
   :header-rows: 1

   * - Choice
     - Values
     - Option
   * - cells N
     - 1, 2, 4, 8
     - equal cascode cells in the output stage
   * - gain
     - cascode, cascade
     - cascode is one stage of cascode cells (K = 1). cascade adds a driver stage of M cascode cells (K = 2) that feeds the output stage through an inter-stage network. M is the least of 1, 2, 4 and 8, not above N, whose power through that network reaches the output stage's drive at Psat: M Po,cell eta_ISN(M) >= N Pin,cell.
   * - combining
     - tree, star
     - the splitter in front of a stage and the combiner behind it, a binary tree of equal branches or a star

Every option is rated at the drive that its cells receive, at every corner of the technology data's drive tables, on one load shared by all corners, and at the band centre (section Rating at the drive). The networks and the cell's input, its Cout and its quiescent current come from the corner of least single-cell Po (slow_low for the committed data). The requirement is read and checked as for ``viocomb equations`` (section Requirement). The balance rows (odd_phase, odd_amplitude) and the stretch rows iq and area are read from ``signoff/vsat_driver.limits.toml``, and the VCC of each corner from ``signoff/cells.toml``.

Layout of the branches
~~~~~~~~~~~~~~~~~~~~~~

The cells stand in a row along their 47.32 um height (the outline of ``layout/cascode_cell.py`` is 89.24 x 47.32 um), with the in ports on one side and the out ports on the other, so the ports are one pitch p = 47.32 um apart. Each branch leaves its port or junction with a straight run of s = 20 um before it turns. Every branch is a TopMetal2 line 10 um wide under the project's line model (doc/passives.rst), with the skin term set at the band centre.

.. list-table::
   :header-rows: 1

   * - Combining
     - Branches
     - Current
   * - tree
     - level j (1 to log2 N) joins ports 2^(j-1) p apart, so each of its N/2^(j-1) branches is s + 2^(j-2) p long (43.66 um, then 67.32 um, then 114.64 um)
     - a branch of level j carries 2^(j-1) cells
   * - star
     - every branch runs from its port to one junction on the row's axis, s + abs(y_k) long, y_k = (k - (N-1)/2) p, so each step out adds one pitch
     - one cell

The collector feed is the output shunt spiral at the combining node (plane C of Figure 5.4 in section 5.4 of the thesis), so the combiner's branches carry the cells' DC current.

Figures
~~~~~~~

Z = R + jX is the series impedance of a branch of length l under the line model and C its capacitance at each end, both at the band centre (``viocomb::passives::line`` and ``series_impedance``). The equations of section Equations give RA, L and eta_Lsh (6.14), eta_match (2.7) and the one-turn spiral of Q for each L. Zopt, Zin and Cout are the cell's, over Q for Q cells (6.5 to 6.9).

.. list-table::
   :header-rows: 1

   * - Figure
     - Equation
   * - line resistance of a path
     - R_path = sum of 2^(j-1) R(l_j) over the levels of a tree, because a segment that carries m cells' current counts m times for each. For a star it is the mean of R(l_k) over the cells.
   * - combiner and splitter lines
     - eta_CL = 1/(1 + R_path/Re Zopt,cell) and eta_SL = 1/(1 + R_path/Re Zin,cell), each cell's current through its path into its own load
   * - output network
     - eta_out = eta_Lsh(RA, L) eta_match(RA, R_load) eta_CL, RA and L the parallel form of Zopt/N, the match at the shunt spiral's Q as ``rate`` takes it
   * - input network
     - eta_in = eta_Lsh(Rp, Lin) eta_match(Rp, R_load) eta_SL, with Rp and Lin = 1/(w Im(1/Zin)) the parallel form of Zin of the first stage's cells, and a shunt spiral that resonates their input capacitance
   * - inter-stage network
     - eta_ISN = eta_Lsh(RA_M, L_M) eta_Lsh(Rp_N, Lin_N) eta_match(RA_M, Rp_N) eta_CL(M) eta_SL(N), the match at the driver's shunt spiral's Q
   * - Psat, small-signal gain, peak PAE
     - section Rating at the drive: the greatest block output and (Pout - Pavs)/PDC over the sweep, and the first step's gain, each the least over the corners
   * - quiescent current
     - (N + M) Ic,q + (ceil(N/4) + ceil(M/4)) Ichain, from ``ic_quiescent_ma`` of the cell and ``bias_chain <corner> ichain_ma``. One chain feeds up to four cells, and its VCC current holds their base currents.
   * - area
     - (N + M) 89.24 x 47.32 um + chains 219.06 x 71.98 um + dout^2 of every spiral (``spiral_geometry``) + 10 um x the drawn length of every branch, footprints without routing space
   * - phase and amplitude spread
     - T_k of the path of cell k is the product of its splitter branch, 1/(1 + Z jwC + Z/Zin) into the cell's input, and its combiner branch, 1/(1 + Z jw(C + Cout)), the share of the cell's output current that reaches the junction. The spread is the greatest less the least arg T_k and 20 log abs(T_k) over the cells of a stage, and the greater of the two stages of a cascade.

Every spiral is the one-turn spiral of the equations' class: the output shunt spiral, the input shunt spiral, the shunt spiral of a high-pass L section at the high-resistance side of each match, L = R_high/(w sqrt(ITR - 1)), and in a cascade the driver's shunt spiral and the output stage's input spiral. A spiral outside the one-turn range stands at its nearer end, and the table marks it.

Rating at the drive
~~~~~~~~~~~~~~~~~~~

The technology data hold, for one cell at every corner and every load of the load-pull grid, its output power, its input power and its supply current at every available drive from -20 to +12 dBm in 2 dB (``drive``; Characterisation, section Drive tables). ``lib/viocomb/drive.tcl`` (``package require viocomb::drive``) reads them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Equation
   * - the block's sweep
     - Pavs from -20 dBm in 2 dB steps up to the requirement's pavs_max_dbm, which is the last point whether or not it lies on a step
   * - a cell's drive
     - the first stage's cells each get Pavs eta_in/M (or /N for a cascode); the output stage of a cascade gets the driver stage's output M Po,drv eta_ISN/N
   * - a cell at its drive
     - Po linear in dB and Icc linear in mA between the two steps about the drive; below -20 dBm the cell is linear (Po = Po(-20) + drive + 20, Icc = Icc(-20)); above +12 dBm the option fails with the drive named
   * - the block at one Pavs
     - Pout = N Po,cell eta_out; PDC = VCC (M Icc,drv + N Icc,cell + chains Ichain), VCC and Ichain of the corner; PAE = (Pout - Pavs)/PDC
   * - Psat, peak PAE, small-signal gain at a corner
     - the greatest Pout and PAE over the sweep, and Pout/Pavs at its first point
   * - the shared load
     - for every grid load, eta_out and eta_ISN are sized for that load (its series form rload || j w lload is the cell's Zopt in the equations above), and each corner is rated on it. The margins are Psat less psat_dbm less 1 dB, and 10 log10(PAE/(1.15 pae_pct)), each the least over the corners. The load with the largest least margin is the option's, the first of equal ones.
   * - the option's figures
     - Psat, gain and peak PAE on its load, each the least over the corners; the table prints the corner where each binds

The margins are the prover's tolerances (section Prover): a picked option keeps 1 dB of Psat and 15 % of peak PAE over the requirement, so that a rating as far off as the prover allows still meets it. An option whose drive lies above the data, or whose data lack slow_low or slow_high (where Psat and peak PAE bind), fails with the reason and the tool goes on with the others. The technology data at its own frequency hold all six corners; at any other band centre the band data's tables are used, linear in frequency between the two characterised neighbours, at the corners that both hold.

The tree's paths are equal, so its spread is zero. The star's outer branches are longer, so its spread is not. A star is rated as drawn, without equalising meanders.

Pick
~~~~

An option meets the requirement when its Psat reaches psat_dbm plus the 1 dB margin of ``rate`` (``margin_db``), its gain reaches gain_db, its peak PAE reaches pae_pct, and its spread is within the odd_phase and odd_amplitude rows. Of the options that meet it, the one with the highest peak PAE is picked, with PAE within 0.01 points (equal at two decimals) taken as equal. Between equal ones the pick goes to the fewest cells (N + M), then to a tree before a star, because only the tree is symmetric whatever its size (section 5.2), then to a cascode before a cascade, then to the least area. The table names for each option that misses the field and by how much, and the command prints why each other option lost.

The stretch rows iq (the greatest quiescent current over the corners of the technology data, fast_high for every option) and area are printed beside the figures and do not enter the pick, because the specification does not bind them. They could not: four cells and their chain draw 40.02 mA at fast_high, so every option that reaches the power misses iq.

A requirement for more Psat, gain or peak PAE than any option gives, without the margin, stops the command, naming the field, before a table is printed (for example ``requirement field psat_dbm: 19.2 dBm is more than any option gives at slow_low, at most 19.12 dBm (8 cascode star)``). When options reach the field but none meets every field, the table is printed and the command stops with ``no option meets every field``, exit status 1.

Band data
~~~~~~~~~

The explorer takes the cell figures of slow_low, typical and slow_high from the band data (``tech/sg13g2_cascode_band.tcl``, Characterisation, section Band), interpolated by ``viocomb::band::cell`` at the centre of band_ghz, and away from the technology data's 29.75 GHz the drive tables of the same three corners, interpolated the same way (section Rating at the drive), and a centre outside the data's 24 to 40 GHz stops it naming band_ghz (for example ``requirement field band_ghz: 45.0 GHz lies outside the band data's 24.0 to 40.0 GHz``). Without the package it rates at the technology data's 29.75 GHz, which band_ghz must then hold, as ``rate`` does. The quiescent currents come from the technology data at every corner in both cases. At 29.75 GHz the band data is the technology data's cell, so the VSAT driver's table is the same either way. The same requirement moved to 35 to 36 GHz (``tests/cases/explore_upper_band.tcl``) is rated at 35.5 GHz and still picks four cascode cells on a tree, on 146 ohm in parallel with 459.4 pH, with 15.21 dBm, 13.51 dB and a peak PAE of 25.47 %, the least over slow_low, typical and slow_high.

Output
~~~~~~

Output of ``bin/viocomb explore specs/vsat_driver.tcl`` on the committed technology and band data:

.. code-block:: text

   requirement vsat_driver: 29.5 to 30 GHz, Psat 13 dBm, gain 10 dB, PAE 15 %, VCC 2.2 to 2.6 V, 50 ohm
   rated at the drive its cells receive up to 6 dBm at the block's input, at every corner of the drive data and 29.75 GHz from sg13g2_cascode_band.tcl, interpolated;
   Psat and peak PAE are the least over the corners on each option's shared load; targets Psat 14.0 dBm (1 dB margin), peak PAE 17.25 % (15 % margin)
   binding rows odd_phase 2 deg and odd_amplitude 0.2 dB; stretch rows iq 40 mA and area 0.6 mm2, printed and not picked on

   options: Psat, gain and peak PAE the least over the corners; networks at the shared load
   option          driver  Psat dBm  Gss dB  peak PAE %  phase deg  ampl dB  Iq mA  Iq max mA         area mm2  stretch           result
   1 cascode tree  -       9.99      13.88   21.21       0.00       0.00     11.1   12.28 fast_high   0.162     -                 fails psat_dbm 4.01
   1 cascode star  -       9.99      13.88   21.21       0.00       0.00     11.1   12.28 fast_high   0.162     -                 fails psat_dbm 4.01
   1 cascade tree  1       -         -       -           0.00       0.00     22.2   24.56 fast_high   0.171     -                 fails drive 0.00
   1 cascade star  1       -         -       -           0.00       0.00     22.2   24.56 fast_high   0.171     -                 fails drive 0.00
   2 cascode tree  -       12.96     13.90   24.66       0.00       0.00     19.4   21.53 fast_high   0.114     -                 fails psat_dbm 1.04
   2 cascode star  -       12.96     13.90   24.66       0.00       0.00     19.4   21.53 fast_high   0.114     -                 fails psat_dbm 1.04
   2 cascade tree  1       13.28     27.43   20.29       0.00       0.00     30.5   33.81 fast_high   0.244     -                 fails psat_dbm 0.72
   2 cascade star  1       13.28     27.43   20.29       0.00       0.00     30.5   33.81 fast_high   0.244     -                 fails psat_dbm 0.72
   4 cascode tree  -       15.40     13.93   26.65       0.00       0.00     35.9   40.02 fast_high   0.084     iq 0.02 mA over   pick
   4 cascode star  -       15.44     14.02   26.87       12.22      1.46     35.9   40.02 fast_high   0.083     iq 0.02 mA over   fails odd_phase 10.22, odd_amplitude 1.26
   4 cascade tree  2       16.05     28.50   22.11       0.00       0.00     55.3   61.55 fast_high   0.155     iq 21.55 mA over  meets
   4 cascade star  2       16.08     28.59   22.23       12.22      1.46     55.3   61.55 fast_high   0.154     iq 21.55 mA over  fails odd_phase 10.22, odd_amplitude 1.26
   8 cascode tree  -       17.18     13.94   24.38       0.00       0.00     71.8   80.04 fast_high   0.106     iq 40.04 mA over  meets
   8 cascode star  -       17.39     14.34   25.60       49.86      3.44     71.8   80.04 fast_high   0.108     iq 40.04 mA over  fails odd_phase 47.86, odd_amplitude 3.24
   8 cascade tree  4       18.72     27.77   20.96       0.00       0.00     107.7  120.06 fast_high  0.161     iq 80.06 mA over  meets
   8 cascade star  4       18.85     28.24   21.56       49.86      3.44     107.7  120.06 fast_high  0.161     iq 80.06 mA over  fails odd_phase 47.86, odd_amplitude 3.24
   fails: the field and how far it misses (dB, points of PAE, deg)

   networks at the shared load, cells figures at slow_low (efficiency in dB)
   option          input  inter-stage  combiner lines  output  RA ohm  shunt d um  Q     spirals  chains
   1 cascode tree  -0.25  -            0.000           -0.49   117.00  200.0*      17.1  4*       1
   1 cascode star  -0.25  -            0.000           -0.49   117.00  200.0*      17.1  4*       1
   1 cascade tree  -0.25  0.00         0.000           -0.25   60.00   145.8       20.8  4*       2
   1 cascade star  -0.25  0.00         0.000           -0.25   60.00   145.8       20.8  4*       2
   2 cascode tree  -0.45  -            -0.009          -0.26   58.50   138.2       21.2  4*       1
   2 cascode star  -0.45  -            -0.009          -0.26   58.50   138.2       21.2  4*       1
   2 cascade tree  -0.25  -0.92        -0.009          -0.26   58.50   138.2       21.2  7*       2
   2 cascade star  -0.25  -0.92        -0.009          -0.26   58.50   138.2       21.2  7*       2
   4 cascode tree  -0.73  -            -0.043          -0.41   36.50   70.0        20.7  4*       1
   4 cascode star  -0.67  -            -0.016          -0.39   36.50   70.0        20.7  4*       1
   4 cascade tree  -0.45  -0.99        -0.036          -0.36   36.50   80.2        21.3  7*       2
   4 cascade star  -0.45  -0.92        -0.014          -0.34   36.50   80.2        21.3  7*       2
   8 cascode tree  -1.19  -            -0.131          -0.67   22.88   43.7*       18.4  4*       2
   8 cascode star  -0.90  -            -0.024          -0.57   22.88   43.7*       18.4  4*       2
   8 cascade tree  -0.73  -1.26        -0.127          -0.66   18.25   43.7*       18.4  7*       3
   8 cascade star  -0.67  -0.95        -0.023          -0.56   18.25   43.7*       18.4  7*       3
   * a spiral outside the one-turn range, rated at its nearer end

   shared loads and margins (Psat over 1.0 dB, peak PAE over 15.0 %, in dB)
   option          cell load        Zload ohm       Psat dBm           peak PAE %          Psat margin  PAE margin
   1 cascode tree  117 ohm, 760 pH  69.71 + j57.42  9.99 at slow_low   21.21 at slow_high  -4.01        +0.90
   1 cascode star  117 ohm, 760 pH  69.71 + j57.42  9.99 at slow_low   21.21 at slow_high  -4.01        +0.90
   1 cascade tree  -                -               -                  -                   -            -
   1 cascade star  -                -               -                  -                   -            -
   2 cascode tree  117 ohm, 760 pH  69.71 + j57.42  12.96 at slow_low  24.66 at slow_high  -1.04        +1.55
   2 cascode star  117 ohm, 760 pH  69.71 + j57.42  12.96 at slow_low  24.66 at slow_high  -1.04        +1.55
   2 cascade tree  117 ohm, 760 pH  69.71 + j57.42  13.28 at slow_low  20.29 at slow_high  -0.72        +0.71
   2 cascade star  117 ohm, 760 pH  69.71 + j57.42  13.28 at slow_low  20.29 at slow_high  -0.72        +0.71
   4 cascode tree  146 ohm, 650 pH  59.74 + j71.79  15.40 at slow_low  26.65 at slow_low   +1.40        +1.89
   4 cascode star  146 ohm, 650 pH  59.74 + j71.79  15.44 at slow_low  26.87 at slow_low   +1.44        +1.92
   4 cascade tree  146 ohm, 760 pH  71.00 + j72.97  16.05 at slow_low  22.11 at slow_low   +2.05        +1.08
   4 cascade star  146 ohm, 760 pH  71.00 + j72.97  16.08 at slow_low  22.23 at slow_low   +2.08        +1.10
   8 cascode tree  183 ohm, 760 pH  68.81 + j88.64  17.18 at slow_low  24.38 at slow_high  +3.18        +1.50
   8 cascode star  183 ohm, 760 pH  68.81 + j88.64  17.39 at slow_low  25.60 at slow_low   +3.39        +1.71
   8 cascade tree  146 ohm, 760 pH  71.00 + j72.97  18.72 at slow_low  20.96 at slow_low   +4.72        +0.85
   8 cascade star  146 ohm, 760 pH  71.00 + j72.97  18.85 at slow_low  21.56 at slow_low   +4.85        +0.97

   pick: 4 cascode cells on a tree, 15.40 dBm, 13.93 dB, peak PAE 26.65 %
     1 cascode tree: fails psat_dbm 4.01 dB short of Psat and margin
     1 cascode star: fails psat_dbm 4.01 dB short of Psat and margin
     1 cascade tree: fails drive 12.03 dBm a cell lies above the data's 12 dBm
     1 cascade star: fails drive 12.03 dBm a cell lies above the data's 12 dBm
     2 cascode tree: fails psat_dbm 1.04 dB short of Psat and margin
     2 cascode star: fails psat_dbm 1.04 dB short of Psat and margin
     2 cascade tree: fails psat_dbm 0.72 dB short of Psat and margin
     2 cascade star: fails psat_dbm 0.72 dB short of Psat and margin
     4 cascode star: fails odd_phase 10.22 deg over, odd_amplitude 1.26 dB over
     4 cascade tree: peak PAE 22.11 % below the pick's 26.65 %
     4 cascade star: fails odd_phase 10.22 deg over, odd_amplitude 1.26 dB over
     8 cascode tree: peak PAE 24.38 % below the pick's 26.65 %
     8 cascode star: fails odd_phase 47.86 deg over, odd_amplitude 3.24 dB over
     8 cascade tree: peak PAE 20.96 % below the pick's 26.65 %
     8 cascade star: fails odd_phase 47.86 deg over, odd_amplitude 3.24 dB over

Four cascode cells on a tree are picked, on 146 ohm in parallel with 650 pH a cell (59.74 + j71.79 ohm): on that load Psat is 15.40 dBm at slow_low, 1.40 dB over the 14 dBm target, and peak PAE 26.65 %, 1.89 dB over 17.25 %; Psat's margin is the least, and no other grid load has a larger least margin. Each cell gets -0.75 dBm at the top of the sweep (+6 dBm, -0.73 dB of input network, -6.02 dB for the split). Two cells give 12.96 dBm, 1.04 dB short of the target and 0.04 dB short of the requirement itself. A cascade of two and four cells reaches 16.05 dBm with 28.50 dB of gain, but its driver's current lowers the peak PAE to 22.11 %. One cell before one cell drives the output cell at 12.03 dBm, above the data's +12 dBm, and fails with the drive named. Every star of four or eight cells fails the balance rows, with 12.22 degrees and 1.46 dB between its inner and outer cells at four. The requirement of ``tests/cases/explore_high_gain.tcl`` (20 dB) picks the cascade of two and four cells on a tree.

The rating at the drive is still not what the written driver gives: ``bin/viocomb prove`` finds the driver's Psat 1.75 to 2.43 dB and its peak PAE 46 to 76 % below the rating at slow_low, slow_high and typical, while Iq and the tank resonance agree (section Prover). The cells of the written driver give about 2 dB less than the load-pull cell at the same drive and load; where that is lost has not been found.

Comparisons of the explorer
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/explore.test`` holds the VSAT table at three options to a hand calculation written in the test from the technology data at slow_low, the expressions of the line model and the Q of the model's spirals. The figures are from ``tclsh tests/all.tcl 'explore-*'``.

.. list-table::
   :header-rows: 1

   * - Option
     - Figures
     - Hand
     - Tool
     - Tolerance
   * - 4 cascode tree, slow_low, on 146 ohm and 650 pH
     - each cell's drive at +6 dBm, its Po and Icc read from the drive table between -2 and 0 dBm, the block's Psat and peak PAE
     - -0.752 dBm, 9.790 dBm, 12.377 mA, 15.398 dBm, 26.648 %
     - 15.398 dBm, 26.648 %
     - 0.01 dB, 0.05 points
   * - 4 cascode tree
     - eta_out and eta_in, Iq at slow_low and fast_high, area
     - the networks of the shared load, 35.91 and 40.02 mA, 0.08426 mm2
     - the same
     - 0.01 %, 0.01 mA, 1 %
   * - 4 cascode star
     - combiner lines, phase and amplitude spread
     - 0.99629, 12.218 deg, 1.4642 dB
     - the same
     - 0.01 %, 0.05 deg, 0.005 dB
   * - 4 cascade tree
     - M
     - 2: two cells at their best point give more through the inter-stage network than four output cells take
     - 2
     - exact

The star's spread is also held to ngspice, with the inner (43.66 um) and outer (90.98 um) branches as ``tm2_line`` instances, the splitter branch driven by 1 V into the cell's Zin and the combiner branch by 1 A beside its Cout into a short; ngspice gives 12.218 degrees and 1.4642 dB, the same as the tool. A test holds half the spread to the same comparison and it fails, and so do half the power and half the PAE. ``tests/drive.test`` holds the reading of the drive tables: a drive between two steps with unequal neighbours rising and falling, the ends, a drive just past the last step, a block of four cells in the linear region by hand, the greatest Psat and PAE found first and last, a cascade driven past the data, the margins with either field the smaller in both orders of the corners, and the shared load in both orders.

Limits of the explorer
~~~~~~~~~~~~~~~~~~~~~~

* The rating reads one cell's load-pull on the bias stand-in at the drive the block gives it; the written driver's cells give about 2 dB less at the same drive and load, which the prover shows and no figure of the rating explains yet.
* A cascade's output cells take the driver stage's output through the inter-stage network as their available power.
* The line loss takes each cell's load as the real part of its own load or Zin, and the lines' reactance is left to the matches.
* The spread takes the cell as a current source beside Cout at its output and as Zin at its input, one branch at a time, and leaves out the rest of the splitter and combiner, which load every branch alike.
* The area is a sum of footprints. The 10 um branch width and the 20 um stub are the explorer's own, and the branches' current density is left to the layout.
* A star is rated as drawn. Meanders that equalise its branches were not rated.

Writer
------

``bin/viocomb write SPEC`` runs the explorer's rating of a requirement and draws its pick as an xschem schematic and symbol, with a parameter file of every sized element, under ``cells/`` and named after the requirement (``cells/vsat_driver.sch``, ``.sym`` and ``.params`` for the VSAT driver). ``-folder FOLDER`` writes them elsewhere. The command prints the pick, RA, the splitter's impedance at sin and every element with its nets and drawn value. The code is ``lib/viocomb/writer.tcl`` (``package require viocomb::writer``), and every size is computed in its procedure ``sizes``. ``make netlist`` runs the writer before it builds the netlists and turns the schematic into ``build/netlist/vsat_driver.spice``. The driver is not laid out or signed off with the cells. A file is rewritten only when its text changes, so a run on an unchanged tree leaves ``cells/`` as it is. Every written file says in its first lines that it is generated, by which command, from which requirement and technology data, and that it is not to be edited.

The writer draws one stage of two to four cascode cells on a binary tree with one bias chain. A cascade, a star or more cells than one chain feeds stop it, and so does a match that it cannot size (below), with a message that names the pick or the element, for example ``pick 4 cascade tree: the writer draws one stage of cascode cells, not a cascade``. A requirement is read and checked as for ``viocomb explore``. In every such case nothing is written and the exit status is 1.

Block
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - RFIN
     - 50 ohm input
   * - RFOUT
     - 50 ohm output
   * - VCC
     - supply of the four collectors, through the feed line and the shunt spiral, and of the bias chain
   * - IREF
     - reference current of the bias chain, 100 uA sourced into the pin
   * - GND
     - ground, and the substrate of every spiral and line

The four cells take their bias and cas lines from the one chain in parallel. The splitter joins the cells' in ports in pairs at js12 and js34 and those at sin, and the combiner joins the out ports at jc12, jc34 and cmb, with the branch lengths of the explorer's tree (section Layout of the branches). The output shunt spiral LSH runs from cmb to vfeed, where CBYP and the series pair CDAMP and RDAMP bypass the feed to ground and the feed line TF joins VCC. COUT in series and LOUT to ground form a high-pass L section from cmb to RFOUT. The input has the same section turned round, CIN in series from RFIN to sin and LIN from RFIN to ground. Each cell holds its own input DC block (C1 of the cascode cell), so CIN blocks only the DC path of LIN from the cells' bases.

Every element is a kit device, a cell of the project or one of the project's subcircuits. Each line is a ``tm2_line`` instance with ``lvs_ignore=short`` under ``models/tm2_line.lib``, and each spiral is the kit's inductor symbol with ``device=inductor2`` under ``models/inductor2.lib``.

Sizes
~~~~~

The sizes come from the pick at the rating corner and the band centre (slow_low and 29.75 GHz for the VSAT driver), with N cells, w = 2 pi f and R_load the requirement's load. Zopt and Zin are the cell's, over N (equations 6.5 to 6.9). The values are those of the equations for ``bin/viocomb write specs/vsat_driver.tcl`` on the committed technology and band data, and the drawn sizes beside them are those of the parameter file.

.. list-table::
   :header-rows: 1

   * - Element
     - Device
     - Between
     - Equation
     - VSAT driver
   * - X1 to X4
     - cascode_cell
     - in_k, out_k, bias, cas, GND
     - the pick's N
     - four cells
   * - XB
     - bias_chain
     - IREF, VCC, bias, cas, GND
     - one chain for up to four cells
     - one chain
   * - TS1 to TS4, TC1 to TC4
     - tm2_line, 10 um
     - in_k to js12 and js34, out_k to jc12 and jc34
     - s + p/2, with the 20 um stub s and the 47.32 um cell pitch p
     - 43.66 um
   * - TS5, TS6, TC5, TC6
     - tm2_line, 10 um
     - js12 and js34 to sin, jc12 and jc34 to cmb
     - s + p
     - 67.32 um
   * - LSH
     - inductor2, one turn, w 8 um, s 2.1 um
     - cmb to vfeed
     - L_p = -1/(w Im(1/Z_root)), the parallel form of the root load Z_root that gives every cell the pick's shared load through the combiner, which leaves RA = 1/Re(1/Z_root) at cmb; drawn as L_p (1 + 1/20) for CBYP in series
     - Z_root = 12.32 + j12.92 ohm, L_p = 132.0 pH, drawn 138.6 pH (d 60.62 um, Q 20.1), RA = 25.86 ohm
   * - COUT
     - cap_cmim
     - cmb to RFOUT
     - C = 1/(w Q_o RA), Q_o = sqrt(R_load/RA - 1)
     - 214.1 fF (Q_o = 0.966), 11.89 x 11.89 um
   * - LOUT
     - inductor2, one turn, w 8 um, s 2.1 um
     - RFOUT to GND
     - L = R_load/(w Q_o)
     - 276.9 pH (d 109.05 um, Q 21.8)
   * - CIN
     - cap_cmim
     - RFIN to sin
     - C = 1/(w (Q_i R_s + X_s)), Q_i = sqrt(R_load/R_s - 1), with R_s + jX_s the cells' Zin/N through the splitter
     - 344.8 fF (6.030 - j0.766 ohm, Q_i = 2.700), 15.11 x 15.11 um
   * - LIN
     - inductor2, one turn, w 8 um, s 2.1 um
     - RFIN to GND
     - L = R_load/(w Q_i)
     - 99.05 pH (d 43.74 um, Q 18.4)
   * - CBYP
     - cap_cmim
     - vfeed to GND
     - C = 20/(w^2 L_p), a reactance of a twentieth of the spiral's
     - 4.337 pF, 53.72 x 53.72 um
   * - CDAMP
     - cap_cmim
     - vfeed to damp
     - ten times CBYP
     - 43.37 pF, six units of 69.37 x 69.37 um
   * - RDAMP
     - rsil
     - damp to GND
     - R = sqrt(L_SH/CBYP), the characteristic impedance of the spiral with the bypass
     - 5.65 ohm, 2.83 x 1.00 um
   * - TF
     - tm2_line, 10 um
     - VCC to vfeed
     - the stub s
     - 20 um

The splitter's impedance at sin is that of the cells' Zin/N carried up the tree, each level a pi of the line model (end capacitance, series impedance, end capacitance, as ``viocomb::explore::line_path`` gives them) with two branches in parallel at its junction. The lines turn the four bases' 6.14 - j5.23 ohm into 6.03 - j0.77 ohm, so the input match takes them in. The combiner is undone the same way from the cells up: the root load Z_root is the one that shows every cell the pick's shared load (146 ohm in parallel with 650 pH, 59.74 + j71.79 ohm; section Rating at the drive) through the lines, each level's cell-side end capacitance, series impedance and junction-side end capacitance taken off and the two branches of a junction split. The lines turn the load over four, 14.94 + j17.95 ohm, into 12.32 + j12.92 ohm, so RA falls from 36.50 to 25.86 ohm and the spiral from 145.9 to 132.0 pH. The driver written before the rating at the drive took slow_low's load-pull optimum, 60.70 + j56.02 ohm, and drew RA 20.16 ohm and 153.3 pH; its peak PAE missed the row at slow_high (design review, the driver's topology, case 12). Both changes came from the design review of the driver's topology (doc/design_review.rst), which found the first sizes, from Zin/N and Zopt/N at the cells, short of the match and of the load by the tree's 100 pH or so per cell.

The output tank, L_p with N times the cell's Cout, resonates at 37.23 GHz. The combining node's admittance in the driver (``benches/vsat_driver/resonance.sp`` with cmb brought out and COUT taken off, the cells, the chain and the feed in place) first rises through zero at 37.27 GHz at slow_low, 0.1 % away, against the 10 % of the comparison (test ``driver-resonance-written``). With COUT in place the match's own resonances add crossings near 18 GHz, so the bench takes it off. ``viocomb equations`` rates the tank without the lines and with the equations' spiral, at 33.50 GHz.

A cap_cmim of capacitance C is square with side a from C = 1.5 fF/um2 a^2 + 0.04 fF/um 4a, the kit's area and edge capacitance, and a value above 8 pF, the largest that the PCell draws, is split into the fewest equal units by m. An rsil is drawn 1 um long with the width w from R = 7 ohm l/w + 2 x 4.5 ohm um/w, the sheet and head resistance of the kit's model (the same expression gives the cascode cell's R3 of 10 x 0.5 um as 1.25 ohm). The review found a few ohm of rppd (260 ohm a square) would be a sliver of 0.01 squares. The rppd expression R = 260 ohm l/(w + 0.006 um) + 2 x 35 ohm um/w stays in the writer for later rppd elements. Each spiral is the one-turn spiral of the equations' class whose Leff at f is L, sized by ``spiral_for``, and one outside the range of 99.1 to 673.9 pH stops the writer with the element named. Drawn sizes snap to 0.01 um, and a spiral's d never below the PCell's least.

LSH carries the DC current of the four collectors, sized for about 95 mA, four cells at the top of the cascode cell's power bench at fast_high; the driver draws less at the top of its own sweep. TopMetal2 is rated 16 mA/um (SG13G2 Process Specification, section 2.15), so the spiral needs at least 5.9 um, and its class has 8 um. The feed line TF and the combiner's second level (about 48 mA) are 10 um wide.

CBYP, CDAMP and RDAMP stabilise the feed at low frequency ("Modular design approach for mm-wave watt-level SiGe power amplifiers", section 5.5: a large bypass with a series resistor at the on-chip collector feed). CBYP in series with LSH takes a twentieth of the spiral's reactance, so the spiral is drawn a twentieth larger. The mu row does not see the feed (the driver's description, section Stability), so these are the review's sizes (CDAMP at least ten times CBYP, RDAMP near the characteristic impedance), not sizes from a bench. The 20 um feed line stands until the layout places the VCC pad.

``tests/writer.test`` holds every equation of the table at the VSAT values to a hand calculation written in the test, within 0.1 %, each with a case 0.2 % off that fails. It also holds the written files to a second run, the netlist of ``make netlist`` to the parameter file (four cascode_cell, one bias_chain, every spiral, line, capacitor and resistor at its value, and no bare element or model outside the kit's devices, the cells and the project's subcircuits), and the stops above. The match from Zin/N without the splitter gives a CIN of 478.6 fF, and the shunt spiral from Zopt/N without the combiner 162.89 pH, which the tests hold as fails against the hand figures of 344.7 fF and 153.25 pH.

Limits of the writer
~~~~~~~~~~~~~~~~~~~~

* The matches are single high-pass L sections at the band centre, sized at slow_low on the load-pull's Zopt and on its Zin at the first step of the sweep. No ngspice refinement runs: the first sizes meet the sp rows on the schematic at every corner (the driver's description, section Results).
* LIN lies 0.02 um of d above the one-turn spiral's least, so an input with a little less resistance needs less L than one turn gives and stops the writer.
* Two cells put RA above 50 ohm, which the output section cannot match, and stop the writer at COUT and LOUT.

Prover
------

``bin/viocomb prove SPEC`` runs the written block's benches in ngspice at slow_low and slow_high, where Psat and peak PAE bind, and at typical, and prints each figure that the tool predicts beside its simulation. For the VSAT driver it simulates ``build/netlist/vsat_driver.spice`` with the schematic netlists of the cascode cell and the bias chain and the project's models ``models/inductor2.lib`` and ``models/tm2_line.lib``. ``make prove`` builds the netlists first and runs it. The code is ``lib/viocomb/prover.tcl`` (``package require viocomb::prover``), and the comparisons stand beside ``resonance_within`` in ``lib/viocomb/equations.tcl``.

.. list-table::
   :header-rows: 1

   * - Prediction
     - Tool figure
     - Simulation
     - Tolerance
     - Comparison
   * - Psat
     - the written option's Psat into the load at the corner, on its shared load
     - power bench, psat_dbm
     - 1 dB, the pick's margin
     - ``psat_within``
   * - small-signal gain
     - the option's gain at the corner
     - sp bench, S21 at 29.75 GHz (s21_centre_db)
     - 1.5 dB
     - ``gain_within``
   * - peak PAE
     - the option's peak PAE at the corner
     - power bench, pae_peak_pct
     - 15 % of the simulation, the pick's margin
     - ``pae_within``
   * - quiescent current
     - the option's Iq at the corner, cells and chain
     - dc bench, iq_ma
     - 15 % of the simulation
     - ``iq_within``
   * - output resonance
     - the writer's tank resonance (figures f_res)
     - resonance bench, f_res_ghz
     - 10 % of the simulation
     - ``resonance_within``

Each corner is read from ``signoff/cells.toml`` and written as the kit's corner libraries (cornerMOSlv, cornerRES, cornerCAP and cornerHBT), its temperature and ``vdd``, the same lines as ``kit_header`` of ``tests/lib.tcl``. Each bench runs in a folder of its own under ``build/prove/<corner>/`` (sp, dc, power and resonance), which holds the kit's ``.spiceinit``, that header with the two models and the three netlists in one file. A deck keeps its title line, with the header and the netlist included below it. ngspice runs with ``PDK=ihp-sg13g2``, one thread, and a log that holds an error line fails the bench. The resonance bench is a command, so it is run from the project's root as signoff runs it, with ``SIGNOFF_DIR``, ``SIGNOFF_NETLIST`` and ``SIGNOFF_HEADER`` set to the run folder and its files. Every figure must be printed exactly once as ``name = value``.

The sp bench prints S21 at point 25 of its 51 band points with the frequency there (``centre_ghz``), and the prover fails the gain when that frequency is not the one the tool rated at. The prover also stops, before any run, when ``cells/<name>.params`` differs from what the writer draws for the requirement now, or when a netlist is missing or older than the schematic, and names ``make netlist``.

A comparison fails when the figures lie past the tolerance, and also when it cannot be made: a bench file that is missing, a netlist that does not simulate, a figure that is missing or not a number. The command prints the reason under the table and exits with status 1, and only a run in which every prediction lies within its tolerance exits with 0. The power bench is ``benches/vsat_driver/power.sp`` (the driver's description, section Power), and the prover reads psat_dbm and pae_peak_pct from it.

Output of ``taskset -c 1 tclsh bin/viocomb prove specs/vsat_driver.tcl`` after ``make netlist``, on the committed technology and band data and the written driver (90 s on one core):

.. code-block:: text

   prove vsat_driver, 4 cascode tree on the shared load 59.74 + j71.79, at slow_low (ss, hbt wcs, 2.2 V, 27 C) and 29.75 GHz, in build/prove/slow_low

   prediction         tool       simulation                      tool - simulation  tolerance  result
   Psat               15.40 dBm  13.50 dBm, power.psat_dbm       +1.90 dB           1 dB       past
   small-signal gain  13.93 dB   12.43 dB, sp.s21_centre_db      +1.50 dB           1.5 dB     past
   peak PAE           26.65 %    17.17 %, power.pae_peak_pct     +55.2 %            15 %       past
   quiescent current  35.91 mA   36.99 mA, dc.iq_ma              -2.9 %             15 %       within
   output resonance   37.23 GHz  37.27 GHz, resonance.f_res_ghz  -0.1 %             10 %       within

   prove vsat_driver, 4 cascode tree on the shared load 59.74 + j71.79, at slow_high (ss, hbt wcs, 2.6 V, 27 C) and 29.75 GHz, in build/prove/slow_high

   prediction         tool       simulation                      tool - simulation  tolerance  result
   Psat               16.26 dBm  13.82 dBm, power.psat_dbm       +2.43 dB           1 dB       past
   small-signal gain  14.10 dB   12.54 dB, sp.s21_centre_db      +1.57 dB           1.5 dB     past
   peak PAE           26.76 %    15.19 %, power.pae_peak_pct     +76.1 %            15 %       past
   quiescent current  38.78 mA   39.21 mA, dc.iq_ma              -1.1 %             15 %       within
   output resonance   37.23 GHz  37.59 GHz, resonance.f_res_ghz  -1.0 %             10 %       within

   prove vsat_driver, 4 cascode tree on the shared load 59.74 + j71.79, at typical (tt, hbt typ, 2.4 V, 27 C) and 29.75 GHz, in build/prove/typical

   prediction         tool       simulation                      tool - simulation  tolerance  result
   Psat               16.73 dBm  14.98 dBm, power.psat_dbm       +1.75 dB           1 dB       past
   small-signal gain  14.97 dB   13.64 dB, sp.s21_centre_db      +1.33 dB           1.5 dB     within
   peak PAE           28.74 %    19.65 %, power.pae_peak_pct     +46.2 %            15 %       past
   quiescent current  38.72 mA   39.38 mA, dc.iq_ma              -1.7 %             15 %       within
   output resonance   37.23 GHz  38.47 GHz, resonance.f_res_ghz  -3.2 %             10 %       within

   slow_low, Psat: past 1 dB
   slow_low, small-signal gain: past 1.5 dB
   slow_low, peak PAE: past 15 %
   slow_high, Psat: past 1 dB
   slow_high, small-signal gain: past 1.5 dB
   slow_high, peak PAE: past 15 %
   typical, Psat: past 1 dB
   typical, peak PAE: past 15 %
   viocomb: 8 of 15 predictions not proved

Iq and the tank resonance compare within their tolerances at every corner, the resonance within 3.2 % where it was 1.0 % on the driver written before. Psat lies 1.75 to 2.43 dB and peak PAE 46 to 76 % below the rating, and the gain 1.33 to 1.57 dB, past its 1.5 dB at the slow corners. The rating reads the load-pull cell at the drive the block gives it (-0.75 dBm at the top of the sweep) on the load the writer draws, so neither the drive nor the load explains the gap any longer: the cells of the written driver give about 2 dB less than the load-pull cell there, already 1.5 dB less in small signal. The comparisons stay at their tolerances, and the case stays in the tests as the listed miss ``prover-vsat-power`` with these figures. signoff's own runs of the same benches give the same figures to the printed digits (``signoff sim signoff/vsat_driver.toml power``, and the same for sp, dc and resonance).

``tests/prover.test`` holds each comparison just inside and just past its tolerance in both signs, figures that are not numbers, the reading of a log with a figure missing or printed twice, and the stop on a parameter file that is not the writer's or a netlist that is missing or older than its schematic. It runs the prover on a driver whose netlist names a subcircuit that no file holds, where every comparison must fail, and with two stand-ins of the power bench (``tests/cases/prove_power.sp``, which prints fixed figures, and ``prove_power_no_pae.sp``, which prints no peak PAE and must fail both of the power bench's lines). Test ``prover-vsat-power`` runs ``bin/viocomb prove specs/vsat_driver.tcl`` on the committed driver and requires all fifteen lines within and status 0; it fails today on Psat, peak PAE and the slow corners' gain and is listed in ``tests/misses.txt``. Test ``prover-predictions-corner`` holds the predictions at a corner to the option's rating there, and one the option was not rated at fails.

Limits of the prover
~~~~~~~~~~~~~~~~~~~~

* It runs at slow_low, slow_high and typical, on the schematic netlists, not on an extracted netlist.
* The gain is compared at the band centre only, and the s21 row of the sign-off holds the whole band.
* The stand-in power decks test the prover's reading of a power bench, not the driver's power.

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
     - the load-pull's \|Zopt\| and Po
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
* The combined power and gain of ``rate`` leave out the input splitter and the lines of the combiner, and its PAE is taken at Psat, not at its peak. The explorer takes all three in.
