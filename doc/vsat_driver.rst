VSAT driver
===========

``vsat_driver`` is the Ka-band VSAT driver of the specification (29.5 to 30 GHz, Psat 13 dBm, gain 10 dB, PAE 15 %, VCC 2.2 to 2.6 V, 50 ohm, at 27 C): four cascode cells on a binary tree, as the explorer picks them (Tool, section Explorer), biased by one bias chain. The rows are met at 27 C only. At 85 C the slow corners fail the Psat and peak PAE rows. The tool writes it (``bin/viocomb write specs/vsat_driver.tcl``, Tool, section Writer) into ``cells/vsat_driver.sch``, ``.sym`` and ``.params``, and ``make netlist`` turns the schematic into ``build/netlist/vsat_driver.spice``. The schematic is never edited by hand. It has no layout yet, so signoff holds its rows on the schematic, with the schematic netlists of the cascode cell and the bias chain inside it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RFIN
     - input
     - 50 ohm RF input; each cell's input holds its own DC block
   * - RFOUT
     - output
     - 50 ohm RF output, AC coupled by COUT
   * - VCC
     - supply
     - 2.2 to 2.6 V, rising no faster than in the bias chain's ramp bench, to the collectors through the shunt spiral LSH and to the bias chain
   * - IREF
     - input
     - bias reference, 100 uA sourced into the pin
   * - GND
     - ground
     - the cells' rings, the chain and every return

Circuit
-------

The splitter joins the four cell inputs in pairs and then at sin, and the combiner joins the outputs at cmb, each branch a 10 um TopMetal2 line under the project's line model (43.66 um at the first level, 67.32 um at the second, from the cells' 47.32 um pitch). The output shunt spiral LSH runs from cmb to vfeed, which CBYP bypasses to ground together with the damping pair CDAMP and RDAMP, and a 20 um line joins vfeed to VCC. COUT in series and LOUT to ground match the 25.9 ohm that cmb presents to 50 ohm, and CIN in series with LIN to ground at RFIN match the splitter's 6.0 ohm. The output is sized for the load that the explorer shares between the corners, 146 ohm in parallel with 650 pH a cell (59.74 + j71.79 ohm), the load-pull grid's point of the largest least margin over Psat and peak PAE (Tool, section Rating at the drive). The elements, their equations and values are in Tool, section Writer.

