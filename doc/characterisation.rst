Characterisation
================

The tool sizes a stage from the figures of one reference cell (Nref = 1), which scale linearly to Q cells in parallel (Modular design approach for mm-wave watt-level SiGe power amplifiers, section 6.3, equations 6.5 to 6.9). The figures come from a load-pull bench of the extracted cascode cell at 29.75 GHz, run at every corner of the cells sign-off, and from the same bench with two and four cells in parallel at slow_low. ``make characterise`` runs it after the cells sign-off and writes the results to ``tech/sg13g2_cascode.tcl``, which is committed and read by the tool.

Bench
-----

The deck is ``benches/characterise/loadpull.sp``, driven by ``benches/characterise/characterise.tcl``. The cell and the bias chain are the extracted RC netlists that the cells sign-off writes (``build/signoff/cells/netlists/cascode_cell.spice`` and ``bias_chain.spice``). Each run takes the kit's corner sections as the sign-off does (cornerMOSlv.lib, cornerRES.lib, cornerCAP.lib and cornerHBT.lib with the corner's sections, its VCC and 27 C), with the corners read from ``signoff/cells.toml``.

The cell is biased by a stand-in (``benches/characterise/standin.inc``) that holds the bias line at vbias through 20 ohm and the cascode reference at vcas through 200 ohm, both from ideal sources. Each line is decoupled by 0.6 pF, as CB and CC decouple them in the chain, because the termination of the cascode base sets the cell's Cout and gain (section Check on the bias chain). The two voltages are set at every corner from the operating point of the bias chain (section Bias), so that the cells sit where the chain puts them in the driver. A run on the bias chain itself takes about 140 s of one core against about 10 s on the stand-in, because of the chain's MOS devices. Every cell keeps 2 pH between its ground and the bench ground, as in the cascode benches.

The source is the power bench's: 50 ohm with its ideal L section (123 fF shunt, 217 pH series), driven at 29.75 GHz with available input power from -20 to +6 dBm in 2 dB steps of 30 periods at 0.25 ps, as in the power bench's long form. Every fundamental is taken by quadrature over the last ten periods of each step, after the mean of that window is removed. The power into the cell is measured, not assumed, from the quadrature of the voltage at the cell's in port and of the current through a zero-volt source in series with it.

Q cells in parallel have every port tied, one bias and a ground return each. They see the single cell's source scaled in impedance (50/Q ohm, Q times 123 fF, 217/Q pH), so each cell sees the single cell's source and the available power is Q times that of the sweep.

Bias
----

Before the load-pull, ``characterise.tcl`` runs the bias chain's dc bench (``benches/bias_chain/dc.sp``, the chain with the driver's four cells on its lines) at every corner and reads the chain's VCC current, the collector current of one cell, cas and the bias line. The cells of the load-pull must see the same bias and cas voltages. Their base currents drop about 0.5 mV across the stand-in's 20 ohm and 5 mV across its 200 ohm for one cell, and Q times that for Q cells, which would leave the cell current 0.5 % low for one cell and 2 % low for four. The stand-in's voltages are therefore found in three operating-point runs of ``benches/characterise/standin_op.sp`` for every case: the first at the chain's voltages, and each later one with the error of the run before added. The last run must give the chain's cell current within 0.5 % and its cas within 2 mV.

Every load-pull run prints its own operating point before the sweep, and a run whose cell current or cas lies outside the same limits stops the characterisation with the log's name. A missing or garbled figure of the chain's or the stand-in's operating point stops it as well, naming the corner and the log. The technology data carries the chain's figures (``bias_chain``) and, for every case, the stand-in's voltages (``standin``) and the quiescent cell current of the chosen run (``ic_quiescent_ma``).

