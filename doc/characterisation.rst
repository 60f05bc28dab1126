Characterisation
================

The tool sizes a stage from the figures of one reference cell (Nref = 1), which scale linearly to Q cells in parallel (Modular design approach for mm-wave watt-level SiGe power amplifiers, section 6.3, equations 6.5 to 6.9). The figures come from a load-pull bench of the extracted cascode cell at 29.75 GHz, run at every corner of the cells sign-off, and from the same bench with two and four cells in parallel at slow_low. ``make characterise`` runs it after the cells sign-off and writes the results to ``tech/sg13g2_cascode.tcl``, which is committed and read by the tool. Besides the figures at the optimum, the data hold the output power, input power and supply current of one cell at every grid load and every drive step (section Drive tables), so that a stage can be rated at the drive that its cells receive.

Bench
-----

The deck is ``benches/characterise/loadpull.sp``, driven by ``benches/characterise/characterise.tcl``. The cell and the bias chain are the extracted RC netlists that the cells sign-off writes (``build/signoff/cells/netlists/cascode_cell.spice`` and ``bias_chain.spice``). Each run takes the kit's corner sections as the sign-off does (cornerMOSlv.lib, cornerRES.lib, cornerCAP.lib and cornerHBT.lib with the corner's sections, its VCC and 27 C), with the corners read from ``signoff/cells.toml``.

The cell is biased by a stand-in (``benches/characterise/standin.inc``) that holds the bias line at vbias and the cascode reference at vcas from ideal sources, each through a resistance that makes the line sag under drive as the bias chain's does with four cells on it (section Stand-in under drive). Each line is decoupled by 0.6 pF, as CB and CC decouple them in the chain, because the termination of the cascode base sets the cell's Cout and gain (section Check on the bias chain). The two voltages are set at every corner from the operating point of the bias chain (section Bias), so that the cells sit where the chain puts them in the driver. A run on the bias chain itself takes about 140 s of one core against about 10 s on the stand-in, because of the chain's MOS devices. Every cell keeps 2 pH between its ground and the bench ground, as in the cascode benches.

The source is the power bench's: 50 ohm with its ideal L section (123 fF shunt, 217 pH series), driven at 29.75 GHz with available input power from -20 to +12 dBm in 17 steps of 2 dB, each 30 periods at 0.25 ps, as in the power bench's long form. The figures of the optimum and the search of the grid are taken over the first 14 steps, up to +6 dBm, as before the sweep reached +12 dBm. The steps above serve the drive tables only. Every fundamental is taken by quadrature over the last ten periods of each step, after the mean of that window is removed. The power into the cell is measured, not assumed, from the quadrature of the voltage at the cell's in port and of the current through a zero-volt source in series with it.

Q cells in parallel have every port tied, one bias and a ground return each. They see the single cell's source scaled in impedance (50/Q ohm, Q times 123 fF, 217/Q pH), so each cell sees the single cell's source and the available power is Q times that of the sweep.

Bias
----

Before the load-pull, ``characterise.tcl`` runs the bias chain's dc bench (``benches/bias_chain/dc.sp``, the chain with the driver's four cells on its lines) at every corner and reads the chain's VCC current, the collector current of one cell, cas and the bias line. The cells of the load-pull must see the same bias and cas voltages. At slow_low the base currents of a cell, about 24 uA on the bias line and 25 uA on cas, drop 0.5 mV across the stand-in's bias feed and 31 mV across its cas feed, for any count of cells because the feeds scale as 1/Q. The stand-in's voltages are therefore found in three operating-point runs of ``benches/characterise/standin_op.sp`` for every case: the first at the chain's voltages, the second with the error of the first added, and the third on the secant through the first two, which is exact for a line whose voltage is linear in its setting. The last run must give the chain's cell current within 0.5 % and its cas within 2 mV.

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
     - 0.9241, 1.6638
     - 8.272
   * - typical
     - 2.97
     - 8.94
     - 1.6339
     - 0.8995
     - 0.8998, 1.6503
     - 8.938
   * - typical_low
     - 2.86
     - 8.55
     - 1.6302
     - 0.8961
     - 0.8964, 1.6480
     - 8.552
   * - slow_high
     - 3.01
     - 8.94
     - 1.6443
     - 0.9316
     - 0.9321, 1.6687
     - 8.943
   * - fast_low
     - 2.91
     - 8.79
     - 1.6233
     - 0.8753
     - 0.8755, 1.6328
     - 8.786
   * - fast_high
     - 3.03
     - 9.25
     - 1.6357
     - 0.8781
     - 0.8783, 1.6325
     - 9.247

