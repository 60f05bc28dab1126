Cascode cell
============

``cascode_cell`` is the unit of the VSAT driver: a common-emitter npn13G2 under a common-base npn13G2, each with eight emitters, at about 9 mA. Four cells are combined at the driver's output, where about 30 ohm at the combining node gives each cell its 120 ohm load. The cascode base sits on the bias chain's cascode-base reference of about 1.63 V, which does not track VCC, so the common-emitter Vce stays near 0.76 V at every VCC and the supply range goes to the collector swing.

The ground port is named vss, not gnd, because ngspice takes any node named gnd for node 0, even a subcircuit port, and a bench could then put no inductance in the cell's ground return.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - input
     - RF input, AC coupled in the cell (C1)
   * - out
     - output
     - collector of the common-base device; VCC is fed through the driver's output shunt spiral
   * - bias
     - input
     - base bias line from the beta helper of the bias chain, through the ballast R1
   * - cas
     - input
     - cascode-base reference from the bias chain, about 1.63 V, bypassed in the cell by C3
   * - vss
     - ground
     - closed Metal1 ring over ptap, emitter return and substrate

Devices
-------

The sizes live in ``cells/cascode_cell.params``. The layout script reads them, and ``cells/cascode_cell_sch.tcl`` writes the schematic from them (``make schematic``); a test holds the committed schematic to its generator.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Role
   * - Q1
     - npn13G2
     - Nx = 8
     - common emitter
   * - Q2
     - npn13G2
     - Nx = 8
     - common base
   * - C1
     - cap_cmim
     - 36 x 36 um, about 2 pF
     - input DC block, so each cell keeps its own base ballast
   * - R1
     - rppd
     - 0.5 x 1.8 um, about 1.07 kohm
     - base ballast
   * - R2, C2
     - rppd, cap_cmim
     - 6 x 0.5 um (about 33 ohm), 26 x 26 um
     - shunt RC stabiliser at the base, which takes gain away below and around the band
   * - C3
     - cap_cmim
     - 7.5 x 7.5 um, about 0.086 pF
     - cascode-base bypass, small on purpose (see below)
   * - R3
     - rsil
     - 10 x 0.5 um, about 1.3 ohm
     - series cascode-base resistor
   * - R4, C4
     - rppd, cap_cmim
     - 1 x 2 um (about 590 ohm), 14 x 14 um
     - output RC stabiliser, which holds mu above 1 up to 100 GHz

Benches
-------

The benches are plain ngspice decks under ``benches/cascode_cell``. The cell takes its bias and cas lines from the bias chain (``bias_chain``, described in Bias chain), fed 100 uA at IREF, and three more cells load the lines as in the driver. The chain and the three other cells have supplies of their own, so the figures stay those of the cell. Every bench holds 2 pH between the cell's ground and the bench ground, for the ring's joint to the driver's ground plane.

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Figures
   * - dc
     - operating point, out tied to VCC
     - ic_ma, vce_ce_v, vce_cb_v, vcb_cb_v
   * - sp
     - 50 ohm ports, 1 to 100 GHz in 0.25 GHz steps; mu from the S-matrix
     - mu_min, s21_db, s11_db, s22_db at 29.75 GHz
   * - power
     - transient at 29.75 GHz, available input power from -20 to +6 dBm in 2 dB steps of 25 periods at 0.5 ps; the fundamental by quadrature over the last ten periods of each step. The source is matched to the cell's input (ideal L section), and an ideal shunt inductor resonates the cell's measured output capacitance at typical, so the collector sees 120 ohm there (see Power bench). An AC run at the operating point follows the sweep.
     - psat_dbm, pae_peak_pct, gain_db, vce_ce_peak_v, vcb_cb_peak_v; idc_out_ma, idc_vss_ma, idc_bias_ma, the average currents of the top step into out, out of vss and into bias; cout_ff, Im(Y22)/w of the cell in the bench; load_re_ohm and load_im_ohm, the bench's load in parallel with that capacitance
   * - loop
     - the sp bench on the extracted netlist with 15 pH put back in series with the bypass C3
     - mu_min
   * - mismatch
     - the dc, sp and power decks on the extracted netlist at typical_low with the kit's mismatch sections (hbt, res and cap), one seed a sample (``make mismatch``)
     - mean, sigma, least and greatest of ic_ma, s21_db, s11_db, mu_min, psat_dbm and pae_peak_pct

Power bench
-----------