Operating points of the run below, on the extracted netlists of the cells sign-off. The chain's figures are those of its sign-off rows (doc/bias_chain.rst). The former stand-in, a copy of the cell's common-emitter device and ballast fed 9.2 mA with an ideal 1.7 V cascode reference, gave 8.97 to 9.08 mA a cell at cas 1.694 to 1.700 V, which was 8.5 % above the chain at slow_low and 2 % below it at fast_high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Chain VCC current (mA)
     - Ic of a cell (mA)
     - cas (V)
     - bias (V)
     - Stand-in vbias, vcas, one cell (V)
     - Ic in the load-pull (mA)
   * - slow_low
     - 2.82
     - 8.27
     - 1.6331
     - 0.9236
     - 0.9241, 1.6381
     - 8.272
   * - typical
     - 2.97
     - 8.94
     - 1.6339
     - 0.8995
     - 0.8998, 1.6365
     - 8.938
   * - typical_low
     - 2.86
     - 8.55
     - 1.6302
     - 0.8961
     - 0.8964, 1.6331
     - 8.552
   * - slow_high
     - 3.01
     - 8.94
     - 1.6443
     - 0.9316
     - 0.9321, 1.6483
     - 8.943
   * - fast_low
     - 2.91
     - 8.79
     - 1.6233
     - 0.8753
     - 0.8755, 1.6249
     - 8.786
   * - fast_high
     - 3.03
     - 9.25
     - 1.6357
     - 0.8781
     - 0.8783, 1.6352
     - 9.247

At slow_low the stand-in takes 0.9245 and 1.6432 V for two cells and 0.9255 and 1.6532 V for four, and every cell sits at 8.272 mA.

Load network
------------

The collector sees ``rload`` in parallel with ``lload``, both from out to the ideal VCC source, which is ground at RF. The inductor also feeds the collector its DC current, so no bias tee is needed. An ideal choke with a DC block was not used because the collector's mean current rises under drive (from 9 to about 15 mA at slow_low) and a choke cannot follow it within a 30-period step. The DC block would then charge and the collector's mean voltage would drift during the sweep. The inductor of the load carries the change at once and holds the mean collector voltage at VCC. The network is the one the driver presents, where the shunt spiral feeds VCC and resonates the cells' output capacitance in front of a resistive combining node.