At slow_low the stand-in takes the same 0.9241 and 1.6638 V for two and four cells, because its feeds scale as 1/Q, and every cell sits at 8.272 mA. At fast_high vcas lies 3.2 mV below the chain's cas, because there the cell's cas current flows out of the cell (2.6 uA).

Stand-in under drive
--------------------

In the chain, cas is the top of a stack of two diode-connected npn13G2 (QC1 and QC2) fed by the PMOS source MP3C, and the bias line is the emitter of the helper QH. Under drive the cells draw more current from both, and cas sags, by 50 mV at slow_low in the driver's power bench. The stand-in's feeds make the same sag with Q cells as four cells make on the chain. ``benches/characterise/chain_resistance.sp`` draws 100 uA from each line of the chain alone, and at slow_low the schematic chain gives 305.9 ohm on cas and 5.34 ohm on the bias line (test ``characterise-chain-resistance-schematic``, which holds them within 2 % of the stand-in's). The stand-in therefore feeds cas through 4 x 306/Q ohm and the bias line through 4 x 5.3/Q ohm, 1224 and 21.2 ohm for one cell, so that each of Q cells sees the sag of one of four cells on the chain that draw what it draws. The same resistances are used at every corner. On the schematic chain cas gives 257 ohm at fast_high to 306 ohm at slow_low, and the bias line 0.14 to 5.3 ohm. ``make characterise`` runs the deck on the extracted chain at slow_low and prints 309.4 and 7.62 ohm.

The sag was checked by hand on one run at slow_low, at 117 ohm and 650 pH, with the current of the stand-in's vcas source printed (an edited copy of that run's deck, not committed). The current was 25.09 uA at the operating point and 45.51 and 57.80 uA at -2 and 0 dBm, and vcas (1.66383 V) less 1224 ohm times these currents gives 1.60812 and 1.59308 V, the voltages that the run reads. The cas feed and its 0.6 pF have a time constant of 0.73 ns against the step's 1.01 ns. The same run with 90 periods a step read cas 0.4 mV lower at -0.7 dBm, so the sag has settled within the step.

Each cell of the driver gets about -0.7 dBm at the driver's top step (+6 dBm). The table sets the driver's lines at slow_low (power bench on the schematic netlists, VSAT driver, section Power) beside the stand-in's in the run of section Results, at the best grid load of one cell (117 ohm, 650 pH), interpolated between the steps of -2 and 0 dBm. Every figure is the mean over the last ten periods of its step.

.. list-table::
   :header-rows: 1

   * - Line
     - Driver, quiescent / top step (V)
     - Driver's sag (mV)
     - Stand-in, quiescent / -0.7 dBm (V)
     - Stand-in's sag (mV)
   * - cas
     - 1.6333 / 1.5836
     - 49.7
     - 1.6331 / 1.5983
     - 34.8
   * - bias
     - 0.9260 / 0.9219
     - 4.1
     - 0.9236 / 0.9233
     - 0.3

The stand-in's cas sags 14.9 mV less than the driver's, more than the 10 mV that was aimed at. The chain's cas is far from linear when the cells load it. An operating-point run of the schematic chain at slow_low with four cells on its lines (not committed) shows that drawing 25, 50 and 100 uA more from cas lowers it by 9.8, 21.0 and 50.4 mV (393, 420 and 504 ohm), and 200 uA by 320 mV, because the four cascode bases already take part of MP3C's current and the diode stack starves. The 306 ohm of the chain alone is therefore too low. The stand-in's cell draws 28.4 uA more at -0.7 dBm, and with the 504 ohm of the loaded chain for 100 uA its cas would sag about 57 mV (4 x 504 ohm x 28.4 uA), 7 mV more than the driver's. The check on the bias chain, with one cell driven on the chain itself, shows a sag 2.7 times that of a linear 306 ohm (section Check on the bias chain).

The bias line of the driver falls 4.1 mV, and the stand-in's 0.3 mV. In the same run of the loaded chain, 100 uA drawn from the bias line lowers it by only 0.48 mV, and a cas 50 mV lower raises it by 0.3 mV, so the driver's fall is not the cells' dc base current on the chain's output resistance. Its cause was not run down.

Up to -10 dBm cas rises by up to 8 mV before it falls. At the other corners the stand-in's cas sags 9.0 (fast_high) to 23.5 mV (slow_high) at -0.7 dBm at each corner's best grid load, against 35.6 to 46.6 mV in the driver at those corners, so it sags less than the driver's at every corner.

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

Every figure is taken at the step of Psat, except where the table says otherwise. Psat and peak PAE are the greatest over the steps up to +6 dBm, and the steps above them never enter these figures. Powers are in the cell's own terms, so Q cells report Q times the power and current of one.