The collector's load is rload (120 ohm) behind a 10 pF DC block, in parallel with lshunt from the supply, which also feeds the collector its DC current. lshunt resonates the cell's output capacitance at typical as the load-pull measures it, 32.64 fF (Characterisation, section Results), together with the 0.20 fF that the block adds in series with rload:

   lshunt = 1/(w^2 x 32.84 fF) = 871 pH at 29.75 GHz

so the collector sees a real 120 ohm at typical. The earlier 1.279 nH resonated no measured Cout and left the collector 95.9 + j48.1 ohm (hand calculation, 120 ohm in parallel with j239 ohm).

An AC run after the sweep reads the cell's output admittance in the bench at the operating point, from a 1 A current into out less the currents into lshunt and the block. It prints cout_ff, Im(Y22)/w, and the load that the collector sees with that capacitance, the bench's load in parallel with it. The bench's tests run it on a linear test circuit with 32.64 fF and 600 ohm at out, which must read 32.64 fF and a load within the tests' 1 % of 120 ohm (120.00 + j0.05 ohm by hand calculation). With 0.5 fF more or less at out the load lies 1.08 % or 1.17 % from 120 ohm by the same calculation, and both cases fail. A further test holds lshunt by hand calculation to the Cout at typical in the technology data, within the same 1 %, and an lshunt 1.5 % longer fails it (1.04 %). The loads of the table below agree with the same hand calculation, the bench's load in parallel with the cout_ff it prints, to 0.01 ohm at every corner. As a second simulation on the layout before the strip rows (Current density), with lshunt at 846 pH for the 33.62 fF of that layout's data, the bench with the load-pull's bias stand-in at its typical voltages (0.8998 and 1.6365 V) in place of the chain and without the companion cells reads 33.625 fF at typical against the 33.62 fF of the technology data, and a load of 120.00 + j0.02 ohm (``taskset -c 7 signoff sim signoff/cells.toml power --corner typical -D power_deck=build/power_standin/power.sp`` on a copy of the deck with one step, on the netlists of the sign-off run below). That run was not repeated on the current layout. The former 772 pH resonated 36.85 fF, the figure of the former stand-in on the layout before the out stack was widened.

In the bench itself the bias chain and the three companion cells, whose inputs are terminated, load the cas line and with it the base of the common-base device. At typical the cell reads 33.01 fF there, 0.37 fF above the load-pull's figure, so its collector sees 120.00 - j0.94 ohm at the operating point. The bench keeps the load-pull's figure, which is also the one the tool reads for the driver's shunt spiral. In the driver the four cells are driven together on one cas line, and which figure holds there has not been measured.

.. list-table::
   :header-rows: 1

   * - Corner
     - cout_ff (fF)
     - Load (ohm)
     - Top step into out (mA)
     - Top step out of vss (mA)
     - Top step into bias (mA)
   * - typical
     - 33.01
     - 120.00 - j0.94
     - 19.11
     - 19.26
     - 0.066
   * - typical_low
     - 33.24
     - 119.98 - j1.56
     - 18.54
     - 18.70
     - 0.064
   * - slow_low
     - 34.99
     - 119.68 - j6.25
     - 15.15
     - 15.39
     - 0.090
   * - slow_high
     - 34.51
     - 119.80 - j4.97
     - 16.25
     - 16.45
     - 0.091
   * - fast_low
     - 31.52
     - 119.92 + j3.06
     - 22.57
     - 22.66
     - 0.045
   * - fast_high
     - 31.16
     - 119.87 + j4.04
     - 24.12
     - 24.17
     - 0.045

The figures come from the run ``taskset -c 2-7 signoff run signoff/cells.toml`` on the current layout, with the rows of Via1 on the collector strips and the 7.5 um bypass (Current density), and lshunt at 871 pH (SIGNOFF PASS). On the layout before the strip rows, with lshunt at 846 pH, the cell read 33.78 fF at typical and the top step drew 24.59 mA into out and 24.64 mA out of vss at fast_high.

The sign-off runs the bench in a short form, and ``make power-long`` runs the long form at slow_low. The long form is a copy of the deck with the long form's step and period count, written to ``build/power_long/power.sp`` and run with ``signoff sim signoff/cells.toml power --corner slow_low -D power_deck=build/power_long/power.sp``, where power_deck is the entry of ``[vars]`` that names the bench's deck. It is not part of ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Form
     - Time step
     - Periods a step
     - Run by
   * - short
     - 0.5 ps
     - 25
     - ``signoff run signoff/cells.toml``, bench power at every corner
   * - long
     - 0.25 ps
     - 30
     - ``make power-long``, slow_low