LSH and the feed carry the average current of four collectors, sized for about 95 mA, four cells at the top of the cascode cell's power bench at fast_high; the driver draws less at the top of its own sweep. The spiral is 8 um of TopMetal2, rated 128 mA, and drops 37.5 mV at 95 mA at DC (0.3950 ohm, project model at d 60.62 um); the 20 um feed line adds 0.022 ohm.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck or command
     - Prints
   * - sp
     - ``benches/vsat_driver/sp.sp``: RFIN and RFOUT as 50 ohm ports, ideal VCC, 100 uA into IREF; sp over 29.5 to 30 GHz in 51 points and from 1 to 100 GHz in 0.25 GHz steps
     - s21_min_db, s21_max_db, s11_max_db, s22_max_db over the band; s21_centre_db and centre_ghz, S21 at the band centre for the prover; mu_min and the frequency where it lies, mu_min_ghz; idc_ma
   * - dc
     - ``benches/vsat_driver/dc.sp``: RFIN and RFOUT in 50 ohm, operating point, then ``benches/bias_chain/stress.tcl bias_chain stress.raw vsat_driver`` over the chain inside the driver
     - iq_ma, the block's supply current with the chain; iref_v; lv_vmax_v, the highest voltage between two terminals of any sg13_lv device of the chain
   * - resonance
     - ``benches/vsat_driver/resonance.tcl``: the netlist with cmb brought out as a port and COUT taken off, RFIN as port 1, RFOUT in 50 ohm, cmb as port 2 behind 10 nF; sp from 10 to 60 GHz
     - f_res_ghz, where Im(Y22) at cmb first rises through zero, and the count of rising crossings
   * - odd
     - ``benches/vsat_driver/odd.sp``: RFIN and RFOUT in 50 ohm, VCC through 1 nH, 100 uA into IREF; ac current into each cell input in turn over 29.5 to 30 GHz in 11 points, into the bases, collectors and cascode bases in the pair and half patterns and into vfeed from 1 to 100 GHz in 401 points, and a kick at the collectors in a transient of 220 ps at 0.25 ps; then ``benches/vsat_driver/odd.tcl`` over the files it writes
     - amplitude_imbalance_db and phase_imbalance_deg, the greatest over the band; unstable_crossings; for each pattern and node and for the feed, the least resistance at a crossing (NAME_r_cross_ohm, where there is one) and over the sweep (NAME_r_min_ohm); odd_decay_db_per_period
   * - power
     - ``benches/vsat_driver/power.sp``: available input power from -20 to +6 dBm in 2 dB steps into RFIN from 50 ohm, 50 ohm at RFOUT, ideal VCC, 100 uA into IREF; transient at 29.75 GHz, 0.5 ps and 40 periods a step
     - iq_ma; psat_dbm, pae_peak_pct, gain_db (the first step), op1db_dbm; h2_dbc and h3_dbc at Psat; vce_ce_peak_v and vcb_cb_peak_v over the four cells; bias_q_v, bias_top_v, cas_q_v and cas_top_v
   * - mc
     - ``benches/vsat_driver/mc.tcl``: one mismatch sample on the netlist as given, the sp bench and the power bench over its top steps, -2 to +6 dBm
     - s21_min_db, s11_max_db, psat_dbm and pae_peak_pct; pass, 1 when the sample meets the s21, s11, psat and pae rows together, with a line for each row it fails

signoff runs sp, dc, odd and power at every corner and mc over 40 samples at each of typical_low, slow_low and fast_low (``signoff run signoff/vsat_driver.toml``); no row reads resonance, so it runs under ``signoff sim`` and in the test ``driver-resonance-written``.

Results
-------

Schematic netlists of the written driver, the cascode cell and the bias chain, from the runs ``taskset -c 0 signoff sim signoff/vsat_driver.toml BENCH`` for sp, dc and resonance, each at the six corners, on the driver written on the shared load (every row of the schematic met; the rows themselves stay open until the layout exists).

.. list-table::
   :header-rows: 1

   * - Corner
     - S21, least (dB)
     - S11, greatest (dB)
     - mu, least
     - Iq (mA)
     - sg13_lv stress (V)
     - Tank crossing (GHz)
   * - typical
     - 13.62
     - -16.64
     - 1.0251
     - 39.38
     - 0.778
     - 38.47
   * - typical_low
     - 13.53
     - -16.68
     - 1.0251
     - 38.09
     - 0.873
     - 38.31
   * - slow_low
     - 12.40
     - -12.15
     - 1.0252
     - 36.99
     - 0.939
     - 37.27
   * - slow_high
     - 12.51
     - -12.10
     - 1.0252
     - 39.21
     - 0.785
     - 37.59
   * - fast_low
     - 14.77
     - -29.44
     - 1.0251
     - 39.10
     - 0.823
     - 39.46
   * - fast_high
     - 14.87
     - -29.24
     - 1.0251
     - 40.75
     - 0.684
     - 39.76

The limits are those of the specification: S21 at least 10 dB, S11 at most -10 dB, mu at least 1 from 1 to 100 GHz and at most 1.2 V on any sg13_lv device. S21 varies by at most 0.06 dB over the band at any corner. S11 keeps 2.1 dB of margin at the slow corners, where the cells' input resistance is highest. Iq is 40.75 mA at fast_high, over the 40 mA stretch row by 0.75 mA on the schematic (the power bench's quiescent point, section Power); four cells of the cells sign-off (9.25 mA each) and the chain (3.03 mA) give 40.02 mA.

Stability
---------