.. list-table::
   :header-rows: 1

   * - Key
     - Figure
     - Definition
   * - po_dbm
     - Po
     - Psat, the highest output power up to +6 dBm at Zopt, 0.5 Re(V I*) at out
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
     - highest PAE up to +6 dBm at Zopt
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

The load line of section 2.4.2 of the same thesis, Zopt = Vmax/Imax and Po = 0.5 Re(Vmax Imax*), holds in the bench by construction for the magnitudes, Vmax/Imax = \|Zopt\|. With a complex load Po = 0.5 Vmax Imax cos(arg Zopt), and the load-line resistance of the thesis is the parallel form's rload = Vmax^2/(2 Po).

Drive tables
------------

The ``drive`` key of the technology data holds, for one cell at every corner, the output power, the input power and the supply current at every load of the grid and every step of the sweep, so that a cell can be rated on any grid load at the drive it receives. Its ``sweep_dbm`` is ``{-20 12 2}``, so step k (0 to 16) is driven at -20 + 2k dBm available. Each corner holds the 42 loads of the grid, each keyed by its one-cell elements ``{rload_ohm lload_ph}`` as the grid lists them, with three lists of 17 values:

.. list-table::
   :header-rows: 1

   * - Key
     - Figure
   * - po_dbm
     - fundamental output power into the load, 0.5 Re(V I*) at out
   * - pin_dbm
     - power delivered into the cell's input, 0.5 Re(V I*) at in
   * - icc_ma
     - mean supply current of the cell over the step's last ten periods

The values are rounded to four significant digits. The load of slow_low nearest its optimum reads as follows in the data (``make characterise``, run of section Results):

.. code-block:: text

   {117 650} {
       po_dbm {-5.497 -3.516 -1.547 0.4034 2.323 4.192 5.907 7.445 8.592 9.43 9.892 10.16 10.37 10.52 10.64 10.74 10.82}
       pin_dbm {-20.08 -18.08 -16.08 -14.08 -12.08 -10.08 -8.077 -6.075 -4.066 -2.047 -0.03013 1.98 3.987 5.991 7.993 9.994 12}
       icc_ma {8.364 8.427 8.524 8.673 8.906 9.243 9.614 10.2 10.99 12.17 13.04 13.56 14.05 14.44 14.76 15.06 15.38}
   }

At -0.7 dBm, interpolated between the steps of -2 and 0 dBm, this load gives 9.73 dBm at 12.74 mA, 0.79 dB below its 10.52 dBm at +6 dBm. At -0.7 dBm the best load of the grid at slow_low is 146 ohm with 650 pH (9.80 dBm). Po still rises above +6 dBm, to 10.82 dBm at +12 dBm, so the best-point figures would move if they took the whole sweep. The band data holds the same tables at each of its frequencies, on that frequency's grid (section Band).

Results
-------

The figures come from the run ``taskset -c 0,1,4,5 make characterise JOBS=4`` on branch drive-data (from main at commit eac48f3), on the extracted RC netlists of the cascode cell, with its rows of Via1 on the collector strips and the 7.5 um cascode-base bypass, and of the bias chain, which its ``signoff run signoff/cells.toml`` wrote (SIGNOFF PASS). The characterisation ran ``tclsh benches/characterise/characterise.tcl "cascode_cell.spice bias_chain.spice" tech/sg13g2_cascode.tcl 4`` on those two netlists, with the stand-in's feeds of section Stand-in under drive and the sweep to +12 dBm. The refined point was kept at every corner of one cell and for four cells at slow_low. For two cells the refined load gave less Psat than the best grid point (117 ohm and 650 pH, scaled to 58.5 ohm and 325 pH), which was kept. Gp and PAE are low at Psat because Psat is the top of the best-point steps, +6 dBm, where Pin is about 6 dBm and the cell is deep in compression. Peak PAE and the small-signal gain are the figures that compare with the power bench.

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
     - 10.52
     - 4.53
     - 14.59
     - 23.0
     - 30.5
     - 35.4
     - 14.47
     - 62.0 + j58.0
     - 116 ohm, 665 pH (refined)
     - 24.6 - j20.9
     - 1.619
     - 19.06
     - 34.6
   * - typical
     - 11.99
     - 5.99
     - 15.64
     - 26.6
     - 32.8
     - 35.5
     - 18.56
     - 62.5 + j56.7
     - 114 ohm, 672 pH (refined)
     - 24.7 - j20.6
     - 1.898
     - 22.47
     - 32.6
   * - typical_low
     - 11.41
     - 5.41
     - 15.20
     - 24.6
     - 31.8
     - 34.5
     - 18.21
     - 60.3 + j50.8
     - 103 ohm, 655 pH (refined)
     - 24.9 - j20.6
     - 1.688
     - 21.40
     - 32.9
   * - slow_high
     - 11.58
     - 5.58
     - 15.39
     - 26.5
     - 32.2
     - 36.6
     - 15.11
     - 67.8 + j70.8
     - 142 ohm, 726 pH (refined)
     - 24.2 - j20.9
     - 2.019
     - 20.59
     - 34.1
   * - fast_low
     - 12.28
     - 6.33
     - 15.61
     - 24.3
     - 32.4
     - 31.7
     - 24.22
     - 48.2 + j47.8
     - 96 ohm, 516 pH (refined)
     - 25.1 - j20.2
     - 1.797
     - 26.48
     - 31.1
   * - fast_high
     - 13.47
     - 7.51
     - 16.49
     - 27.9
     - 34.9
     - 33.9
     - 25.24
     - 57.7 + j56.4
     - 113 ohm, 618 pH (refined)
     - 24.9 - j20.2
     - 2.238
     - 27.75
     - 30.7

