Characterisation
================

The tool sizes a stage from the figures of one reference cell (Nref = 1), which scale linearly to Q cells in parallel (Modular design approach for mm-wave watt-level SiGe power amplifiers, section 6.3, equations 6.5 to 6.9). The figures come from a load-pull bench of the extracted cascode cell at 29.75 GHz, run at every corner of the cells sign-off, and from the same bench with two and four cells in parallel at slow_low. ``make characterise`` runs it after the cells sign-off and writes the results to ``tech/sg13g2_cascode.tcl``, which is committed and read by the tool.

Bench
-----

The deck is ``benches/characterise/loadpull.sp``, driven by ``benches/characterise/characterise.tcl``. The cell is the extracted RC netlist that the cells sign-off writes (``build/signoff/cells/netlists/cascode_cell.spice``). Each run takes the kit's corner sections as the sign-off does (cornerMOSlv.lib, cornerRES.lib, cornerCAP.lib and cornerHBT.lib with the corner's sections, its VCC and 27 C), with the corners read from ``signoff/cells.toml``.

The bias comes from the stand-in that the cascode benches used before the bias chain was built (``benches/characterise/standin.inc``): a copy of the cell's common-emitter device and ballast fed 9.2 mA, an ideal beta helper, and an ideal 1.7 V cascode reference through 200 ohm. A run on the bias chain (doc/bias_chain.rst) takes about 6 minutes against 26 s on the stand-in, because of the chain's MOS devices, which puts the 208 runs of the characterisation at some three hours with seven runs at once. On the chain the cell's quiescent current is 8.27 mA at slow_low and 8.94 mA at typical (cells sign-off, row ic_cell), against 8.97 and 9.01 mA on the stand-in, so the technology data hold for a cell some 8 % (slow_low) and 1 % (typical) above the chain's current. Psat of the cell's power bench at slow_low is 10.25 dBm on the chain and 10.20 dBm on the stand-in. Every cell keeps 2 pH between its ground and the bench ground, as in the cascode benches.

The source is the power bench's: 50 ohm with its ideal L section (123 fF shunt, 217 pH series), driven at 29.75 GHz with available input power from -20 to +6 dBm in 2 dB steps of 30 periods at 0.25 ps, as in the power bench's long form. Every fundamental is taken by quadrature over the last ten periods of each step, after the mean of that window is removed. The power into the cell is measured, not assumed, from the quadrature of the voltage at the cell's in port and of the current through a zero-volt source in series with it.

Q cells in parallel have every port tied, one bias and a ground return each. They see the single cell's source scaled in impedance (50/Q ohm, Q times 123 fF, 217/Q pH), so each cell sees the single cell's source and the available power is Q times that of the sweep.

Load network
------------

The collector sees ``rload`` in parallel with ``lload``, both from out to the ideal VCC source, which is ground at RF. The inductor also feeds the collector its DC current, so no bias tee is needed. An ideal choke with a DC block was not used because the collector's mean current rises under drive (from 9 to about 15 mA at slow_low) and a choke cannot follow it within a 30-period step. The DC block would then charge and the collector's mean voltage would drift during the sweep. The inductor of the load carries the change at once and holds the mean collector voltage at VCC. The network is the one the driver presents, where the shunt spiral feeds VCC and resonates the cells' output capacitance in front of a resistive combining node.