In both forms the quadrature takes the last ten periods of each step, so 15 periods of a short step and 20 of a long one pass before it. The window holds 672 samples at 0.5 ps and 1344 at 0.25 ps, 0.27 and 0.54 samples short of ten periods.

The period count was chosen at slow_low, where the psat row binds, to hold Psat within 0.1 dB and peak PAE within 0.5 points of the long form with some margin. The figures are those of the bias chain with CM (Bias chain, section Stability). The CPU time is that of ngspice alone on the sign-off's slow_low deck, the four runs one after the other on one core (``taskset -c 5``), before CM. The same runs vary by up to 40 % from one time to another on this machine. On the earlier layout the four took 140, 92, 69 and 49 s, and the short form 66 s in another run.

.. list-table::
   :header-rows: 1

   * - Time step, periods
     - Psat (dBm)
     - Peak PAE (%)
     - Gain (dB)
     - CE Vce peak (V)
     - CB Vcb peak (V)
     - Top step into out (mA)
     - CPU time (s)
   * - 0.25 ps, 30 (long)
     - 10.537
     - 30.43
     - 14.70
     - 1.053
     - 2.418
     - 15.02
     - 152
   * - 0.5 ps, 25 (short)
     - 10.579
     - 30.38
     - 14.69
     - 1.055
     - 2.421
     - 15.31
     - 77
   * - 0.5 ps, 20
     - 10.624
     - 30.36
     - 14.69
     - 1.056
     - 2.437
     - 15.68
     - 50
   * - 0.5 ps, 15
     - 10.675
     - 30.33
     - 14.69
     - 1.057
     - 2.456
     - 16.16
     - 41

The short form reads Psat 0.042 dB above the long form and peak PAE 0.05 points below it. Twenty periods come close to the limit, 0.087 dB above the long form, and fifteen pass it at 0.138 dB, so the short form keeps 25. Shorter steps read Psat high with a higher supply current in the compressed steps. The top step draws 33.0 mW in the long form, 33.7 mW with 25 periods and 35.5 mW with 15. The long form's figures are from ``signoff sim signoff/cells.toml power -D power_deck=build/power_long/power.sp`` at every corner (the deck that ``make power-long`` writes), those of 25 periods from the slow_low run of ``taskset -c 2-5 signoff run signoff/cells.toml``, and those of 20 and 15 periods from the same deck with the period count changed (``signoff sim`` at slow_low), all on the layout before the strip rows with lshunt at 772 pH. The period counts were not compared again at 846 or 871 pH; the short and long forms themselves were (below). Before CM the short form read 0.050 dB above the long form and twenty periods 0.098 dB.

Before CM the bias and cas lines of the bench oscillated at about 1.1 to 1.7 GHz, at every corner with -20 dBm of drive and at typical also without drive, and the figures of fast_high depended on where the oscillation fell in each step (12.60 dBm and 29.0 % in the long form against 12.02 dBm and 32.7 % in the short form). With CM the lines are quiet. On the current layout with lshunt at 871 pH the two forms agree at every corner within 0.07 dB in Psat and 0.21 points in peak PAE (table below), and at slow_low, where the psat row binds, within 0.035 dB and 0.04 points. On the layout before the strip rows, at 846 pH, they agreed within 0.07 dB and 0.17 points, and at 772 pH within 0.09 dB and 0.13 points. The short form's figures are those of ``taskset -c 2-7 signoff run signoff/cells.toml`` and the long form's those of ``taskset -c 2-7 signoff sim signoff/cells.toml power -D power_deck=build/power_long/power.sp`` at every corner (203 s with six at once). In the long form the top step draws 24.14 mA into out and 24.20 mA out of vss at fast_high and 23.58 and 23.66 mA at fast_low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Psat, short (dBm)
     - Psat, long (dBm)
     - Peak PAE, short (%)
     - Peak PAE, long (%)
   * - typical
     - 11.91
     - 11.91
     - 32.87
     - 32.88
   * - typical_low
     - 11.25
     - 11.26
     - 32.53
     - 32.48
   * - slow_low
     - 10.50
     - 10.47
     - 30.30
     - 30.34
   * - slow_high
     - 11.59
     - 11.53
     - 30.04
     - 30.04
   * - fast_low
     - 11.89
     - 11.91
     - 34.25
     - 34.05
   * - fast_high
     - 13.23
     - 13.23
     - 35.42
     - 35.37

Stability
---------