The cell gives 10.52 dBm into its optimum load at slow_low, above the 9.5 dBm of the psat row. The optimum is 62.0 + j58.0 ohm, or 116 ohm in parallel with 665 pH, and the hand calculation of that parallel pair at 29.75 GHz gives 62.03 + j57.97 ohm. The optimum's 665 pH would resonate 43 fF at 29.75 GHz, against the 34.6 fF of Cout at the operating point. On the layout before the strip rows and on the former stand-in, one run of ``loadpull.sp`` at the power bench's earlier load of 120 ohm with 1.279 nH (95.9 + j48.1 ohm), on that layout's netlists and stand-in, gave 10.34 dBm and a peak PAE of 28.3 %, 0.33 dB below that layout's optimum. That run was not repeated on the current layout. The power bench now resonates the Cout of the technology data at typical instead (Cascode cell, section Power bench).

Vmax is VCC less 0.36 to 0.58 V at every corner, the swing that the cascode's knee leaves. The load-line resistance rload follows the swing over the current, from 96 ohm at fast_low to 142 ohm at slow_high.

The table below sets the headline figures of the data on the former stand-in beside the current ones. The former data are those of the main branch at commit eac48f3, on the same layout, grid and operating points, with cas fed through 200 ohm and the bias line through 20 ohm whatever the count of cells, swept to +6 dBm (``make characterise JOBS=8``, 344 load-pull runs in 641 s). With the new feeds cas falls by 73 mV from its quiescent value at +6 dBm at slow_low (1.5604 V at 117 ohm and 650 pH), where the same current would drop 12 mV across the former 200 ohm. Psat falls by 0.17 dB at slow_low and slow_high, 0.10 and 0.11 dB at typical_low and typical and 0.02 to 0.03 dB at the fast corners, and at slow_low by 0.12 dB for two cells and 0.06 dB for four. The current at Psat falls by 0.32 to 0.90 mA, and peak PAE moves by -0.09 to +0.46 points. The small-signal gain rises by 0.05 to 0.15 dB. The cas feed in parallel with the 0.6 pF now leaves 0.07 ohm of resistance at the cascode base at 29.75 GHz, against 0.40 ohm before. Zopt moves by 2.3 to 4.7 % of its magnitude, rload by 0 to 4.5 % and lload by -0.2 to +6.4 % (slow_high), and Cout by 0.02 fF.