At the harmonics the collector sees rload in parallel with n times the reactance of lload, which is close to rload (about 0.9 rload at the second harmonic for the grid's middle point), shunted by the cell's own output capacitance. No harmonic is shorted or tuned, because the driver's high-pass output match passes the harmonics to its resistive load as well. The figures therefore compare with those of the power bench, not with a harmonic-tuned stage.

The output admittance Y22 is taken from an AC run before the transient, with an AC current source at out and the input terminated in the source and its match. Cout is Im(Y22)/w and includes the output RC stabiliser, whose branch is mostly resistive at 29.75 GHz.

Grid
----

The grid for one cell has five values of each element, and Q cells take rload/Q and lload/Q, so that linear scaling would put their optimum on the same grid point.

.. list-table::
   :header-rows: 1

   * - Element
     - Values (one cell)
     - Step
   * - rload
     - 75, 94, 117, 146, 183 ohm
     - about 1.25 times
   * - lload
     - 560, 650, 760, 880, 1030 pH
     - about 1.16 times

The best grid point is the one of highest Psat, and the first of equal values. It must lie inside the grid, and a best point on the grid's edge stops the run with a message, because the optimum could then lie outside. The point is refined along each axis by the vertex of the parabola through Psat (dBm) at the best point and its two neighbours, in fractions of a grid step, and one more run is made at the refined load. The refined load is kept when it gives at least the best grid point's Psat, and otherwise the grid point is kept (the ``point`` entry of the technology data says which).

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

Extracted RC netlist of the final cascode cell layout with the bias stand-in, from the run ``make characterise JOBS=3`` on the netlist of its own ``signoff run signoff/cells.toml`` (SIGNOFF PASS). Every best point was refined. Gp and PAE are low at Psat because Psat is the top step of the sweep, where Pin is about 6 dBm and the cell is deep in compression. Peak PAE and the small-signal gain are the figures that compare with the power bench.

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
     - 10.37
     - 4.38
     - 14.38
     - 21.3
     - 28.6
     - 33.6
     - 14.75
     - 67.3 + j57.6
     - 117 ohm, 728 pH (refined)
     - 22.6 - j20.1
     - 1.595
     - 17.99
     - 38.7
   * - typical
     - 11.73
     - 5.74
     - 15.39
     - 24.8
     - 31.0
     - 33.8
     - 18.36
     - 67.7 + j57.7
     - 117 ohm, 734 pH (refined)
     - 22.8 - j20.2
     - 1.866
     - 20.97
     - 36.9
   * - typical_low
     - 11.23
     - 5.24
     - 15.03
     - 23.1
     - 30.1
     - 33.0
     - 18.29
     - 64.0 + j49.4
     - 102 ohm, 708 pH (refined)
     - 23.0 - j20.2
     - 1.647
     - 20.35
     - 37.2
   * - slow_high
     - 11.20
     - 5.21
     - 15.01
     - 24.0
     - 29.6
     - 34.4
     - 14.74
     - 74.0 + j76.8
     - 154 ohm, 793 pH (refined)
     - 22.2 - j20.0
     - 2.014
     - 18.86
     - 38.0
   * - fast_low
     - 12.06
     - 6.09
     - 15.72
     - 24.2
     - 31.6
     - 32.1
     - 22.79
     - 59.3 + j42.9
     - 90 ohm, 668 pH (refined)
     - 23.3 - j20.2
     - 1.704
     - 23.27
     - 35.6
   * - fast_high
     - 13.05
     - 7.08
     - 16.39
     - 27.0
     - 33.3
     - 33.6
     - 23.12
     - 70.0 + j56.5
     - 116 ohm, 766 pH (refined)
     - 22.9 - j20.1
     - 2.160
     - 24.01
     - 35.1

The cell gives 10.37 dBm into its optimum load at slow_low, above the 9.5 dBm of the psat row. The optimum is 67.3 + j57.6 ohm, or 117 ohm in parallel with 728 pH, where the power bench's earlier load, 120 ohm with 1.279 nH (95.9 + j48.1 ohm), gave 10.20 dBm in the cells sign-off. That shunt inductor was about 0.55 nH too large to resonate the cell's 38.7 fF at slow_low, which cost about 0.15 dB of Psat. The power bench now resonates the cell's 36.85 fF at typical with 772 pH (Cascode cell, section Power bench).

Vmax is VCC less 0.44 to 0.61 V at every corner, the swing that the cascode's knee leaves. The load-line resistance rload follows the swing over the current, from 90 ohm at fast_low to 154 ohm at slow_high.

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
     - 67.3 + j57.6
     - 67.3 + j57.6
     - 0.0 %
     - 10.37
     - 10.37
     - 38.7
   * - 2
     - 34.3 + j29.6
     - 33.6 + j28.8
     - 2.3 %
     - 13.35
     - 13.38
     - 77.0
   * - 4
     - 17.7 + j15.3
     - 16.8 + j14.4
     - 5.8 %
     - 16.27
     - 16.39
     - 153.4

The optimum of Q cells lies within 6 % of Zopt,cell/Q, inside the tool's 30 % tolerance and far from the factor of 4 and 16 of an inverted scaling. Po falls short of linear scaling by 0.03 dB at two cells and 0.12 dB at four. Zin scales as 1/Q and Cout as Q within 2 %.

Checks of the bench
-------------------

The Tcl tests (tests/characterise.test) run the deck and its driver on a linear test circuit, a 100 mS transconductance into 200 ohm and 30 fF with an input of 26.6 - j23.8 ohm, on a 3 x 3 grid centred on the conjugate of its output admittance. Zopt, Po, Gp, efficiency, PAE, Icc, Vmax, Imax, Zin and Cout are held to hand calculations within 1 % (0.05 dB for Po and Gp), and Zopt within 3 %, which tells it from its conjugate and from twice its value. Two such cells in parallel give half the Zopt and 3 dB more Po. The tests hold the pick of the best point in both orders of unequal values, the refinement, the 2 % load-line limit on either side, and the failure of a missing, short or garbled run log and of a garbled cell.

The deck was compared at one point with the power bench on the extracted cell at slow_low. At the power bench's earlier load (120 ohm with 1.279 nH) one run of ``loadpull.sp`` on the netlist of the same sign-off run gives 10.22 dBm, against the 10.20 dBm of the power bench of that time, which also has a 10 pF DC block in series with its 120 ohm.

Run
---

``make characterise`` runs the cells sign-off and then ``tclsh benches/characterise/characterise.tcl NETLIST TECHFILE JOBS``, with at most JOBS ngspice runs at once (default 4), one thread each. The characterisation makes 26 runs a case, 25 grid points and the refined point, over eight cases (six corners of one cell, two and four cells at slow_low). The run of the figures above, with JOBS=3, made 208 runs in 1828 s of wall time. The full characterisation is not run in CI. The tests check that the committed technology data parses, holds every corner with one cell and slow_low with two and four, each with every figure, and was written by the committed generator.

Technology data
---------------

``tech/sg13g2_cascode.tcl`` sets ``sg13g2_cascode``, a dict with the frequency, the sweep, the grid, the run (jobs, runs and wall time) and ``corners``, which holds a dict of figures per corner and per cell count under the keys of the Figures table. Complex figures are lists {re im} in ohm. The file's first line names the generator and its version, and the file is rewritten only by ``make characterise``.