The extracted netlist holds no inductance, but the loop from the cascode base through R3 and C3 to the ring and back through Q1's emitter has some 10 to 15 pH by a hand estimate (the drawn loop encloses about 20 x 7 um). That inductance resonates with C3, and above the resonance the cascode base looks inductive and the common-base device shows negative resistance. With a 0.6 pF bypass an earlier sizing fell to mu = 0.79 near 100 GHz at fast_low with 15 pH, although its schematic gave 1.03 (second review, case 3, in the design review). The bypass is 7.5 x 7.5 um, about 86 fF (the kit's 1.5 fF/um2 and 0.04 fF/um of edge), which puts the resonance near 140 GHz by hand calculation, above the band of the stability rows. It was 9 um (0.12 pF, near 117 GHz) until the out path took Metal2 over the Q2 collector strip (Current density), whose 1.6 fF more from out to mid cost mu with the loop about 0.014 at fast_low. The cost is a cascode base that swings a little with the output, which lifts the common-emitter Vce peak to 1.25 V at fast_low (1.17 V with the 9 um bypass). A larger rsil lowers mu here rather than raising it, so R3 is kept at about 1.3 ohm. The inductance of Q1's emitter strap raises mu and is left out of the loop bench, which makes the bench the harder case.

Above the band of the stability rows the cell is not unconditionally stable. The loop bench's deck swept to 200 GHz (a probe on the netlists of the sign-off run, not a row) gives mu = 0.908 at 149 GHz at fast_low and 0.949 at 140 GHz at typical with the 15 pH loop, and 0.986 near 200 GHz at fast_low without it. The layout before the strip rows gave 0.927 at 186 GHz at fast_low with the loop. The rows of the specification end at 100 GHz, so nothing fails, but the driver's terminations above 100 GHz decide whether the cell can oscillate there.

Wiring capacitance matters as much. The first layout put 5.4 fF between out and mid, across the common-base device, and the extracted cell with 15 pH in the loop gave mu = 0.935 at fast_low (``signoff run signoff/cells.toml`` on that layout, with a 0.15 pF bypass and a 50 ohm input stabiliser). The output was then routed on the far side of Q2 with a grounded Metal2 shield over its collector strip, which left about 1 fF in the extraction of that run, most of it inside the npn13G2 cell, and 0.98 fF once the wiring was sized for current. The shield has given way to a row of Via1 on the collector strip under out Metal2 (Current density), with 2.58 fF, and the smaller bypass keeps mu.

Current density
---------------

Under drive the average current of the cell rises well above its 9 mA quiescent current, so every wire and via on the DC paths is sized for the average current at the top of the power sweep (+6 dBm). The ratings are those of the SG13G2 Process Specification, section 2.15 (Maximum Current Densities), for 11 years at 105 C: Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um, 0.4 mA per Via1 to Via4, 1.4 mA per TopVia1 and 10 mA per TopVia2. The contacts, vias and straps inside the npn13G2 and rppd cells are the PCell's own and are not resized.

The currents below are the power bench's figures on the extracted netlist with the bias stand-in, from the run ``make test`` (``signoff run signoff/cells.toml``) before the bias chain was built. The mid link carries the vss return less the bias current. On the chain the top step at fast_high draws less into out and vss but more into bias: 21.79 mA into out, 21.82 mA out of vss and 0.094 mA into bias on the layout below (``signoff sim signoff/cells.toml power --corner fast_high``), against 21.70, 21.74 and 0.094 mA on the layout before the out stack was widened. With the resonated load of the power bench (Power bench) the top step draws 20.42 mA into out and 20.36 mA out of vss at fast_high and 22.81 and 22.87 mA at fast_low in the short form (run ``taskset -c 5 make signoff-cells``), and 21.02 and 21.10 mA at fast_high and 23.01 and 23.07 mA at fast_low in the long form. These runs held the oscillation of the bias lines (Power bench). With CM in the chain the top step draws 24.60 mA into out and 24.65 mA out of vss at fast_high and 22.92 and 23.03 mA at fast_low in the short form (``taskset -c 2-5 signoff run signoff/cells.toml``), and 24.36, 24.43, 23.67 and 23.77 mA in the long form. With lshunt at 846 pH the short form drew 24.59 mA into out and 24.64 mA out of vss at fast_high and 22.89 and 22.99 mA at fast_low (``taskset -c 4-7 signoff run signoff/cells.toml``). On the current layout with the strip rows and lshunt at 871 pH it draws 24.12, 24.17, 22.57 and 22.66 mA (``taskset -c 2-7 signoff run signoff/cells.toml``, figures of every corner in Power bench). ``make vias`` checks out and vss at 24.7 mA, the fast_high figures of the layout before the strip rows rounded up, which stay above the current ones, which lie within the 28 mA for which both paths are sized.