Before the strip rows (main at commit 96ced05, the former stand-in and the same grid, ``make characterise JOBS=8``, 344 load-pull runs in 633 s), Cout was 0.96 to 1.01 fF higher at every corner. The row of 36 Via1 on each collector strip in place of the grounded Metal2 shield over the Q2 collector strip and the cascode-base bypass C3 of 7.5 x 7.5 um in place of 9 x 9 um (Cascode cell, sections Stability and Current density) raised Psat by 0.02 dB at every corner and peak PAE by 0.14 to 0.42 points, lowered the current at Psat by 0.04 to 0.16 mA and moved Zopt by 0.1 to 1.0 % of its magnitude.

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
     - 10.69, 10.52
     - 30.4, 30.5
     - 14.48, 14.59
     - 15.29, 14.47
     - 60.7 + j56.0, 62.0 + j58.0
     - 112 ohm, 652 pH; 116 ohm, 665 pH
     - 34.6, 34.6
   * - typical
     - 12.10, 11.99
     - 32.5, 32.8
     - 15.52, 15.64
     - 19.23, 18.56
     - 60.0 + j55.3, 62.5 + j56.7
     - 111 ohm, 644 pH; 114 ohm, 672 pH
     - 32.6, 32.6
   * - typical_low
     - 11.51, 11.41
     - 31.3, 31.8
     - 15.05, 15.20
     - 19.11, 18.21
     - 58.3 + j48.5, 60.3 + j50.8
     - 99 ohm, 634 pH; 103 ohm, 655 pH
     - 32.9, 32.9
   * - slow_high
     - 11.75, 11.58
     - 32.3, 32.2
     - 15.30, 15.39
     - 15.69, 15.11
     - 63.5 + j69.6, 67.8 + j70.8
     - 140 ohm, 682 pH; 142 ohm, 726 pH
     - 34.2, 34.1
   * - fast_low
     - 12.31, 12.28
     - 32.1, 32.4
     - 15.53, 15.61
     - 24.75, 24.22
     - 48.2 + j45.9, 48.2 + j47.8
     - 92 ohm, 517 pH; 96 ohm, 516 pH
     - 31.1, 31.1
   * - fast_high
     - 13.49, 13.47
     - 34.8, 34.9
     - 16.44, 16.49
     - 25.56, 25.24
     - 55.9 + j56.5, 57.7 + j56.4
     - 113 ohm, 598 pH; 113 ohm, 618 pH
     - 30.8, 30.7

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
     - 62.0 + j58.0
     - 62.0 + j58.0
     - 0.0 %
     - 10.52
     - 10.52
     - 34.6
   * - 2
     - 30.4 + j29.2
     - 31.0 + j29.0
     - 0.0 %
     - 13.46
     - 13.53
     - 70.6
   * - 4
     - 16.3 + j15.8
     - 15.5 + j14.5
     - 0.1 %
     - 16.35
     - 16.54
     - 145.0

The figures are those of the run of section Results, and the optimum of two cells is the grid point. The optimum of Q cells lies within 7.4 % of Zopt,cell/Q, inside the tool's 30 % tolerance and far from the factor of 4 and 16 of an inverted scaling. Po falls short of linear scaling by 0.07 dB at two cells and 0.19 dB at four, because Q cells share the stand-in's 0.6 pF on each line, as four cells share the chain's. On the former stand-in, whose feeds did not scale with Q, the shortfall was 0.12 and 0.30 dB. Zin scales as 1/Q within 4 % and Cout as Q within 5 %.

Check on the bias chain
-----------------------

``make characterise-check`` runs the load-pull on the extracted bias chain itself (``benches/characterise/chain.inc``), with three idle cells on its lines as in the cascode benches, at slow_low, where the psat row binds. It takes a 3 x 3 grid in the characterisation's steps (1.25 in rload, 1.16 in lload) about the stand-in's optimum in the technology data and refines it as the characterisation does. Po must agree within 0.2 dB and Zopt within 5 % of \|Zchain\|. A best point on the edge of the grid moves the grid's centre to it, three grids at most, and every run on the chain must show the chain's operating point.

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
     - 10.52
     - 62.03 + j57.95
     - 116.2 ohm, 665.2 pH
     - 30.5
     - 14.47
     - 34.6
   * - bias chain
     - 10.56
     - 61.48 + j56.57
     - 113.5 ohm, 660.1 pH
     - 30.2
     - 14.80
     - 35.0

The run ``taskset -c 0-7 make characterise-check JOBS=8`` on branch drive-data, which ran ``tclsh benches/characterise/chain_check.tcl "build/signoff/cells/netlists/cascode_cell.spice build/signoff/cells/netlists/bias_chain.spice" tech/sg13g2_cascode.tcl 8`` on the extracted netlists of its cells sign-off (SIGNOFF PASS), with CM in the chain and the current technology data, passed. It made 10 runs on the chain in one grid in 853 s with eight at once, and the target took 18 min 11 s with the sign-off. The chain's best grid point is the grid's centre, the stand-in's optimum (10.555 dBm), and the refined point (113.5 ohm, 660.1 pH) gave 0.001 dB more, so it was kept. The stand-in gives 0.04 dB less Po than the chain, against the 0.2 dB limit, and the two optima lie 1.8 % of \|Zchain\| apart, against 5 %. The chain's Zopt agrees with a hand calculation of 113.5 ohm in parallel with 660.1 pH at 29.75 GHz (61.48 + j56.55 ohm). Every run showed the chain's operating point, 8.272 mA a cell. On the former stand-in (200 and 20 ohm) the same check gave 10.56 dBm at 62.13 + j56.67 ohm on the chain against 10.69 dBm on the stand-in, 0.13 dB and 1.9 % apart (10 runs in 528 s with six at once), and on the data before the strip rows 10.58 dBm at 61.49 + j56.28 ohm on the chain, 0.09 dB and 0.01 % from the stand-in.