mu is 1.0251 at its least at every corner, at 1 GHz, 0.025 above the row. At 1 GHz S21 is small and mu is close to 1/\|S22\|, which the loss of LOUT sets, so the margin says little about the feed: COUT isolates cmb from RFOUT at low frequency, and the ideal VCC source of the bench shorts CDAMP and RDAMP out (design review of the driver's topology, case 4). Swept to 200 GHz (the sp deck with 797 points, a probe at fast_low, typical and slow_low, on the driver written before the shared load) the least mu stayed at 1 GHz; that probe was not run again. The schematic cells lack the 15 pH cascode-base loop, with which the cell alone falls below 1 above 100 GHz (Cascode cell, section Stability). The feed's own resonance with a supply inductance and the odd modes of the four cells are in section Odd modes.

Odd modes
---------

The odd-mode bench injects small-signal currents at inner nodes of the driver, with RFIN and RFOUT in 50 ohm and VCC behind 1 nH of supply inductance. The ac sources reach the cells' inner nets by their schematic names (``xdut.x1.b``) through bench nets, so a name that the netlist lacks leaves a bench net floating and voids the run.

For the imbalance, a unit current flows into each cell input (in_1 to in_4) in turn, with the other three off, and the four responses at RFOUT are compared at each of 11 points from 29.5 to 30 GHz. The amplitude imbalance is the ratio of the greatest to the least magnitude in dB, and the phase imbalance the spread of the phases against cell 1's, each the worst over the band. The splitter carries part of the current into the other cells (at 29.75 GHz and typical, a current into in_1 gives 79 % of its voltage at in_2 and 46 % at in_3 and in_4, an ac probe not committed), so each response is that of the whole driver driven at one input.

For the odd modes, unit currents flow into the bases (b), the collectors (out_k) and the cascode bases (cb) of the four cells in two patterns:

.. list-table::
   :header-rows: 1

   * - Pattern
     - Into
     - Out of
     - Held at zero
   * - pair
     - cells 1 and 3
     - cells 2 and 4
     - js12, js34, jc12, jc34, and the bias and cas lines
   * - half
     - cells 1 and 2
     - cells 3 and 4
     - sin, cmb, and the bias and cas lines

The odd-mode impedance is the signed sum of the four node voltages over four, from 1 to 100 GHz in 401 points (200 a decade). The feed check drives vfeed alone, with the 1 nH on VCC. Wherever the reactance changes sign between two points, the frequency and the resistance of the crossing are interpolated linearly between them, and a crossing with negative resistance counts in unstable_crossings. Crossings count in either direction, although only a falling one, a parallel resonance, can oscillate with the node open, so the count is the cautious one.

The kick is 1 mA for 1 ps with 1 ps edges (2 fC) into out_1 and out of out_3 at 10 ps. It excites the half pattern and both pairs and no even mode, which cancels in v(out_1) - v(out_3). The onset is the first point where that difference reaches a thousandth of its peak. odd_decay_db_per_period is the rms of the difference over the sixth period of 29.75 GHz (33.6 ps) after the onset against the second, in dB divided by the four periods between them, and it is negative when the response decays. Kicks of 0.25 and 4 mA give the same figure within 0.002 dB at fast_low (a probe, not committed).

Schematic netlists of the driver written on the shared load, from the run ``taskset -c 0 signoff sim signoff/vsat_driver.toml odd`` (57 s for the six corners on one core, beside the other benches):

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude imbalance (dB)
     - Phase imbalance (deg)
     - Unstable crossings
     - Bases, pair: crossing GHz (ohm)
     - Bases, half: crossings GHz (ohm)
     - Feed: crossing GHz (ohm)
     - Decay (dB a period)
   * - typical
     - 0.0000
     - 0.0000
     - 0
     - 24.60 (0.180)
     - 11.42 (0.349), 54.75 (26.4)
     - 1.41 (6.48)
     - -16.22
   * - typical_low
     - 0.0000
     - 0.0000
     - 0
     - 24.60 (0.180)
     - 11.42 (0.349), 54.91 (26.4)
     - 1.42 (6.45)
     - -16.12
   * - slow_low
     - 0.0000
     - 0.0000
     - 0
     - 23.45 (0.176)
     - 10.89 (0.341), 54.42 (26.6)
     - 1.50 (6.42)
     - -16.66
   * - slow_high
     - 0.0000
     - 0.0000
     - 0
     - 23.45 (0.176)
     - 10.89 (0.341), 54.18 (26.6)
     - 1.50 (6.47)
     - -17.15
   * - fast_low
     - 0.0000
     - 0.0000
     - 0
     - 25.94 (0.185)
     - 12.03 (0.359), 55.38 (25.9)
     - 1.32 (6.71)
     - -15.81
   * - fast_high
     - 0.0000
     - 0.0000
     - 0
     - 25.94 (0.185)
     - 12.03 (0.359), 55.13 (25.9)
     - 1.31 (6.76)
     - -16.55

The limits are those of the specification: at most 0.2 dB and 2 degrees of imbalance and no unstable crossing. The written schematic is symmetric, so its four responses are equal to the last digit. The collectors and the cascode bases have no crossing in either pattern at any corner. At the collectors the least resistance is 0.048 ohm (pair) and 0.198 ohm (half), at 1 GHz, where the combiner's lines short the pattern to its junction. In both patterns the shared cas line carries no current, so each cascode base sees its own R3 beside the device, 1.20 to 1.30 ohm over the whole sweep.

The crossings at the bases are series resonances of each cell's input block C1 (1.95 pF at typical) with the splitter's lines to the junction that the pattern holds at zero: the 21.9 pH of XTS1 to js12 in the pair pattern (24.4 GHz by hand, 24.60 GHz at typical) and 21.9 pH with twice the 39.1 pH of XTS5 to sin in the half pattern (11.4 GHz by hand, 11.42 GHz). Their resistance, 0.176 to 0.359 ohm, is positive at every corner and is the least at any crossing of the odd patterns. The half pattern's second crossing near 55 GHz has 26 ohm.

The feed resonates once, at 1.31 to 1.50 GHz, damped to 6.42 to 6.76 ohm by RDAMP with CDAMP. The half mode at the collectors resonates above the sweep, at 103.9 GHz with Q 5.9 and 369 ohm at typical (the bench's ac swept from 50 to 150 GHz in the test ``odd-driver-decay``), and the kick rings at it.

Checks of the bench
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Check
     - Run
     - Result
   * - the count on tanks of known crossing in place of the driver, each seen by one pattern or at vfeed alone
     - tests ``odd-bench-feed-negative``, ``-feed-positive``, ``-patterns``
     - a tank of -200 ohm at vfeed (-250 ohm with the node's 1 kohm) reads one unstable crossing at 5.00 GHz, the same with +200 ohm none; the six tanks at 10 to 50 GHz each read in their own pattern and node only
   * - the count at its edges
     - tests ``odd-crossing-*``
     - a crossing with -0.001 ohm counts and +0.001 ohm does not; a reactance falling to +0.001 ohm is no crossing and to -0.001 ohm two; two crossings read one unstable with the unstable first and last
   * - the imbalance against a hand calculation
     - tests ``odd-bench-imbalance``, ``odd-imbalance-*``
     - cells of set gain and delay read 0.2100 dB and 2.1000 degrees on cell 4 and 0.1900 dB and 1.9000 degrees on cell 1, the worst cell and frequency found first and last
   * - the decay against a hand calculation
     - test ``odd-bench-decay``
     - tanks of 30 GHz and 500 ohm at the collectors read -3.69 dB a period against -3.67 dB by hand, and of -1 kohm +1.85 against +1.83 dB
   * - the decay on the driver against the collectors' half mode in an ac sweep
     - test ``odd-driver-decay``
     - -16.215 dB a period from the kick, -16.226 dB from the resonance at 103.9 GHz with Q 5.87, at typical
   * - the feed crossing against a hand calculation of 1 nH, CBYP, and CDAMP with RDAMP
     - test ``odd-driver-written``
     - 1.410 GHz and 6.482 ohm at typical, 1.511 GHz and 6.697 ohm by hand with CBYP 4.337 pF, CDAMP 43.37 pF and RDAMP 5.654 ohm, which leaves out the rest of the driver at vfeed
   * - a combiner branch 50 um longer (XTC1 from 43.66 to 93.66 um), at typical
     - test ``odd-lengthened-branch``
     - a listed miss: the phase imbalance moves from 0 to 1.28 degrees, not about 3.5, and the amplitude imbalance from 0 to 0.27 dB, past the 0.2 dB row. The 50 um add 38.3 pH and 4.84 fF, 4.6 degrees on the line's own 89 ohm, but the cell's collector and the low impedance at jc12 do not terminate the line in it.

Power
-----

The power bench drives RFIN from a 50 ohm source whose available power steps from -20 to +6 dBm by 2 dB, 20 periods of 29.75 GHz a step and 40 at the top three steps, where the cells compress and heat; the steps change at whole periods, where the source is at zero. ngspice runs the transient at 0.5 ps with one thread, and the points are linearised on the same grid. At the end of each step, ``fourier`` reads the output and the supply over the last ten whole periods: its fundamental is f0/10, so f0 is its harmonic 10 and 2 f0 and 3 f0 are 20 and 30. Pout is the fundamental's power in the 50 ohm load. PDC is VCC times the supply current, which feeds the four cells and the bias chain, plus the 100 uA of IREF times its voltage. PAE is (Pout - Pavs)/PDC. Psat and peak PAE are the greatest over the steps, op1db is interpolated linearly in gain between the two steps about the point where the gain is 1 dB below the first step's, and the harmonics are those of the step of Psat. The greatest Vce of the common-emitter devices and Vcb of the common-base devices are taken over the whole run and all four cells.

A step is read only when it has settled: the fundamental of the last five periods within 0.05 dB, and the supply current within 1 %, of the five periods before. A step that has not settled prints its reason, and then the bench prints no power figure, so every row of the bench fails. npn13G2 heats itself with a time constant of 5.4 ns, 161 periods (rth 1747 K/W and cth 3.09 pF at Nx = 8), so no step settles thermally. At the top steps the thermal tail moved the output by up to 0.017 dB and the current by up to 0.35 % over five periods (slow_low, 40 periods a step), and 20-period steps at 0 dBm up to 0.034 dB and 0.55 %; the bound stands above both.

Schematic netlists of the driver written on the shared load, from the run ``taskset -c 2,3 signoff sim signoff/vsat_driver.toml power`` (91 s for the six corners on two cores; one corner took 31.4 s on one core, ``taskset -c 2 signoff sim signoff/vsat_driver.toml power --corner slow_low``, while the machine ran other jobs on its other cores):

.. list-table::
   :header-rows: 1

   * - Corner
     - Psat (dBm)
     - Peak PAE (%)
     - Gain (dB)
     - OP1dB (dBm)
     - H2, H3 at Psat (dBc)
     - Vce, CE (V)
     - Vcb, CB (V)
     - bias, quiescent / top (V)
     - cas, quiescent / top (V)
   * - typical
     - 14.98
     - 19.65
     - 13.63
     - 11.52
     - -15.3, -16.2
     - 1.009
     - 2.672
     - 0.9005 / 0.8974
     - 1.6340 / 1.6015
   * - typical_low
     - 14.69
     - 20.46
     - 13.54
     - 11.27
     - -14.4, -15.4
     - 0.995
     - 2.471
     - 0.8979 / 0.8942
     - 1.6309 / 1.5871
   * - slow_low
     - 13.50
     - 17.17
     - 12.41
     - 10.21
     - -14.4, -17.3
     - 0.967
     - 2.231
     - 0.9260 / 0.9215
     - 1.6333 / 1.5877
   * - slow_high
     - 13.82
     - 15.19
     - 12.52
     - 10.70
     - -15.4, -17.6
     - 0.997
     - 2.628
     - 0.9321 / 0.9282
     - 1.6435 / 1.6090
   * - fast_low
     - 15.89
     - 23.84
     - 14.78
     - 12.61
     - -14.2, -14.7
     - 1.016
     - 2.747
     - 0.8768 / 0.8738
     - 1.6241 / 1.5685
   * - fast_high
     - 16.54
     - 22.72
     - 14.87
     - 13.27
     - -16.4, -15.4
     - 1.045
     - 3.174
     - 0.8791 / 0.8773
     - 1.6352 / 1.6011

The limits are those of the specification: Psat at least 13 dBm, peak PAE at least 15 %, Vce at most 1.6 V and Vcb at most 5.1 V, and the stretch rows OP1dB at least 10 dBm and Iq at most 40 mA. Every row is met on the schematic. Psat keeps 0.50 dB at slow_low and peak PAE 0.19 points at slow_high, where each binds; the driver written on the slow_low load-pull optimum before had 14.27 % there (design review, the driver's topology, case 12). Peak PAE lies at the top step at every corner. OP1dB keeps 0.21 dB at slow_low, and Iq misses its stretch row at fast_high by 0.75 mA. The peaks of Vce and Vcb leave 0.56 V and 1.93 V of margin. The harmonics are large because the output match is one L section and the load is a plain 50 ohm.

With all four cells driven at +6 dBm the cas line falls by 32 to 56 mV from its quiescent value and the bias line by 1.8 to 4.5 mV (the mean over the top step's last ten periods): the four common-base bases draw more current under drive from the chain's cascode-base stack, which carries 0.3 mA.

Checks of the bench
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Check
     - Run
     - Result
   * - short against long form (0.25 ps, 80 periods at every step), slow_low
     - ``make driver-power-long``
     - Psat 13.496 against 13.414 dBm (+0.081 dB), peak PAE 17.17 against 17.07 % (+0.09 points), within 0.1 dB and 0.5 points. On the driver written before the shared load the short form with 40 periods at every step read +0.085 dB and +0.05 points; of that, the 0.5 ps step gave about 0.03 dB and the length of the steps the rest, each from one run of the deck with that edit at slow_low.
   * - short against the thermally settled state, the top three steps held 500 periods more (520 in all, 17.5 ns)
     - ``make driver-power-hold``
     - slow_low: Psat 13.496 against 13.460 dBm (+0.036 dB), peak PAE 17.17 against 17.13 % (+0.04 points); fast_high: Psat 16.537 against 16.559 dBm (-0.022 dB), peak PAE 22.72 against 22.71 % (+0.01 points); within 0.1 dB and 0.5 points
   * - fourier Pout against a quadrature of the same ten periods, and PAE against a hand calculation, slow_low at +6 dBm
     - test ``power-driver-crosscheck``
     - Pout 13.504 dBm by fourier and 13.511 dBm by a trapezoid quadrature of the written points (limit 0.01 dB); PDC 0.10722 W from the written supply current and IREF voltage; PAE 17.186 % by the bench and by hand (limit 0.02 points)
   * - the bench on a tanh limiter of known gain against hand values
     - tests ``power-driver-limiter``, ``-descending``, ``-linear``
     - Psat, peak PAE, gain and OP1dB within 0.02 dB and 0.15 points; fourier on the linearised 0.5 ps points reads the limiter's Pout 0.013 dB under the hand value, 0.002 dB at 0.25 ps. A sweep from the top down takes its greatest values from its first step and reads no OP1dB; a sweep that never compresses reads no OP1dB.
   * - the settling bound
     - tests ``power-driver-settle-current``, ``-settle-pout``
     - a supply current that moves 0.99 % in five periods settles and 1.01 % does not; an output that moves 0.0495 dB settles and 0.0505 dB does not
   * - the greatest Vce and Vcb over the cells
     - test ``power-driver-vce-order``
     - taken from the first cell and from the last

The bench writes the top step's last ten periods of the output, the supply current and the IREF voltage to ``top_step.txt`` in its run folder, which the cross-check reads.

Monte Carlo
-----------

The mc bench (``benches/vsat_driver/mc.tcl``) runs one mismatch sample: the sp bench, and the power bench cut to its top five steps, -2 to +6 dBm. Psat and peak PAE are greatest values over the steps and lie at the top step at every corner, so the cut sweep can only read them lower. The bench reads the bounds of the s21, s11, psat and pae rows from the locked limits and prints pass = 1 when the sample meets all four, else 0 with a line for each row it misses. A step that has not settled fails the sample with the step's reason (pass = 0, no Psat or PAE read), not the run; a netlist that does not simulate, or a figure that is missing or not a number, fails the run. The bench takes the netlist that signoff gives it, so the RLC netlist can carry the same samples. signoff runs it at typical_low, slow_low and fast_low with 40 samples each (the yield row: the mean of pass at least 0.9 at each), and ``make yield`` runs 300 at typical_low (``benches/vsat_driver/yield.tcl``), with the kit's mismatch sections and seeds 1 to 300; seeds 1 and 2 give the same figures as signoff's samples 1 and 2.

The yield row binds at typical_low, slow_low and fast_low. With the extracted cascode cells and bias chain in the written schematic it fails at slow_low, on Psat.

The sign-off's samples of the written schematic, from the CI run of commit 236b67e pinned to two cores (``.ci/run``, ``signoff run signoff/vsat_driver.toml``); sigma with n - 1:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pass
     - S21 least (dB)
     - S11 greatest (dB)
     - Psat least, mean, sigma (dBm)
     - peak PAE least, mean (%)
   * - typical_low
     - 40 of 40
     - 12.67
     - -16.21
     - 13.96, 14.57, 0.27
     - 18.23, 20.08
   * - slow_low
     - 38 of 40
     - 11.56
     - -11.78
     - 12.74, 13.38, 0.28
     - 14.95, 16.84
   * - fast_low
     - 40 of 40
     - 13.86
     - -24.03
     - 15.23, 15.76, 0.24
     - 21.91, 23.46

At slow_low samples 17 and 32 miss Psat (12.90 and 12.74 dBm), and sample 32 misses peak PAE as well (14.95 %), so the row reads 0.95 there against at least 0.9.

``make yield JOBS=4``, pinned to four cores (``taskset -c 4-7``) while other runs used the rest of the machine, took 21 min 48 s for the 300 samples of the driver written on the shared load and wrote the committed report ``doc/vsat_driver_yield.txt``: all 300 samples pass, so the one-sided 95 % lower bound of the yield is 0.990 (the project's target is 279 of 300). Over the 300 samples S21 is 13.58 dB on average (sigma 0.42, least 12.45), S11 -16.81 dB (greatest -16.18), Psat 14.61 dBm (sigma 0.24, least 13.92) and peak PAE 20.20 % (sigma 0.69, least 18.07). The lower bound is computed exactly from the binomial distribution (Clopper-Pearson); with every sample passing it is 0.05^(1/300), which test ``yield-bound-all-pass`` holds by hand. Mismatch moves the quiescent current by several mA: the dc bench's first two samples at typical_low draw 40.08 and 33.21 mA (``signoff sim signoff/vsat_driver.toml dc --corner typical_low --samples 2``, on the driver before; the dc point does not depend on the output match), against 38.09 mA without mismatch; which devices set that spread has not been looked into.

Open
----

The layout of the driver and its extracted and RLC netlists are not built, and the yield row fails at slow_low with the extracted cascode cells and bias chain in the written schematic; ``signoff/pending`` lists each.