At the harmonics the collector sees rload in parallel with n times the reactance of lload, which is close to rload (about 0.9 rload at the second harmonic for the grid's middle point), shunted by the cell's own output capacitance. No harmonic is shorted or tuned, because the driver's high-pass output match passes the harmonics to its resistive load as well. The figures therefore compare with those of the power bench, not with a harmonic-tuned stage.

The output admittance Y22 is taken from an AC run before the transient, with an AC current source at out and the input terminated in the source and its match. Cout is Im(Y22)/w and includes the output RC stabiliser, whose branch is mostly resistive at 29.75 GHz.

Grid
----

The grid for one cell has six values of rload and seven of lload, and Q cells take rload/Q and lload/Q, so that linear scaling would put their optimum on the same grid point.

.. list-table::
   :header-rows: 1

   * - Element
     - Values (one cell)
     - Step
   * - rload
     - 60, 75, 94, 117, 146, 183 ohm
     - about 1.25 times
   * - lload
     - 410, 480, 560, 650, 760, 880, 1030 pH
     - about 1.16 times

The best grid point is the one of highest Psat, and the first of equal values. It must lie inside the grid, and a best point on the grid's edge stops the run with a message, because the optimum could then lie outside. In the run of section Results the best grid point of fast_low lies at 480 pH and that of slow_high at 146 ohm, so the grid runs from 60 to 183 ohm and from 410 to 1030 pH. The point is refined along each axis by the vertex of the parabola through Psat (dBm) at the best point and its two neighbours, in fractions of a grid step, and one more run is made at the refined load. The refined load is kept when it gives at least the best grid point's Psat, and otherwise the grid point is kept (the ``point`` entry of the technology data says which).

The Vmax/Imax of every run must be within 2 % of the magnitude of its load, or the run fails. A run whose log is missing, short or unreadable, or which shows no power into the input or the load, stops the characterisation with the log's name.

Figures
-------

Every figure is taken at the step of Psat, except where the table says otherwise. Powers are in the cell's own terms, so Q cells report Q times the power and current of one.

.. list-table::
   :header-rows: 1

   * - Key
     - Figure
     - Definition
   * - po_dbm
     - Po
     - Psat, the highest output power of the sweep at Zopt, 0.5 Re(V I*) at out
   * - pin_dbm
     - Pin
     - power delivered into the cell's input, 0.5 Re(V I*) at in
   * - pavs_dbm
     - step
     - available input power of the Psat step, per cell
   * - gp_db
     - Gp
     - power gain Po/Pin
   * - gp_ss_db
     - small-signal Gp
     - Po/Pin at the first step (-20 dBm)
   * - pae_pct
     - PAE
     - (Po - Pin)/(VCC Icc)
   * - pae_peak_pct
     - peak PAE
     - highest PAE of the sweep at Zopt
   * - eff_pct
     - output efficiency
     - Po/(VCC Icc)
   * - icc_ma
     - Icc
     - mean supply current over the ten periods
   * - vmax_v, imax_ma
     - Vmax, Imax
     - amplitudes of the fundamental collector voltage and current at out
   * - zopt_ohm
     - Zopt
     - the load of highest Psat in series form, {re im}
   * - rload_ohm, lload_ph
     - Zopt, parallel form
     - the bench's elements at Zopt
   * - zin_ohm
     - Zin
     - input impedance at the first step with Zopt on the output, {re im}
   * - cout_ff
     - Cout
     - Im(Y22)/w at 29.75 GHz, input terminated

The load line of section 2.4.2 of the same thesis, Zopt = Vmax/Imax and Po = 0.5 Re(Vmax Imax*), holds in the bench by construction for the magnitudes, Vmax/Imax = |Zopt|. With a complex load Po = 0.5 Vmax Imax cos(arg Zopt), and the load-line resistance of the thesis is the parallel form's rload = Vmax^2/(2 Po).

Results
-------

The figures come from the run ``make characterise JOBS=8`` on the extracted RC netlists of the cascode cell, with its rows of Via1 on the collector strips and the 7.5 um cascode-base bypass, and of the bias chain, written by ``signoff run signoff/cells.toml`` on branch metal1 at commit d4a025a. The characterisation ran ``tclsh benches/characterise/characterise.tcl "cascode_cell.spice bias_chain.spice" tech/sg13g2_cascode.tcl 8`` on those two netlists. The refined point was kept at every corner of one cell and for four cells at slow_low. For two cells the refined load gave less Psat than the best grid point (117 ohm and 650 pH, scaled to 58.5 ohm and 325 pH), which was kept. Gp and PAE are low at Psat because Psat is the top step of the sweep, where Pin is about 6 dBm and the cell is deep in compression. Peak PAE and the small-signal gain are the figures that compare with the power bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Po (dBm)
     - Gp (dB)
     - small-signal Gp (dB)
     - PAE (%)
     - peak PAE (%)
     - efficiency (%)
     - Icc (mA)
     - Zopt (ohm)
     - rload, lload
     - Zin (ohm)
     - Vmax (V)
     - Imax (mA)
     - Cout (fF)
   * - slow_low
     - 10.69
     - 4.70
     - 14.48
     - 23.1
     - 30.4
     - 34.9
     - 15.29
     - 60.7 + j56.0
     - 112 ohm, 652 pH (refined)
     - 24.6 - j20.9
     - 1.624
     - 19.65
     - 34.6
   * - typical
     - 12.10
     - 6.10
     - 15.52
     - 26.5
     - 32.5
     - 35.1
     - 19.23
     - 60.0 + j55.3
     - 111 ohm, 644 pH (refined)
     - 24.8 - j20.6
     - 1.895
     - 23.24
     - 32.6
   * - typical_low
     - 11.51
     - 5.52
     - 15.05
     - 24.2
     - 31.3
     - 33.7
     - 19.11
     - 58.3 + j48.5
     - 99 ohm, 634 pH (refined)
     - 24.9 - j20.6
     - 1.671
     - 22.03
     - 32.9
   * - slow_high
     - 11.75
     - 5.76
     - 15.30
     - 27.0
     - 32.3
     - 36.7
     - 15.69
     - 63.5 + j69.6
     - 140 ohm, 682 pH (refined)
     - 24.3 - j21.0
     - 2.045
     - 21.71
     - 34.2
   * - fast_low
     - 12.31
     - 6.36
     - 15.53
     - 24.0
     - 32.1
     - 31.3
     - 24.75
     - 48.2 + j45.9
     - 92 ohm, 517 pH (refined)
     - 25.1 - j20.2
     - 1.769
     - 26.56
     - 31.1
   * - fast_high
     - 13.49
     - 7.54
     - 16.44
     - 27.7
     - 34.8
     - 33.6
     - 25.56
     - 55.9 + j56.5
     - 113 ohm, 598 pH (refined)
     - 24.9 - j20.3
     - 2.245
     - 28.27
     - 30.8

The cell gives 10.69 dBm into its optimum load at slow_low, above the 9.5 dBm of the psat row. The optimum is 60.7 + j56.0 ohm, or 112 ohm in parallel with 652 pH. The optimum's 652 pH would resonate 44 fF at 29.75 GHz, against the 34.6 fF of Cout at the operating point. On the layout before the strip rows, one run of ``loadpull.sp`` at the power bench's earlier load of 120 ohm with 1.279 nH (95.9 + j48.1 ohm), on that layout's netlists and stand-in, gave 10.34 dBm and a peak PAE of 28.3 %, 0.33 dB below that layout's optimum. That run was not repeated on the current layout. The power bench now resonates the Cout of the technology data at typical instead (Cascode cell, section Power bench).

Vmax is VCC less 0.36 to 0.58 V at every corner, the swing that the cascode's knee leaves. The load-line resistance rload follows the swing over the current, from 92 ohm at fast_low to 140 ohm at slow_high.

The table below sets the headline figures of the data before the strip rows beside the current ones. The former data are those of the main branch at commit 96ced05, taken on the same stand-in and grid from the extracted netlists of ``signoff run signoff/cells.toml --only pex`` at commit a670879 (``make characterise JOBS=8``, 344 load-pull runs in 633 s). Since then a row of 36 Via1 has been placed on each collector strip in place of the grounded Metal2 shield over the Q2 collector strip, and the cascode-base bypass C3 has gone from 9 x 9 to 7.5 x 7.5 um (Cascode cell, sections Stability and Current density). Cout is 0.96 to 1.01 fF lower at every corner. Psat is 0.02 dB higher at every corner, and at slow_low 0.02 dB higher for two cells and 0.01 dB lower for four. Peak PAE rises by 0.14 to 0.42 points and the current at Psat falls by 0.04 to 0.16 mA, while the small-signal gain rises by 0.05 dB at most. Zopt moves by 0.1 to 1.0 % of its magnitude and rload by 0.7 % at most. The optimum's lload does not follow the lower Cout. It is 0.3 to 1.4 % lower at the slow and typical corners and 0.2 and 0.1 % higher at fast_low and fast_high.

Earlier data on the layout before the out stack was widened (main at commit 130bca1, ``make characterise JOBS=2``, 296 runs, grid from 480 pH) had the same Psat as the data before the strip rows, 0.93 to 0.95 fF less Cout and an lload 1.3 to 2.8 % higher. The original data, on a stand-in that copied the cell's common-emitter device and ballast (``make characterise JOBS=3``, 208 runs), gave 0.23 to 0.53 dB less Psat and 3.8 to 4.5 fF more Cout than those of 130bca1 and wanted an rload 2 to 9 % higher.

.. list-table::
   :header-rows: 1

   * - Corner
     - Po (dBm), former, new
     - peak PAE (%), former, new
     - small-signal Gp (dB), former, new
     - Icc (mA), former, new
     - Zopt (ohm), former, new
     - rload, lload, former; new
     - Cout (fF), former, new
   * - slow_low
     - 10.67, 10.69
     - 30.1, 30.4
     - 14.47, 14.48
     - 15.40, 15.29
     - 61.5 + j56.3, 60.7 + j56.0
     - 113 ohm, 660 pH; 112 ohm, 652 pH
     - 35.6, 34.6
   * - typical
     - 12.08, 12.10
     - 32.1, 32.5
     - 15.51, 15.52
     - 19.37, 19.23
     - 60.4 + j55.5, 60.0 + j55.3
     - 112 ohm, 649 pH; 111 ohm, 644 pH
     - 33.6, 32.6
   * - typical_low
     - 11.49, 11.51
     - 31.2, 31.3
     - 15.05, 15.05
     - 19.20, 19.11
     - 58.9 + j48.8, 58.3 + j48.5
     - 99 ohm, 641 pH; 99 ohm, 634 pH
     - 33.9, 32.9
   * - slow_high
     - 11.73, 11.75
     - 31.8, 32.3
     - 15.25, 15.30
     - 15.81, 15.69
     - 63.7 + j69.5, 63.5 + j69.6
     - 140 ohm, 684 pH; 140 ohm, 682 pH
     - 35.1, 34.2
   * - fast_low
     - 12.29, 12.31
     - 32.0, 32.1
     - 15.53, 15.53
     - 24.79, 24.75
     - 48.1 + j46.1, 48.2 + j45.9
     - 92 ohm, 516 pH; 92 ohm, 517 pH
     - 32.1, 31.1
   * - fast_high
     - 13.47, 13.49
     - 34.5, 34.8
     - 16.42, 16.44
     - 25.72, 25.56
     - 55.8 + j56.5, 55.9 + j56.5
     - 113 ohm, 598 pH; 113 ohm, 598 pH
     - 31.8, 30.8

Scaling
-------

Two and four cells at slow_low, with the grid scaled by 1/Q, against the rule Zopt,ADG = Zopt,cell/Q (equation 6.8 of the same thesis) and Po,ADG = Q Po,cell (equation 6.5).

.. list-table::
   :header-rows: 1

   * - Cells
     - Zopt (ohm)
     - Zopt,cell/Q (ohm)
     - difference
     - Po (dBm)
     - Po of one cell + 10 log Q (dBm)
     - Cout (fF)
   * - 1
     - 60.7 + j56.0
     - 60.7 + j56.0
     - 0.0 %
     - 10.69
     - 10.69
     - 34.6
   * - 2
     - 30.4 + j29.2
     - 30.4 + j28.0
     - 2.9 %
     - 13.58
     - 13.70
     - 70.7
   * - 4
     - 16.2 + j15.6
     - 15.2 + j14.0
     - 8.4 %
     - 16.41
     - 16.71
     - 145.0

The figures are those of the run of section Results, and the optimum of two cells is the grid point. The optimum of Q cells lies within 8.4 % of Zopt,cell/Q, inside the tool's 30 % tolerance and far from the factor of 4 and 16 of an inverted scaling. Po falls short of linear scaling by 0.12 dB at two cells and 0.30 dB at four, because Q cells share the stand-in's 0.6 pF on each line, as four cells share the chain's. Zin scales as 1/Q and Cout as Q within 4 %.

Check on the bias chain
-----------------------

``make characterise-check`` runs the load-pull on the extracted bias chain itself (``benches/characterise/chain.inc``), with three idle cells on its lines as in the cascode benches, at slow_low, where the psat row binds. It takes a 3 x 3 grid in the characterisation's steps (1.25 in rload, 1.16 in lload) about the stand-in's optimum in the technology data and refines it as the characterisation does. Po must agree within 0.2 dB and Zopt within 5 % of |Zchain|. A best point on the edge of the grid moves the grid's centre to it, three grids at most, and every run on the chain must show the chain's operating point.

The table gives the stand-in's optimum at slow_low in the current technology data (section Results) and the chain's own optimum from the run below.

.. list-table::
   :header-rows: 1

   * - Bias
     - Po (dBm)
     - Zopt (ohm)
     - rload, lload
     - peak PAE (%)
     - Icc at Psat (mA)
     - Cout (fF)
   * - stand-in (technology data)
     - 10.69
     - 60.70 + j56.02
     - 112.4 ohm, 651.5 pH
     - 30.4
     - 15.29
     - 34.6
   * - bias chain
     - 10.56
     - 62.13 + j56.67
     - 113.8 ohm, 667.5 pH
     - 30.2
     - 14.80
     - 35.0

The run ``taskset -c 2-7 tclsh benches/characterise/chain_check.tcl "build/signoff/cells/netlists/cascode_cell.spice build/signoff/cells/netlists/bias_chain.spice" tech/sg13g2_cascode.tcl 6`` was made on the extracted netlists of ``taskset -c 2-7 signoff run signoff/cells.toml`` on the layout with the strip rows (SIGNOFF PASS), with CM in the chain and the current technology data, and passed. It made 10 runs on the chain in one grid in 528 s with six at once. The chain's best grid point is the grid's centre, the stand-in's optimum, and the refined point (113.8 ohm, 667.5 pH) gave 0.004 dB more, so it was kept. The stand-in gives 0.13 dB more Po than the chain, against the 0.2 dB limit, and the two optima lie 1.9 % of |Zchain| apart, against 5 %. The chain's Zopt agrees with a hand calculation of 113.8 ohm in parallel with 667.5 pH at 29.75 GHz (62.12 + j56.66 ohm). Every run showed the chain's operating point, 8.272 mA a cell. On the data before the strip rows the same check (10 runs in 757 s with four at once) gave 10.58 dBm at 61.49 + j56.28 ohm on the chain, 0.09 dB and 0.01 % from the stand-in.

The earlier figures of this check were taken on the chain before CM, while its bias and cas lines oscillated. On the data of the layout before the out stack was widened, that run (10 runs in one grid, 825 s with two at once) gave 10.59 dBm at 62.6 + j55.8 ohm (112 ohm, 674 pH) on the chain against 10.67 dBm at 63.1 + j56.4 ohm on the stand-in, 0.08 dB and 0.9 % apart, with a peak PAE of 30.0 %, 15.10 mA at Psat and 34.8 fF on the chain.

The first stand-in of this work, with 10 pF on the bias line and no capacitor on cas, failed the check on the chain before CM. The chain gave 10.59 dBm at 63.3 + j55.8 ohm against 10.11 dBm at 71.4 + j64.6 ohm on that stand-in, 0.48 dB and 14 % apart (19 runs in two grids, 1579 s with two at once). Cout was 34.8 fF on the chain against 38.5 fF on that stand-in, and a run of it with 0.6 pF on both lines gave 34.7 fF and 10.61 dBm at its optimum, where the chain gave 10.52 dBm.

Before CM the extracted bias chain oscillated with four cells on its lines. A transient of 6 ns of the chain's dc bench without drive (``benches/bias_chain/dc.sp`` with ``tran 0.5p 6n``) swung the bias line from 0.875 to 0.997 V and cas from 1.612 to 1.658 V at 1.83 GHz at slow_low, with larger swings at 1.35 GHz at typical and 1.23 GHz at fast_high. The schematic chain was steady at slow_low with either cell netlist. With CM the lines are quiet (Bias chain, section Stability).

Checks of the bench
-------------------

The Tcl tests (tests/characterise.test) run the deck and its driver on a linear test circuit, a 100 mS transconductance into 200 ohm and 30 fF with an input of 26.6 - j23.8 ohm, on a 3 x 3 grid centred on the conjugate of its output admittance. Zopt, Po, Gp, efficiency, PAE, Icc, Vmax, Imax, Zin and Cout are held to hand calculations within 1 % (0.05 dB for Po and Gp), and Zopt within 3 %, which tells it from its conjugate and from twice its value. Two such cells in parallel give half the Zopt and 3 dB more Po. The tests hold the pick of the best point in both orders of unequal values, the refinement, the 2 % load-line limit on either side, and the failure of a missing, short or garbled run log and of a garbled cell.

For the bias, the tests run the chain's dc bench on a chain of ideal sources with the linear cells and hold its four figures to hand values. They hold the stand-in's voltages for one and two cells to a hand calculation on a test cell that loads bias and cas with 10 and 20 kohm (0.9018 and 1.616 V for one cell), the operating-point limits of 0.5 % and 2 mV just inside and just past on either side, a stand-in whose cell cannot reach the chain's current, and the failure of a chain netlist that gives no operating point, of a chain log with a garbled or missing figure (tests/cases/characterise_chain_garbled.txt) and of a load-pull log without its operating point. The check on the chain is held at 0.2 dB and 5 % just inside and just past, with the chain above and below.

The deck was compared at one point with the power bench at slow_low on the netlists of the layout before the out stack was widened (the data of commit 130bca1), both on the stand-in at 0.9241 and 1.6381 V (an edit of ``benches/cascode_cell/power.sp`` that replaces the chain and its idle cells by the stand-in). At the power bench's earlier load (120 ohm with 1.279 nH) one run of ``loadpull.sp`` gives 10.37 dBm and a peak PAE of 28.5 %, and the power bench gives 10.33 dBm and 28.5 %, with a 10 pF DC block in series with its 120 ohm. The power bench on the chain gives 10.27 dBm and 28.4 % in the cells sign-off.

Band
----

The tool rates a requirement at the centre of its band, so the reference cell is also characterised at slow_low and typical at 24, 27, 29.75, 33, 36.5 and 40 GHz (``make characterise-band``, ``benches/characterise/band.tcl``, into ``tech/sg13g2_cascode_band.tcl``). The deck, the stand-in on the chain's operating point and the refinement are those of the 29.75 GHz data. At each frequency f the bench runs at f0 = f, the input match's lmatch and cmatch are the deck's 217 pH and 123 fF times 29.75 GHz/f, and the lload grid is the 29.75 GHz grid times (29.75 GHz/f)^2, so that every grid point resonates the same capacitance at every frequency. The rload grid is the same at every frequency. A best point on the edge of a grid stops the run, as at 29.75 GHz, and none did.

Extracted netlists of ``taskset -c 2-7 signoff run signoff/cells.toml`` on the layout with the strip rows (main at commit ac9e9d8), from the run ``taskset -c 2-6 tclsh benches/characterise/band.tcl "NETLISTS" tech/sg13g2_cascode_band.tcl 5``: 516 load-pull runs (43 for each corner and frequency) and 38 operating points, at most five at once, 972 s. At 29.75 GHz the band data repeats the technology data's cell exactly (test ``band-data-reference``).

.. list-table::
   :header-rows: 1

   * - f (GHz)
     - Corner
     - Po (dBm)
     - small-signal Gp (dB)
     - peak PAE (%)
     - Zopt (ohm)
     - rload, lload
     - Cout (fF)
     - Point
     - lload grid (pH)
   * - 24
     - slow_low
     - 10.71
     - 14.86
     - 31.3
     - 74.4 + j53.4
     - 112.7 ohm, 1041 pH
     - 34.7
     - refined
     - 630 to 1583
   * - 24
     - typical
     - 12.18
     - 15.69
     - 33.1
     - 59.5 + j59.4
     - 118.8 ohm, 789.8 pH
     - 32.8
     - refined
     - 630 to 1583
   * - 27
     - slow_low
     - 10.71
     - 14.66
     - 30.8
     - 66.5 + j55.4
     - 112.6 ohm, 797 pH
     - 34.6
     - refined
     - 497.8 to 1250
   * - 27
     - typical
     - 12.13
     - 15.83
     - 33.2
     - 66.3 + j58.0
     - 117 ohm, 789.2 pH
     - 32.7
     - grid
     - 497.8 to 1250
   * - 29.75
     - slow_low
     - 10.69
     - 14.48
     - 30.4
     - 60.7 + j56.0
     - 112.4 ohm, 651.5 pH
     - 34.6
     - refined
     - 410 to 1030
   * - 29.75
     - typical
     - 12.10
     - 15.52
     - 32.5
     - 60.0 + j55.3
     - 110.9 ohm, 643.7 pH
     - 32.6
     - refined
     - 410 to 1030
   * - 33
     - slow_low
     - 10.66
     - 14.25
     - 29.8
     - 55.0 + j55.9
     - 111.7 ohm, 530.2 pH
     - 34.7
     - refined
     - 333.2 to 837.1
   * - 33
     - typical
     - 12.05
     - 15.32
     - 32.1
     - 54.6 + j55.3
     - 110.6 ohm, 527.2 pH
     - 32.6
     - refined
     - 333.2 to 837.1
   * - 36.5
     - slow_low
     - 10.63
     - 14.02
     - 29.4
     - 49.4 + j55.5
     - 111.8 ohm, 434 pH
     - 34.7
     - refined
     - 272.4 to 684.3
   * - 36.5
     - typical
     - 12.01
     - 15.14
     - 31.7
     - 49.9 + j55.1
     - 110.7 ohm, 437.4 pH
     - 32.6
     - refined
     - 272.4 to 684.3
   * - 40
     - slow_low
     - 10.56
     - 13.73
     - 28.7
     - 44.8 + j54.2
     - 110.3 ohm, 362.6 pH
     - 34.8
     - refined
     - 226.8 to 569.8
   * - 40
     - typical
     - 11.95
     - 14.92
     - 31.3
     - 45.7 + j54.3
     - 110.2 ohm, 368.9 pH
     - 32.7
     - refined
     - 226.8 to 569.8

Po falls by only 0.15 dB at slow_low and 0.23 dB at typical from 24 to 40 GHz, while the small-signal gain falls by 1.1 and 0.8 dB and peak PAE by 2.6 and 1.8 points. Cout is the same at every frequency within 0.2 fF. At 24 GHz the output power hardly depends on lload: at typical every grid point with 117 ohm from 738 to 1168 pH lies within 0.05 dB of the best, so the optimum's lload there (790 pH at typical, 1041 pH at slow_low) rests on differences of a few hundredths of a dB, and Zopt at 24 GHz is the least certain figure of the data.

The tool interpolates every figure linearly in frequency between the two characterised frequencies around the band centre (``viocomb::band::cell``), the complex ones by their real and imaginary parts. A band centre outside 24 to 40 GHz stops the tool naming band_ghz.

``make characterise-band-check`` runs the same bench at 31.5 GHz, between 29.75 and 33 GHz, and compares the load-pull with the interpolation (``benches/characterise/band_check.tcl``): Po must agree within 0.3 dB, the small-signal gain within 0.5 dB and Zopt within 10 % of the load-pull's. In the run ``taskset -c 0-6 tclsh benches/characterise/band.tcl "NETLISTS" build/band_check/sg13g2_cascode_band.tcl 7 31.5`` on the same netlists (86 load-pull runs, seven at once, 127 s), followed by the comparison:

.. list-table::
   :header-rows: 1

   * - Corner
     - Po, interpolated and load-pull (dBm)
     - small-signal Gp (dB)
     - Zopt (ohm)
     - Apart
   * - slow_low
     - 10.67, 10.68
     - 14.36, 14.37
     - 57.6 + j55.9, 57.8 + j56.0
     - -0.006 dB, -0.014 dB, 0.3 %
   * - typical
     - 12.07, 12.07
     - 15.41, 15.56
     - 57.1 + j55.3, 57.4 + j58.5
     - +0.003 dB, -0.148 dB, 3.9 %

At typical the 31.5 GHz optimum is a grid point (117 ohm, 580 pH), because its refined point gave less power.

Run
---

``make characterise`` runs the cells sign-off and then ``tclsh benches/characterise/characterise.tcl "NETLISTS" TECHFILE JOBS``, where NETLISTS are the extracted cascode cell and bias chain, with at most JOBS ngspice runs at once (default 4), one thread each. The characterisation runs the chain's operating point at the six corners and three stand-in operating points for each of the eight cases (six corners of one cell, two and four cells at slow_low), 30 short runs in all. It then makes 43 load-pull runs a case, 42 grid points and the refined point, 344 in all. The run of the figures above, with JOBS=8, took 641 s of wall time. ``make characterise-band`` makes 516 load-pull runs and 38 operating points (section Band). Neither characterisation is run in CI. The tests check that the committed technology data parses, holds every corner with one cell and slow_low with two and four, each with every figure, its quiescent current and its stand-in voltages, holds the chain's operating point at every corner, and was written by the committed generator.

Technology data
---------------

``tech/sg13g2_cascode.tcl`` sets ``sg13g2_cascode``, a dict with the frequency, the sweep, the grid, the run (jobs, load-pull runs, operating-point runs and wall time), ``bias_chain``, which holds the chain's operating point per corner (ichain_ma, ic_cell_ma, cas_v, bias_v), and ``corners``, which holds a dict of figures per corner and per cell count under the keys of the Figures table. Each of those also holds ``point``, ``ic_quiescent_ma`` and ``standin`` (vbias and vcas in V). Complex figures are lists {re im} in ohm. The file's first line names the generator and its version, and the file is rewritten only by ``make characterise``. ``tech/sg13g2_cascode_band.tcl`` sets ``sg13g2_cascode_band``, a dict with the reference frequency, the sweep, the run, the chain's operating point at slow_low and typical, and ``frequencies``, which holds for each frequency its grid, its input match and a dict of one cell's figures per corner, with the keys of ``corners``. It is rewritten only by ``make characterise-band``.