The check also shows the chain's cas under the drive of one cell, with three idle cells on it. At the grid's centre (116.2 ohm, 665.2 pH) cas falls from 1.6331 V to 1.6099 V at -0.7 dBm, by 23.3 mV, where a linear 306 ohm would drop 8.7 mV for the 28.4 uA that the stand-in's cell draws more at that drive. At +6 dBm cas is 1.5856 V on the chain with one cell driven and 1.5604 V on the stand-in, which emulates four.

The earlier figures of this check were taken on the chain before CM, while its bias and cas lines oscillated. On the data of the layout before the out stack was widened, that run (10 runs in one grid, 825 s with two at once) gave 10.59 dBm at 62.6 + j55.8 ohm (112 ohm, 674 pH) on the chain against 10.67 dBm at 63.1 + j56.4 ohm on the stand-in, 0.08 dB and 0.9 % apart, with a peak PAE of 30.0 %, 15.10 mA at Psat and 34.8 fF on the chain.

The first stand-in of this work, with 10 pF on the bias line and no capacitor on cas, failed the check on the chain before CM. The chain gave 10.59 dBm at 63.3 + j55.8 ohm against 10.11 dBm at 71.4 + j64.6 ohm on that stand-in, 0.48 dB and 14 % apart (19 runs in two grids, 1579 s with two at once). Cout was 34.8 fF on the chain against 38.5 fF on that stand-in, and a run of it with 0.6 pF on both lines gave 34.7 fF and 10.61 dBm at its optimum, where the chain gave 10.52 dBm.

Before CM the extracted bias chain oscillated with four cells on its lines. A transient of 6 ns of the chain's dc bench without drive (``benches/bias_chain/dc.sp`` with ``tran 0.5p 6n``) swung the bias line from 0.875 to 0.997 V and cas from 1.612 to 1.658 V at 1.83 GHz at slow_low, with larger swings at 1.35 GHz at typical and 1.23 GHz at fast_high. The schematic chain was steady at slow_low with either cell netlist. With CM the lines are quiet (Bias chain, section Stability).

Checks of the bench
-------------------

The Tcl tests (tests/characterise.test) run the deck and its driver on a linear test circuit, a 100 mS transconductance into 200 ohm and 30 fF with an input of 26.6 - j23.8 ohm, on a 3 x 3 grid centred on the conjugate of its output admittance. Zopt, Po, Gp, efficiency, PAE, Icc, Vmax, Imax, Zin and Cout are held to hand calculations within 1 % (0.05 dB for Po and Gp), and Zopt within 3 %, which tells it from its conjugate and from twice its value. Two such cells in parallel give half the Zopt and 3 dB more Po. The tests hold the pick of the best point in both orders of unequal values, the refinement, the 2 % load-line limit on either side, and the failure of a missing, short or garbled run log and of a garbled cell.

For the sweep, the tests parse a log of 17 steps and fail one of 14. In a hand-written run whose Po rises to +12 dBm, Psat is read at +6 dBm (9.912 dBm by hand), and in one whose Po and PAE are greater at +10 dBm than anywhere up to +6 dBm, Psat and peak PAE stay at the earlier peak (-10 dBm, 10.512 dBm and 27.875 % by hand). Drive tables of two corners and four loads, every value its own, are written and read back to four digits, and a table with a step missing, a value that is no number, a load missing or foreign to the grid, a corner missing or no sweep fails, naming what is wrong. The interpolation between steps is held at -0.7 dBm to a hand value with rising and falling values, and just outside the sweep at either end it fails. A step driven off the sweep's power fails as well.

For the bias, the tests run the chain's dc bench on a chain of ideal sources with the linear cells and hold its four figures to hand values. They hold the stand-in's voltages for one and two cells to a hand calculation on a test cell that loads bias and cas with 10 and 20 kohm (0.901908 and 1.69792 V for one and for two cells, behind 21.2 and 1224 ohm for one cell), the secant of the third pass to a hand value, the operating-point limits of 0.5 % and 2 mV just inside and just past on either side, a stand-in whose cell cannot reach the chain's current, and the failure of a chain netlist that gives no operating point, of a chain log with a garbled or missing figure (tests/cases/characterise_chain_garbled.txt) and of a load-pull log without its operating point. The check on the chain is held at 0.2 dB and 5 % just inside and just past, with the chain above and below. The chain's output resistance deck is held to 300 and 5 ohm on a chain of ideal sources behind those resistances, a chain that prints no figure fails, and the comparison of the stand-in's feeds with the chain's is held at 2 % just inside and just past, above and below, on either line.