.. list-table::
   :header-rows: 1

   * - Corner
     - out (mA)
     - vss return (mA)
     - bias (mA)
   * - typical
     - 19.01
     - 19.14
     - 0.068
   * - typical_low
     - 18.75
     - 18.89
     - 0.066
   * - slow_low
     - 15.22
     - 15.45
     - 0.099
   * - slow_high
     - 15.63
     - 15.81
     - 0.099
   * - fast_low
     - 22.91
     - 22.98
     - 0.043
   * - fast_high
     - 23.62
     - 23.64
     - 0.048

The out and vss paths are sized to hold 28 mA, about 18 % above the fast_high figures, so that a moderate rise of the top-step current needs no new layout. The bias line is sized for 0.1 mA. The check below holds out and vss to the fast_high figures on the chain with CM and bias to that of the chain, each rounded up (``out_current_ma``, ``vss_current_ma`` and ``bias_current_ma`` in the Makefile).

.. list-table::
   :header-rows: 1

   * - Path
     - Level
     - Cuts or width
     - Rating (mA)
     - Current (mA)
   * - out
     - Metal1, across the Q2 collector strip's top edge, and the row of Via1 wholly on the strip
     - 14.8 um and 36
     - 29.2
     - 23.6
   * - out
     - Via1, the row on the strip and the row along the top of the Metal1 sheet
     - 36 and 36
     - 28.8
     - 23.6
   * - out
     - Via2, Via3, Via4
     - 72 each
     - 28.8
     - 23.6
   * - out
     - TopVia1
     - 22
     - 30.8
     - 23.6
   * - out
     - TopVia2
     - 4
     - 40.0
     - 23.6
   * - out
     - TopMetal2 line
     - 2.0 um
     - 32.0
     - 23.6
   * - mid
     - Metal1, across the Q1 collector strip's top edge, and the row of Via1 wholly on the strip
     - 14.8 um and 36
     - 29.2
     - 23.6
   * - mid
     - Via1, the row on the strip and the row along the top of the Metal1 sheet
     - 36 and 36
     - 28.8
     - 23.6
   * - mid
     - Metal2 plate
     - 14.8 um
     - 29.6
     - 23.6
   * - vss return
     - Metal2 round the Q1 emitter strap and Via2 on the strap, into the plane of Metal2 to Metal5
     - 16.55 um and 90 cuts
     - 69.1
     - 23.6
   * - vss return
     - Via1 from the ground bus into the ring
     - 1020
     - 408.0
     - 23.6
   * - bias
     - Metal1 at R1
     - 0.46 um
     - 0.46
     - 0.094
   * - bias
     - Via1 at R1
     - 2
     - 0.8
     - 0.094
   * - bias
     - Metal2 line
     - 0.46 um
     - 0.92
     - 0.094
   * - b
     - Metal1, R1 to the Q1 base
     - 0.46 um
     - 0.46
     - 0.094

The out, vss and bias rows are the check's figures, and the b row is a drawn width. The check follows a net from its label to one kind of terminal and fails on a label that lies on a terminal, as mid's does, so the mid rows are counted from the drawing: the same rows of Via1 and the same 14.8 um strip as on the out path. Metal2 to Metal5 and TopMetal1 of the out path carry the current up through stacked cuts, so no cross-section of any one of them carries all of it.

The out stack stands over the middle of the Q2 collector and carries the current upward, not along its levels. The Metal1 sheet spans the whole 14.8 um of the collector, from the strip up to the rail, and Metal2 to Metal5 stand on it in a stack of 9.1 x 1.75 um, lifted 1.1 um above the strip. The TopMetal pad is 10.2 x 2.1 um.

The collector contacts lie in the lower half of the 0.44 um strip, so a Metal1 sheet alone carries the whole current across the strip's 14.8 um top edge, rated 14.8 mA. The strip therefore takes a row of 36 Via1 of its own, 0.06 um below its top edge at the single-row space of 0.22 um, under a Metal2 plate that runs from the row up to the rail. The row feeds the contacts from above, so the current splits between two paths that meet on the strip: Metal2 and the strip row (36 cuts, 14.4 mA), and a row of 36 Via1 along the top of the sheet, at the rail, with Metal1 down to the strip's edge (14.8 mA). Together they hold 29.2 mA, and the check finds 28.8 mA in the two rows of Via1 and in Via2 to Via4 (Width check).