The deck was compared at one point with the power bench at slow_low on the netlists of the layout before the out stack was widened (the data of commit 130bca1), both on the stand-in at 0.9241 and 1.6381 V (an edit of ``benches/cascode_cell/power.sp`` that replaces the chain and its idle cells by the stand-in). At the power bench's earlier load (120 ohm with 1.279 nH) one run of ``loadpull.sp`` gives 10.37 dBm and a peak PAE of 28.5 %, and the power bench gives 10.33 dBm and 28.5 %, with a 10 pF DC block in series with its 120 ohm. The power bench on the chain gives 10.27 dBm and 28.4 % in the cells sign-off.

Band
----

The tool rates a requirement at the centre of its band, so the reference cell is also characterised at slow_low, typical and slow_high at 24, 27, 29.75, 33, 36.5 and 40 GHz (``make characterise-band``, ``benches/characterise/band.tcl``, into ``tech/sg13g2_cascode_band.tcl``). The corner slow_high is held because the driver's peak PAE binds there. The deck, the sweep to +12 dBm, the stand-in on the chain's operating point and the refinement are those of the 29.75 GHz data, and every frequency holds its own drive tables (section Drive tables) on its own grid. At each frequency f the bench runs at f0 = f, the input match's lmatch and cmatch are the deck's 217 pH and 123 fF times 29.75 GHz/f, and the lload grid is the 29.75 GHz grid times (29.75 GHz/f)^2, so that every grid point resonates the same capacitance at every frequency. The rload grid is the same at every frequency. A best point on the edge of a grid stops the run, as at 29.75 GHz, and none did.

Extracted netlists of the cells sign-off of ``taskset -c 0-7 make characterise-band JOBS=8`` on branch drive-data (from main at commit eac48f3, SIGNOFF PASS), which ran ``tclsh benches/characterise/band.tcl "NETLISTS" tech/sg13g2_cascode_band.tcl 8``: 774 load-pull runs (43 for each corner and frequency) and 57 operating points, at most eight at once, 1844 s, and 34 min 29 s for the whole target with the sign-off. At 29.75 GHz the band data repeats the technology data's cell exactly (test ``band-data-reference``).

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
     - 10.50
     - 14.86
     - 31.3
     - 72.5 + j55.1
     - 114.3 ohm, 998.8 pH
     - 34.7
     - refined
     - 630 to 1583
   * - 24
     - typical
     - 12.02
     - 15.86
     - 33.4
     - 72.2 + j53.4
     - 111.6 ohm, 1001 pH
     - 32.8
     - refined
     - 630 to 1583
   * - 24
     - slow_high
     - 11.56
     - 15.66
     - 33.0
     - 78.5 + j70.3
     - 141.4 ohm, 1048 pH
     - 34.2
     - refined
     - 630 to 1583
   * - 27
     - slow_low
     - 10.52
     - 14.75
     - 31.0
     - 66.3 + j58.0
     - 117 ohm, 789.2 pH
     - 34.6
     - grid
     - 497.8 to 1250
   * - 27
     - typical
     - 12.01
     - 15.74
     - 33.1
     - 66.7 + j55.5
     - 112.9 ohm, 798.9 pH
     - 32.7
     - refined
     - 497.8 to 1250
   * - 27
     - slow_high
     - 11.57
     - 15.55
     - 32.7
     - 71.9 + j71.9
     - 143.8 ohm, 847.2 pH
     - 34.1
     - refined
     - 497.8 to 1250
   * - 29.75
     - slow_low
     - 10.52
     - 14.59
     - 30.5
     - 62.0 + j58.0
     - 116.2 ohm, 665.2 pH
     - 34.6
     - refined
     - 410 to 1030
   * - 29.75
     - typical
     - 11.99
     - 15.64
     - 32.8
     - 62.5 + j56.7
     - 114 ohm, 672.3 pH
     - 32.6
     - refined
     - 410 to 1030
   * - 29.75
     - slow_high
     - 11.58
     - 15.39
     - 32.2
     - 67.8 + j70.8
     - 141.7 ohm, 725.8 pH
     - 34.1
     - refined
     - 410 to 1030
   * - 33
     - slow_low
     - 10.50
     - 14.43
     - 30.1
     - 57.5 + j58.5
     - 117 ohm, 554.2 pH
     - 34.6
     - refined
     - 333.2 to 837.1
   * - 33
     - typical
     - 11.96
     - 15.50
     - 32.4
     - 58.0 + j57.5
     - 115 ohm, 559 pH
     - 32.6
     - refined
     - 333.2 to 837.1
   * - 33
     - slow_high
     - 11.55
     - 15.18
     - 31.7
     - 59.2 + j70.1
     - 142.3 ohm, 579.6 pH
     - 34.1
     - refined
     - 333.2 to 837.1
   * - 36.5
     - slow_low
     - 10.48
     - 14.21
     - 29.7
     - 51.3 + j58.3
     - 117.6 ohm, 451 pH
     - 34.7
     - refined
     - 272.4 to 684.3
   * - 36.5
     - typical
     - 11.92
     - 15.34
     - 32.1
     - 52.8 + j57.7
     - 115.8 ohm, 462.4 pH
     - 32.6
     - refined
     - 272.4 to 684.3
   * - 36.5
     - slow_high
     - 11.50
     - 14.98
     - 31.3
     - 53.4 + j68.9
     - 142.3 ohm, 481.1 pH
     - 34.2
     - refined
     - 272.4 to 684.3
   * - 40
     - slow_low
     - 10.42
     - 13.87
     - 29.0
     - 43.7 + j56.6
     - 117 ohm, 359.6 pH
     - 34.8
     - grid
     - 226.8 to 569.8
   * - 40
     - typical
     - 11.87
     - 15.09
     - 31.6
     - 47.0 + j56.6
     - 115.2 ohm, 380.8 pH
     - 32.6
     - refined
     - 226.8 to 569.8
   * - 40
     - slow_high
     - 11.43
     - 14.77
     - 30.8
     - 45.0 + j67.8
     - 147.3 ohm, 388.5 pH
     - 34.3
     - refined
     - 226.8 to 569.8

Po falls by only 0.08 dB at slow_low, 0.15 dB at typical and 0.13 dB at slow_high from 24 to 40 GHz, while the small-signal gain falls by 1.0, 0.8 and 0.9 dB and peak PAE by 2.3, 1.8 and 2.2 points. Cout is the same at every frequency within 0.2 fF. At 24 GHz the output power hardly depends on lload: at typical every grid point with 117 ohm from 861 to 1352 pH lies within 0.04 dB of the best, so the optimum's lload there (1001 pH at typical, 999 pH at slow_low, 1048 pH at slow_high) rests on differences of a few hundredths of a dB, and Zopt at 24 GHz is the least certain figure of the data. On the former stand-in the same optimum at typical lay at 790 pH.

Against the band data on the former stand-in (main at commit eac48f3), Po is 0.08 to 0.21 dB lower at slow_low and typical, most at the low frequencies, the small-signal gain is up to 0.20 dB higher (0.09 dB lower at typical at 27 GHz) and peak PAE moves by -0.12 to +0.39 points, as at 29.75 GHz (section Results).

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

``make characterise`` runs the cells sign-off and then ``tclsh benches/characterise/characterise.tcl "NETLISTS" TECHFILE JOBS``, where NETLISTS are the extracted cascode cell and bias chain, with at most JOBS ngspice runs at once (default 4), one thread each. The characterisation runs the chain's operating point at the six corners, the chain's output resistance at slow_low and three stand-in operating points for each of the eight cases (six corners of one cell, two and four cells at slow_low), 31 short runs in all. It then makes 43 load-pull runs a case, 42 grid points and the refined point, 344 in all. The run of the figures above, with JOBS=4 on four cores, took 2826 s of wall time, and ``make characterise`` took 53 min 38 s with the cells sign-off. The former sweep to +6 dBm took 641 s with JOBS=8. ``make characterise-band`` makes 774 load-pull runs and 57 operating points (section Band). Neither characterisation is run in CI. The tests check that the committed technology data parses, holds every corner with one cell and slow_low with two and four, each with every figure, its quiescent current and its stand-in voltages, holds the chain's operating point at every corner and the drive tables of every corner, load and step, and was written by the committed generator.

Technology data
---------------

``tech/sg13g2_cascode.tcl`` sets ``sg13g2_cascode``, a dict with the frequency, the sweep of the best-point figures (``sweep_dbm {-20 6 2}``), the grid, the run (jobs, load-pull runs, operating-point runs and wall time), ``bias_chain``, which holds the chain's operating point per corner (ichain_ma, ic_cell_ma, cas_v, bias_v), and ``corners``, which holds a dict of figures per corner and per cell count under the keys of the Figures table. Each of those also holds ``point``, ``ic_quiescent_ma`` and ``standin`` (vbias and vcas in V). Complex figures are lists {re im} in ohm. ``drive`` holds the drive tables of one cell (section Drive tables). The file's first line names the generator and its version, its second says that the figures of ``corners`` stop at +6 dBm while ``drive`` runs to +12 dBm, and the file is rewritten only by ``make characterise``. ``tech/sg13g2_cascode_band.tcl`` sets ``sg13g2_cascode_band``, a dict with the reference frequency, the sweep of the best-point figures, the run, the chain's operating point at slow_low, typical and slow_high, and ``frequencies``, which holds for each frequency its grid, its input match, a dict of one cell's figures per corner, with the keys of ``corners``, and ``drive``, the drive tables of that frequency's grid at the three corners. It is rewritten only by ``make characterise-band``.