The check takes the most favourable division of the current; the ohmic one is a hand figure, with Magic's sheet and cut resistances of the kit (Via1 9 ohm a cut, Metal1 0.110 and Metal2 0.088 ohm a square). The strip row path is 9/36 = 0.250 ohm of cuts plus about 1.5 um of Metal2 from the rail's lowest cuts down to the row, 0.009 ohm. The sheet path is 0.250 ohm of cuts plus 2.8 um of Metal1 from the sheet's row down to the strip, 0.021 ohm. At 24.7 mA the strip row takes 24.7 x 0.271 / 0.530 = 12.6 mA (88 % of 14.4 mA) and Metal1 across the edge 12.1 mA (82 % of 14.8 mA). The sheet holds only the one row of Via1 on purpose: with Via1 over the whole sheet, as on the earlier layout, its path falls to about 0.07 ohm and Metal1 would take some 79 % of the current, 19.4 mA, over its rating although the check passes. The mid link has the same two rows at the Q1 collector, under the mid plate of Metal2, and the same division.

Without the shield the out Metal2 over the strip stands 0.44 um from the Q2 emitter strap (mid), and Magic's coupling from out to mid rises from 0.98 to 2.58 fF, while out to vss falls from 11.8 to 10.7 fF (the coupling capacitors between the nets summed in the netlist of ``signoff run signoff/cells.toml --only drc,lvs,pex`` on each layout). The Metal3 lid over mid stays, tied to the plane. With the 9 um bypass that coupling cut mu with the 15 pH loop at fast_low from 1.018 to 1.0038 (``signoff sim signoff/cells.toml loop --corner fast_low``), and the loop is what the bypass sets (Stability): a 7.5 um bypass brings it back to 1.022. An earlier trial with the row under Metal2 islands gave 2.47 fF and mu = 1.0002 on the 9 um bypass and was not kept.

Width check
~~~~~~~~~~~

The DC paths are held to their currents by the project's own check (``make vias``, ``layout/via_check.py`` under KLayout). It follows the net from its label through metal and cuts in the built layout, to the terminals of the named device (npn13G2 by default) on that net, and finds the least current that can cross any cut through the path, taking every metal level and every cut level at once. The result is the path's capacity, and the wires and cuts that make up that least cut are the weakest place. It fails when the capacity is below the given current.

Each metal level of the net is divided into a grid through every edge of its shapes, its terminals, the label's end and its via arrays, so that every straight cross-section of the drawing is a grid line. Neighbouring cells are joined with the rating of their shared edge, and each cut joins the cells it stands on with the cut's rating. The capacity is the maximum flow of this network, exact in uA. The check also prints, for each level alone, the least cross-section that all the current must cross, or ``bypassed`` where the current can pass the level without crossing it (through stacked cuts, or round it on other levels).

The following rules are applied:

- The device's own metal on the net is the terminal. A cut that stands wholly on a terminal is fed from it directly, and a cut that stands partly off it is fed through the metal beside it.
- The path ends on the chord of the labelled wire through the label, across the wire's narrower extent there. With ``end=shape`` it ends on the whole labelled shape. The vss path ends on the whole ring, which joins the driver's ground.
- An array of cuts is one block of the grid, so a cross-section is never measured between the cuts of one array.
- Widths are measured along the layout axes. A cross-section that runs in steps is measured by its Manhattan length, and a shape that is not rectilinear fails the check.
- The check takes the most favourable division of the current between parallel wires and cuts, not the ohmic one. Where a wide wire shares the current with cuts on a terminal, the ohmic share must be checked by hand.
- A missing or unreadable layout, a missing label, a net that reaches no terminal of the device, a path with no cut or wire between label and terminal, and a setting that cannot be read each fail.

On the built cell it reports the following (``make vias`` at the currents of the Makefile):

.. list-table::
   :header-rows: 1

   * - Path
     - Current (mA)
     - Weakest place
     - Capacity (mA)
     - Result
   * - out
     - 24.7
     - Via1, the 36 cuts on the Q2 collector strip and the 36 along the top of the Metal1 sheet
     - 28.80
     - PASS
   * - vss (``end=shape``)
     - 24.7
     - Metal2 round the Q1 emitter strap, 16.55 um, and 90 Via2 on the strap
     - 69.11
     - PASS
   * - bias (``device=rppd``)
     - 0.1
     - Metal1 at R1's contact, 0.46 um
     - 0.46
     - PASS

On the vss path either part of the weakest place holds the current alone (33.1 mA in Metal2 and 36.0 mA in Via2), so the division between them does not matter. On the out path Via2 to Via4 hold the same 28.8 mA (72 cuts each), and Metal1 is reported ``bypassed``, because the strip row reaches the terminal from Metal2. A copy of the cell without the strip row (the test ``vias-cell-strip-edge``) fails at Metal1, 14.80 um across the strip's top edge, as the layout before the row did. On the earlier layout with Via1 over a narrower array the same check found Metal1 at 10.29 mA round the array.

Current spread
--------------

The quiescent current of a cell is set by the bias line, which carries the reference's Vbe plus its ballast drop. Q1 and the reference are separate npn13G2 instances, and the kit's mismatch model gives each instance its own area factor with a sigma of 10 %, whatever its emitter count. The collector current of Q1 follows the area ratio of the two devices, damped only by the ballast. To first order

   dIc/Ic = (dA/A) / (1 + Ib R1 / (n VT))

and the ballast drops only 16.4 mV at typical_low (dc bench operating point, bias minus b), against a thermal voltage of 26 mV. The area ratio of two instances spreads by 14 %, so most of it reaches the collector.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - Ic (mA)
     - 8.93
     - 1.31 (14.7 %)
     - 7.04
     - 11.94
   * - S21 at 29.75 GHz (dB)
     - 11.45
     - 0.76
     - 10.24
     - 12.87
   * - S11 at 29.75 GHz (dB)
     - -7.45
     - 0.46
     - -8.18
     - -6.57
   * - mu, 1 to 100 GHz
     - 1.075
     - 0.003
     - 1.068
     - 1.080
   * - Psat (dBm, 20 samples)
     - 10.98
     - 0.30
     - 10.38
     - 11.40
   * - Peak PAE (%, 20 samples)
     - 29.4
     - 0.7
     - 27.9
     - 30.4

The figures come from ``make mismatch`` (seeds 7301 to 7340, 40 samples of the dc and sp benches and 20 of the power bench) on the extracted netlist of the final layout from ``make test``. The Psat and peak PAE figures of this section were made with the power bench's earlier load of 1.279 nH and its long form. The wiring sized for current left Ic unchanged and moved the RF figures by less than 0.06 dB and 0.005 in mu from the run on the quiescent sizing. Sigma is the sample sigma, with n - 1; the population form gives 1.29 mA for Ic. The stretch row ic_spread of ``signoff/cells.toml`` runs the dc bench on seeds 1 to 40 and reads 0.109, and ``make mismatch`` on the same seeds gives the same 0.109 (9.09 mA, sigma 0.99 mA). Both sets are samples of the same spread, and the row's limit of 0.05 is missed by both. The row adds about 2 s to the cells sign-off on 8 cores and about 6 s on 2 cores (``signoff run signoff/cells.toml --only spec`` with and without the row, the 2-core runs under taskset). Run with the HBT mismatch section alone, seeds 7301 to 7340 give 10.7 %, and one 0.5 x 1.8 um rppd spreads by only 1.8 % over 40 samples of the kit's res_typ_mismatch section, so the HBT area factor sets most of the spread.

Three measures narrow it. Each costs something at high drive, where the average collector current rises from 9 mA to about 23 mA, the base current rises with it, and every ohm of ballast lowers the bias.

.. list-table::
   :header-rows: 1

   * - Measure
     - Effect on the spread
     - Cost at high drive
   * - larger ballast drop against VT (R1 and the reference ballast both 7.2 um long, about 4.3 kohm and a 65 mV drop)
     - 10.7 % instead of 14.7 % (``make mismatch`` on a copy of the extracted netlist with both ballasts lengthened, seeds 7301 to 7340)
     - the bias sags as the base current rises, so Psat at slow_low falls from 10.26 to 10.09 dBm and the DC power at +6 dBm from 33.6 to 31.1 mW (power bench on the same copy, slow_low)
   * - reference built from M separate unit instances
     - the reference's share of the area spread falls by the square root of M, so with M = 8 the ratio spread falls from 14.1 % to 10.6 % (hand calculation). Q1 keeps its own 10 %, which averages over the four cells in the driver's Iq but not in each cell's gain.
     - none in the RF path, because the reference carries no drive; the reference current counts in Iq and PAE
   * - ballast of the reference scaled by the emitter ratio
     - none on the area spread; it keeps the mean on its design value over corners, because the ballast drop then moves the reference and the cell alike
     - the match holds at quiescence only, since the cells' base current rises under drive and the reference's does not; the beta helper must source the base current of four driven cells

The bias chain takes the second and third measures, with a reference of two unit instances, the most that its current budget allows, and a ballast of four times R1 (Bias chain, section Current spread). The figures above are those of the stand-in that biased the cell before the chain was built, a single Nx = 8 reference with the 1.07 kohm ballast and an ideal beta helper. On the chain, ``make mismatch`` (seeds 7301 to 7340) gives Ic = 8.53 mA with a sigma of 0.99 mA (11.6 %), S21 from 10.50 to 12.93 dB, mu from 1.052 to 1.063, Psat from 10.40 to 11.41 dBm and peak PAE from 29.2 to 31.5 % (20 samples), and the stretch row ic_spread reads 0.113 on seeds 1 to 40 (run ``make test``) against 0.109 on the stand-in. The chain's mirrors add their own mismatch to the halved share of the reference, and Q1 keeps its own 10 %.

Results
-------

Extracted RC netlists of the final layout, with the rows of Via1 on the collector strips and the 7.5 um bypass (Current density), and of the bias chain with CM (Bias chain, section Stability), from the run ``taskset -c 2-7 signoff run signoff/cells.toml`` (SIGNOFF PASS) with the power bench's short form and lshunt at 871 pH. On the layout before the strip rows, with the 9 um bypass and lshunt at 846 pH (``taskset -c 4-7 signoff run signoff/cells.toml``), mu read 1.043 to 1.075, mu with the loop 1.018 to 1.028, Psat 10.53 dBm and peak PAE 30.1 % at slow_low and the CE Vce peak at most 1.17 V. With lshunt at 772 pH, in the run ``taskset -c 2-5 signoff run signoff/cells.toml``, Psat read 12.0, 11.3, 10.6, 11.7, 11.9 and 13.3 dBm, peak PAE 32.8, 32.5, 30.4, 30.2, 34.1 and 35.3 % and the CB Vcb peak 3.01, 2.70, 2.42, 2.96, 3.03 and 3.69 V in the order of the table. Before CM, in the run ``taskset -c 5 make signoff-cells``, the bias and cas lines oscillated in the power bench, and Psat read 11.8, 11.3, 10.6, 11.1, 11.9 and 12.0 dBm and peak PAE 32.5, 32.6, 30.4, 26.9, 34.1 and 32.7 %. Gain is the power bench's transducer gain at -20 dBm with the matched source; S21 is into 50 ohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ic (mA)
     - CE Vce (V)
     - mu
     - mu, 15 pH loop
     - S21 (dB)
     - Gain (dB)
     - Psat (dBm)
     - Peak PAE (%)
     - CE Vce peak (V)
     - CB Vcb peak (V)
   * - typical
     - 8.94
     - 0.76
     - 1.045
     - 1.030
     - 11.9
     - 15.9
     - 11.9
     - 32.9
     - 1.15
     - 2.93
   * - typical_low
     - 8.55
     - 0.76
     - 1.045
     - 1.030
     - 11.8
     - 15.7
     - 11.2
     - 32.5
     - 1.16
     - 2.63
   * - slow_low
     - 8.27
     - 0.75
     - 1.065
     - 1.046
     - 10.7
     - 14.7
     - 10.5
     - 30.3
     - 1.10
     - 2.35
   * - slow_high
     - 8.94
     - 0.76
     - 1.065
     - 1.045
     - 10.9
     - 14.9
     - 11.6
     - 30.0
     - 1.10
     - 2.89
   * - fast_low
     - 8.79
     - 0.76
     - 1.034
     - 1.022
     - 13.0
     - 16.8
     - 11.9
     - 34.3
     - 1.25
     - 2.95
   * - fast_high
     - 9.25
     - 0.78
     - 1.037
     - 1.025
     - 13.1
     - 16.9
     - 13.2
     - 35.4
     - 1.23
     - 3.58

On the stand-in (an ideal 1.7 V cas source through 200 ohm and an ideal beta helper) the same cell gave mu from 1.059 to 1.090, mu with the loop from 1.0195 to 1.026 and Psat of 10.2 dBm at slow_low. The chain's lower cas lowers the common-emitter Vce and its peak (1.41 V at fast_low on the stand-in), and mu with the loop comes out a little higher on the chain.

The limits are those of ``signoff/cells.toml``: mu above 1 with and without the loop, CE Vce peak under 1.6 V, CB Vcb peak at most 5.1 V, Psat at least 9.5 dBm at slow_low, and Ic at most 9.5 mA as a stretch row. The cell measures 89.2 x 47.3 um (4223 um2).
