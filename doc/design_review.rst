Design review
=============

The plan of the VSAT driver was reviewed once before design work, by reading the specification and working concrete cases at the worst corner. A second reading of the plan added three cases, which were each checked with the shortest simulation that shows them where the part exists. The table keeps every finding with its failing case, its severity, the fix, and the test or run that covers it. A part that does not exist yet is named with the pending row that holds it. The figures of the first table are the reviewers' hand calculations.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Output load line. At VCC 2.2 V the collector can fall only to about 1.1 V, so four cells into a 40 to 55 ohm combined load give 9.6 to 10.7 dBm before loss, short of 13 dBm.
     - high
     - The load line is set at slow_low from the swing the cell really reaches, about 120 ohm a cell (30 ohm at the combining node). The cascode base sits on a fixed 1.7 V reference, so the common-emitter Vce stays near 0.8 V at every VCC.
     - Cell row psat (at least 9.5 dBm at slow_low into 120 ohm) in signoff/cells.toml, power bench on the bias chain: 10.25 dBm (``make test``). The load-pull of the reference cell at slow_low gives 10.69 dBm into its optimum load on the stand-in (``make characterise``, doc/characterisation.rst). The driver power bench is pending (vsat_driver:spec:psat).
   * - 2
     - Bias chain polarity and ratio. IREF into an nmos diode gives a sink that cannot feed a grounded-emitter reference, a pmos turnaround puts 1.7 V on an sg13_lv device at 2.6 V, and one multi-emitter reference does not average the per-instance spread.
     - high
     - IREF is sourced into the chip, an nmos mirror draws from a pmos mirror, rppd resistors or cascodes take the rest of VCC, and the reference is built from separate unit instances with a scaled ballast and a beta helper.
     - The cell bias_chain (doc/bias_chain.rst) in signoff/cells.toml: rows lv_stress (0.684 to 0.946 V at the operating point), lv_stress_ramp (1.019 to 1.045 V over the VCC and IREF ramps with IREF off at 2.6 V) and ic_cell (8.27 to 9.25 mA a cell, window 8.0 to 10.0 mA), all at every corner on the extracted netlists (``make test``); the stress measure benches/bias_chain/stress.tcl with tests/stress.test (a hand calculation, 1.19 and 1.21 V against the row, the greatest found wherever it sits, missing and garbled inputs). The reference is two separate Nx = 1 instances with four copies of R1 as its ballast, and CM (0.296 pF) from its collector node to its bases keeps the helper loop stable with four cells on the lines: row ring (chain_ring, at most 1 mV peak to peak after a kick into the bias line, 0.0018 to 0.0063 mV at every corner) with its measure benches/bias_chain/ring.tcl and tests/ring.test (the repairs after the review of the spiral, bias chain, equations and classifier, case 8). The driver's own row is pending (vsat_driver:spec:lv_stress).
   * - 3
     - Line inductance missing from every netlist. A 100 to 150 um TopMetal2 branch adds 30 to 50 pH in series with a base of about 10 - j20 ohm, so the RC netlist shows a match the silicon does not have.
     - high
     - Each branch is an instance of the project's line model with lvs_ignore=short, and an RLC netlist carries it besides the signed-off RC netlist.
     - Line model ``tm2_line`` (models/tm2_line.lib) with R and L from the same bar expressions as the spirals, and its symbol cells/tm2_line.sym with lvs_ignore=short: test passives-line-netlist shows the design netlist keeping the instance and the LVS netlist shorting its nets; passives-spice-line holds ngspice to the Tcl figures (65.5 pH and 0.33 ohm at 30 GHz for 100 x 10 um). The RLC netlist and its benches are not built yet (viocomb:extraction:rlc); the extraction script keeps its cut step apart for it. The odd bench's test odd-lengthened-branch, on the written schematic with its line instances at typical: one combiner branch 50 um longer moves the phase imbalance by 1.28 degrees, not the about 3.5 degrees of the finding, and the amplitude imbalance by 0.27 dB, past the 0.2 dB row; the test is a listed miss with those figures (the driver's description, section Odd modes).
   * - 4
     - Odd-mode instability is invisible to mu and to the S-matrix, because the junctions are virtual grounds for anti-phase modes.
     - high
     - The odd bench injects anti-phase currents at bases, collectors and cascode bases with the real combiner and counts unstable crossings, with a kicked transient.
     - The odd bench in signoff/vsat_driver.toml (the driver's description, section Odd modes): pair and half patterns at the bases, collectors and cascode bases from 1 to 100 GHz, and a kick at the collectors, on the written schematic at every corner. Row odd_stability reads no unstable crossing (``signoff sim signoff/vsat_driver.toml odd``), and the kick decays by 15.8 to 17.1 dB a period of 29.75 GHz. The count is held to tanks of known crossing and to its edges in tests/odd.test. The rows stay open until the layout exists (vsat_driver:spec:odd_stability).
   * - 5
     - Lo4 sized by the series form Im(Zopt)/w is 1.4 to 1.8 times too small and resonates at 35 to 40 GHz; a Zopt compared by magnitude passes a conjugated Zopt.
     - high
     - The shunt spiral is sized from the parallel form, and Zopt is compared as a complex value.
     - tests/equations.test: equations-shunt-parallel-hand (a Zopt of 16.82 + j14.41 ohm gives 182.1 pH in parallel form against 77.1 pH in series form, and ``bin/viocomb equations`` sizes four cells' 15.37 + j14.07 ohm at 165.1 against 75.3 pH), equations-lo4-trend (29.2, 58.4 and 116.7 pH from Table 6.6, ratio 2.000), equations-zopt-1, -2 and -4 (Zcell/Q against the load-pull, 0.0, 2.9 and 6.1 % at slow_low) with equations-zopt-conjugate and equations-zopt-factor-two, which must fail and do. The comparisons with the driver's benches are not built yet (viocomb:tool:predictions).
   * - 6
     - A star of four cells in a row has outer branches one pitch longer, about 4 degrees, and a mirror XOR passes it.
     - medium
     - The explorer rates a star with its branch spread, and the layout check measures every branch length.
     - tests/classifier.test: the star with outer branches 4 degrees longer and the tree with one branch 3.5 degrees (50 um) longer are labelled asymmetric and odd-mode from their S-matrices in ngspice and scikit-rf (classifier-spice-combiner_star, classifier-skrf-combiner_tree_lengthened). The explorer's rating of the star and the layout symmetry check are not built yet (viocomb:tool:explorer, viocomb:layout:symmetry).
   * - 7
     - Faults that need not fail: a doubled shunt spiral may drop S21 by only 0.2 dB, and an inverted Zopt scaling changes nothing when the reference is the whole group.
     - medium
     - The expected effect is computed before a fault is named, the resonance frequency is predicted, and the reference is one cell with the scaling compared at N = 2 and 4.
     - The fault zopt_inverted in signoff/vsat_driver.toml (tests/faults/zopt_inverted.patch) is caught by equations-zopt-2 and -4: the inverted scaling puts two cells 3.9 times and four cells 15.1 times off the load-pull (``signoff run signoff/vsat_driver.toml``, faults PASS). The resonance frequency is predicted (32.82 GHz for the sized spirals) but not yet compared with an sp bench (viocomb:tool:resonance), and the doubled spiral waits for the driver (viocomb:fault:shunt_doubled).
   * - 8
     - Tolerances that miss a factor of 2, and spiral R compared with itself.
     - medium
     - Relative tolerances with cases just past them, and R against a hand calculation in the test.
     - Spiral R at 30 GHz against a hand calculation written in the test from drawn length, sheet resistance and skin depth (passives-r-hand, 1.66 against 1.73 ohm, within 15 %), each comparison with a case just past its limit (passives-within, passives-r-hand-past, passives-neumann-past, passives-spice-past), L against the partial-inductance sum over the drawn PCell (within 10 % at one and two turns; the one-turn case at w 8 um and d 100 um is 0.02 % apart, so passives-neumann-one-turn passes, and the listed passives miss is passives-default-estimate). The shunt-spiral loss of four cells, x = 1/eta - 1, is 0.0440 by equation 6.14 and 0.0439 in ngspice with the inductor2 model (equations-shunt-loss-spice), and a doubled x fails (equations-shunt-loss-double). At this x of 0.044 a halved x (0.022) fails as well (equations-shunt-loss-half), which has left the listed misses; the 0.02 floor catches a halved x only from x = 0.04 up.
   * - 9
     - 36 of 40 Monte Carlo samples proves a yield of only 78.6 %, and a design near 90 % fails the row a third of the time.
     - medium
     - The design target is 97 % at typical_low, and make yield runs 300 samples with the one-sided 95 % bound.
     - Not built yet: viocomb:benches:yield, vsat_driver:spec:yield.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With VCC at 2.6 V and IREF off, the mirror resistors carry no current and drop nothing, so an off sg13_lv device sees about 2.3 V while the operating-point bench passes.
     - high
     - The bias chain must hold its devices within 1.2 V with IREF off and through supply and reference ramps, by clamps or cascodes biased from VCC.
     - Row lv_stress_ramp of bias_chain (ramp bench: VCC 0 to 2.6 V with IREF off, then IREF 0 to 100 uA): 1.045 V at most, on MP2 drain to source with IREF off. Keep-alive currents of about 5 uA hold the pmos cascodes conducting with IREF off, so no node rests on a ratio of leakages (doc/bias_chain.rst, section sg13_lv stress).
   * - 2
     - Three corners and the yield row never see line inductance, so an odd mode that is unstable only at fast_low with the branch inductance passes.
     - high
     - Every binding row runs on the RLC netlist at all six corners, and the 40 yield samples run on it too.
     - Not built yet: the rule stands in the row viocomb:extraction:rlc. The CI budget is set on the first driver runs.
   * - 3
     - The cascode-base bypass loop has no inductance in either netlist. A cell with a 0.6 pF bypass, a 4 ohm rsil and a 165 ohm input stabiliser gave mu = 1.03 at fast_low on its schematic, 0.90 with 10 pH in the loop and 0.79 with 15 pH, the least near 100 GHz (loop bench on the schematic, ``signoff sim signoff/cells.toml loop --schematic --corner fast_low -D loop=15p``, with those sizes and the first benches, whose ground return was shorted).
     - high
     - The bypass was cut to 0.12 pF, which puts its series resonance with the loop above 100 GHz, the input stabiliser to 33 ohm, and the output line was moved away from the mid node, whose 5.4 fF across the common-base device had cost the extracted cell its margin. A larger rsil lowers mu here, because a resistive cascode base does not cancel the negative resistance that an inductive one gives, so rsil stays at 1.3 ohm. The loop bench puts the reviewer's 15 pH back into the extracted netlist. The emitter strap's inductance raises mu and is left out, so the bench is the harder case.
     - Cell row mu_loop in signoff/cells.toml at every corner: 1.024 at least on the extracted netlist (``make test``). The cell benches also hold 2 pH in the ground return, which the first benches missed, because ngspice took the cell's port gnd for node 0 (the port is now vss). The RLC netlist of the driver is pending (viocomb:extraction:rlc).

Review of the cascode cell
--------------------------

These cases came from runs on the signed-off cell, not from a reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cell current under mismatch. 40 samples of the extracted cell at typical_low with the kit's hbt, res and cap mismatch sections (seeds 7301 to 7340, 20 of them for the power bench) gave Ic = 8.93 mA with a sigma of 1.29 mA (14.5 %), S21 at 29.75 GHz from 10.28 to 12.92 dB (mean 11.50, sigma 0.75), S11 from -8.17 to -6.56 dB, mu from 1.073 to 1.084, Psat from 10.42 to 11.44 dBm and peak PAE from 28.2 to 30.8 %. The ballast drops about 19 mV against a thermal voltage of 26 mV, so the Vbe mismatch between the reference and Q1 reaches the collector almost undamped. The driver's yield row and its 40 mA stretch row take this spread, and the bias chain inherits it.
     - high
     - The spread is recorded as a stretch row, so every landing prints it, and the cell description gives what sets it and what each remedy costs at high drive (section Current spread). The bias chain builds the reference from unit instances and scales its ballast with the emitter ratio; the ballast drop against the thermal voltage is left at the cell's 16 mV, because a larger drop costs Psat at high drive.
     - Reproduced by ``make mismatch`` on the extracted netlist of ``make test`` before the wiring was sized for current: Ic 8.93 mA, sigma 1.31 mA with n - 1 (1.29 mA in the population form, 14.5 %), S21 11.50 dB mean, sigma 0.76, 10.28 to 12.92 dB, S11 -8.17 to -6.56 dB, mu 1.073 to 1.084, Psat 10.42 to 11.44 dBm, peak PAE 28.2 to 30.8 %. On the final layout the same run gives Ic unchanged, S21 10.24 to 12.87 dB, mu 1.068 to 1.080, Psat 10.38 to 11.40 dBm and peak PAE 27.9 to 30.4 %. Stretch row ic_spread in signoff/cells.toml (dc bench, 40 samples at typical_low, sigma/mean at most 0.05): 0.109 on the sign-off seeds, missed, printed by every ``make test``. The ballast drops 16.4 mV at the typical_low operating point (dc bench, bias minus b), a little less than the estimate above. On the bias chain (two unit reference instances, scaled ballast, beta helper) the row reads 0.113 and ``make mismatch`` gives Ic 8.53 mA with a sigma of 0.99 mA (11.6 %, against 14.7 % on the stand-in with the same seeds), so the spread is narrowed only a little and the stretch row stays missed. The cell's own Q1 keeps its 10 % area spread whatever the reference, damped only by its 16 mV ballast drop.
   * - 2
     - Collector current at full drive. The average supply current of one cell rises from 9 mA to 23.6 mA at the top of the power sweep at fast_high (power bench, step 13, pdc = 61.4 mW at 2.6 V), while one TopVia2 on the out path is rated 10 mA. Four cells put about 95 mA through the output shunt spiral and the VCC feed. signoff checks no current density.
     - high
     - The power bench prints the average out, vss and bias currents of the top step, and every via and wire on the cell's DC paths (out, mid, the vss return and the bias line) is sized from the current densities of the SG13G2 Process Specification, section 2.15, for 23.7 mA. The out path now has 60 cuts of each of Via1 to Via4, 18 TopVia1 and 4 TopVia2 (at least 24.0 mA a level). Metal1 from the Q2 collector strip, 14.8 um across and rated 14.8 mA, now shares the current with a row of 36 Via1 on the strip itself (see the repairs below, case 3). The larger out stack costs mu with the 15 pH loop 1.024 to 1.0195. The spiral cell and the driver's VCC feed carry the rule for 95 mA in the row viocomb:cells:spiral.
     - Own layout check ``make vias`` and its tests in tests/vias.test, run by ``make test``: the width of every metal level and the cuts of the out, vss and bias paths against their top-of-sweep currents. Out holds 28.8 mA at its weakest place (the two rows of Via1, and Via2 to Via4), vss 69.1 mA and bias 0.46 mA for 0.1 mA.

Review of the plan's changes before the driver
----------------------------------------------

One reviewer read the specification, the changed plan and the work about to be handed out, and worked these cases by hand from the measured run times, the kit's HBT model and the technology data. Each case names the issue that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - CI on 2 cores. The cells sign-off ran the long cell power bench (4 min 7 s a run) at six corners, about 12 minutes of a 2-core CI alone, and the driver's 40 Monte Carlo power sweeps, six power corners and the halved-emitter fault add about 34 minutes, so 60 minutes is exceeded before the odd-mode, sp, dc, layout and CACE steps.
     - high
     - The cells sign-off runs the power bench in a short form and keeps the long form as a make target. The Monte Carlo sample sweeps only the top steps. The CI budget gets a line for the faults.
     - Repairs after the review of the spiral, bias chain, equations and classifier (issue 13, item 6): the cells sign-off runs the short form (0.5 ps, 25 periods), ``make power-long`` the long one (see that section, case 6). The whole CI (``.ci/run`` on a fresh clone with an empty HOME) took 6 min 41 s on 8 cores and 13 min 9 s pinned to 2 cores with taskset before these repairs (commit 130bca1, cells sign-off spec step 246 s and 630 s), and 6 min 24 s and 12 min 6 s after them (commit f7f1abe, 110 s and 461 s), with the ring bench and the new tests added. With the driver's power bench, odd bench and 40 Monte Carlo samples (issues 16 and 17) the whole CI took 22 min 30 s on 8 cores and 37 min 7 s pinned to 2 (commit eac48f3), and with the rating at the drive and the prover's three corners (issue 21) 27 min 46 s and 43 min 1 s (commit 5083b3b), each on a machine that also ran a characterisation; the measured budget table is in the README, section CI time.
   * - 2
     - The RLC netlist never sees the yield row. RLC benches at three corners only miss S11, the row that line inductance moves by several dB, in every Monte Carlo sample at typical_low.
     - high
     - The RLC make target runs every binding row at all six corners and the 40 Monte Carlo samples at each corner of the yield row, with the short sweep, in a 15 minute budget line.
     - Not built yet: viocomb:extraction:rlc, with the driver's layout. The Monte Carlo bench takes its netlist as given, so the RLC netlist can carry the same samples (issue 17).
   * - 3
     - Characterisation from 24 to 40 GHz stops at its own grid edge. The fixed lload grid of 560 to 1030 pH resonates Cout only from about 26 to 32.6 GHz, and the optimum lies near 1119 pH at 24 GHz and 403 pH at 40 GHz.
     - high
     - Each frequency's load grid is scaled by (29.75 GHz/f)^2 about the resonance of the measured Cout and written into the data. The stop on a best point at the grid's edge stays.
     - ``make characterise-band`` (benches/characterise/band.tcl, doc/characterisation.rst, section Band): six frequencies from 24 to 40 GHz at slow_low and typical, the lload grid scaled by (29.75 GHz/f)^2 and written into the data (410 to 1030 pH becomes 630 to 1583 pH at 24 GHz and 226.8 to 569.8 pH at 40 GHz), and no best point on an edge. The optima lie at 1041 and 790 pH at 24 GHz and 363 and 369 pH at 40 GHz. tests/band.test holds the grid of every frequency and the grid at 40 GHz by hand; the stop on the grid's edge stands in tests/characterise.test. ``make characterise-band-check`` at 31.5 GHz: the interpolation within 0.006 dB, 0.15 dB and 3.9 % of the load-pull (limits 0.3 dB, 0.5 dB, 10 %).
   * - 4
     - The explorer picks two cells with 0.15 dB of margin. Under "highest peak PAE, then fewest cells" two cells (13.15 dBm after the network) beat four (16.07 dBm), before the splitter, lines and layout take their loss.
     - high
     - The pick holds Psat to the requirement plus the 1 dB margin of the cell-count rating, so two cells fail psat_dbm by 0.85 dB and four cascode cells on a tree are picked.
     - ``bin/viocomb explore`` (lib/viocomb/explore.tcl, doc/tool.rst, section Explorer) on the band data: two cells give 13.44 dBm and a peak PAE of 27.83 % and fail psat_dbm by 0.56 dB against the 14.0 dBm target; four cascode cells on a tree (16.30 dBm, 26.39 %) are picked. On the data of the widened out stack two cells would have had 0.44 dB to spare without the margin, not the 0.15 dB of the review's older data. tests/explore.test: explore-command-vsat, the pick and its orders, a requirement just past the power of eight cells and the hand calculations of a cascode tree, a cascode star and a cascade tree.
   * - 5
     - No power step settles thermally. npn13G2 has self-heating on (rth 1747 K/W, cth 3.09 pF at Nx = 8, 5.4 ns or 161 periods), so the supply current drifts in every compressed step, and a settling bound tight enough for a charging DC block fails every run. In Monte Carlo one unsettled sample would fail the whole row.
     - medium
     - The settling bound is set above the thermal drift and stated. One run at slow_low and fast_high holds the top three steps for about 16 ns. In Monte Carlo an unsettled step gives pass = 0 with its reason.
     - The driver's power bench (benches/vsat_driver/power.sp, doc/vsat_driver.rst, section Power, issue 16): a step is read when the fundamental of its last five periods lies within 0.05 dB, and the supply current within 1 %, of the five before, about three times the thermal tail at the top steps (0.017 dB and 0.35 % at slow_low, 40 periods a step); an unsettled step prints its reason and no power figure. ``make driver-power-hold``: with the top three steps held 500 periods longer, the short bench (20 periods a step, 40 at the top three) lies within 0.036 dB and 0.04 points at slow_low and 0.022 dB and 0.01 points at fast_high, on the driver written on the shared load; with 40 periods at every step on the driver before, 0.034 dB and 0.03 points, and 0.030 dB and 0.01 points. Tests power-driver-settle-current and -settle-pout hold the bound at 0.99 and 1.01 % and at 0.0495 and 0.0505 dB. The Monte Carlo sample (benches/vsat_driver/mc.tcl, issue 17) gives pass = 0 with the step's reason when a step has not settled: test yield-sample-unsettled.

Review of the spiral, bias chain, equations and classifier
----------------------------------------------------------

These cases came from runs of the project's own code and benches on the landed spiral, bias chain, equations and classifier (issue 13), and the last one from a run made while repairing them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Spiral inductance. The current-sheet L of inductor2 lay 9 to 12 % above the partial-inductance sum over the drawn PCell at every one-turn geometry of the driver's range (175.3 against 157.6 pH at w 8 um, d 68.3 um), so the four-cell shunt spiral sized at 182.1 pH would have had about 164 pH and put the output resonance near 31.5 GHz.
     - high
     - L is now the sum of the closed octagon turns (bar self inductance and the exact mutual of a regular octagon's sides), the mutual of two turns, less the gap that the feed lines leave in the innermost turn, plus the feed-line pair and its coupling to the turns, in Tcl and in ngspice alike and still a function of w, s, d and nr_r (doc/passives.rst). nr_r above 2 is refused.
     - tests/passives.test: passives-neumann-range at w 5 um, d 29.25 um and w 8 um, d 68.3 um (one turn) and w 12 um, d 200 um (two turns), 0.44 % at most apart from the sum, with passives-neumann-range-past 5.5 % above and below, which must fail and do; passives-loop-hand (the closed turn against a circular loop of the octagon's area, 228.8 against 222.7 pH); passives-neumann-one-turn passes now. Over 38 geometries (``tclsh tests/passives_figures.tcl grid``) the worst ratio is 0.9956 for one turn and 0.9848 for two. Spiral cell (``signoff sim signoff/cells.toml spiral``, every corner, extracted): Leff 292.4 to 252.4 pH, Q 23.1 to 21.5, SRF 99.1 to 107.6 GHz. Miss: passives-default-estimate, the model against the kit's lEstim of 33.303 pH, a fixed default that computes nothing (24.1 pH for the turns of the default spiral, 24.4 pH by the sum).
   * - 2
     - Spiral and line resistance at DC. The series R of inductor2 and tm2_line was the 30 GHz value at DC as well, 1.33 against 0.44 ohm for the four-cell shunt spiral, so the VCC feed at 95 mA dropped 0.13 V instead of 0.04 V.
     - high
     - R is the DC sheet resistance over the drawn length in series with a skin branch (2 dR in parallel with dR/(pi f0)), whose inductance comes out of the series L, in both models.
     - passives-r-dc-spice and passives-r-rf-spice (ngspice against hand figures from drawn length, sheet resistance and skin depth: 0.5744 against 0.5745 ohm at DC and 1.724 against 1.626 ohm at 29.75 GHz for w 8 um, d 100 um, and 0.110 and 0.330 against 0.311 ohm for a 100 x 10 um line), each with a case just past its limit; passives-spice-elements holds every element of both subcircuits to the Tcl model. The four-cell feed (w 8 um, d 70.2 um as the tool sizes it on the current data) drops 41.7 mV at 95 mA (42.0 mV at d 71.0 um on the data before the strip rows) (``tclsh tests/passives_figures.tcl``, doc/passives.rst).
   * - 3
     - Metal1 on the cell's out path. Metal1 off the Q2 collector strip is rated 14.8 mA against 23.6 mA at the top of the power sweep, and no test checked it.
     - medium
     - The out stack was widened (a 9.1 um Via1 to Via4 rail, a 10.2 um pad), and ``make vias`` measures the narrowest cross-section of every metal level and the cuts of the out, vss and bias paths. The grounded Metal2 shield over the Q2 collector strip gave way to a row of 36 Via1 wholly on the strip under out Metal2, and the Metal1 sheet above the strip takes one row of 36 Via1 at the rail, so the two paths share the current about evenly by hand calculation (12.6 mA in the strip row, 12.1 mA in Metal1 across the strip's edge, at 24.7 mA). The Q1 collector (mid) has the same two rows. Out to mid rose from 0.98 to 2.58 fF, which cut mu with the loop to 1.0038 at fast_low on the 9 um bypass; a 7.5 um bypass brings it to 1.022 (1.018 before), and the CE Vce peak rises from 1.17 to 1.25 V.
     - tests/vias.test on the built cell: vias-cell-design (out holds 24.7 mA, weakest 28.8 mA in the two rows of Via1 and in Via2 to Via4), vias-cell-out-levels, vias-cell-vss, vias-cell-bias, a current just past the weakest place of each path, vias-cell-strip-edge (a copy without the strip row fails with Metal1 at 14.80 um), and drawn cases of necks, terminal edges and bad input. ``make vias`` is part of ``make test`` again. The ohmic division is a hand figure in the cascode cell's description (section Current density), because the check takes the most favourable one; the mid rows are counted from the drawing, because the check cannot start on a label that lies on a terminal. Rows mu_loop and vce_peak of signoff/cells.toml hold the cost: 1.022 and 1.25 V at fast_low (``taskset -c 2-7 signoff run signoff/cells.toml``, SIGNOFF PASS).
   * - 4
     - The cell's power bench load. Its 1.279 nH shunt did not resonate the measured Cout, so the collector saw about 96 + j48 ohm, not the 120 ohm its comment claimed.
     - low
     - lshunt resonates the Cout of the technology data at typical with the DC block's share, and the bench prints the Cout it sees and the load at the collector.
     - tests/benches.test: benches-power-load-hand, benches-power-cout, benches-power-load-past-high and -low, benches-power-lshunt-measured and -lshunt-past. lshunt is 871 pH for the 32.64 fF of the current data at typical (846 pH for 33.62 fF before the strip rows of case 3), and the bench reads 120.00 - j0.94 ohm at the collector there, as a hand calculation from the cout_ff it prints gives. The cell's Psat at slow_low is 10.50 dBm with a peak PAE of 30.3 % (``taskset -c 2-7 signoff run signoff/cells.toml``, SIGNOFF PASS), against 10.53 dBm and 30.1 % before the strip rows and 10.24 dBm and 28.2 % with the earlier load on the oscillating chain.
   * - 5
     - Technology data on the stand-in. The load-pull's bias stand-in set a cell current 8 % above the chain's at slow_low (8.97 against 8.27 mA).
     - medium
     - The stand-in holds the bias and cas lines at the chain's operating point of each corner, from the chain's dc bench with four cells, trimmed in three short operating-point runs, and each line is decoupled by 0.6 pF as CB and CC decouple them in the chain. Every load-pull run prints its own operating point, and a cell more than 0.5 % or 2 mV off stops the run.
     - ``make characterise-check`` at slow_low on the chain itself: 10.59 dBm at 62.6 + j55.8 ohm on the chain against 10.67 dBm at 63.1 + j56.4 ohm on the stand-in, 0.08 dB and 0.9 % apart (limits 0.2 dB and 5 %); on the layout with the strip rows of case 3, 10.56 dBm at 62.13 + j56.67 ohm on the chain against 10.69 dBm at 60.70 + j56.02 ohm, 0.13 dB and 1.9 % apart (``taskset -c 2-7 tclsh benches/characterise/chain_check.tcl``, 528 s). With the DC point alone matched and no decoupling on cas it was 0.48 dB and 14 % apart, because the cascode base's termination sets Cout. tests/characterise.test holds the stand-in's voltages to a hand calculation, each limit just inside and just past, and bad chain figures, which must stop the run. The data was taken again on the widened out stack, with the lload grid from 410 pH where one best point had reached the edge (344 load-pull and 30 operating-point runs, 8 at once, 633 s, doc/characterisation.rst): one cell at slow_low gave 10.67 dBm into 61.5 + j56.3 ohm with a Cout of 35.6 fF, against 10.37 dBm, 67.3 + j57.6 ohm and 38.7 fF on the former stand-in. On the layout with the strip rows (641 s) it gives 10.69 dBm into 60.7 + j56.0 ohm with 34.6 fF.
   * - 6
     - The cost of the cells sign-off. The long power bench at six corners took about 12 minutes of a 2-core CI.
     - high
     - The cells sign-off runs the power bench at 0.5 ps and 25 periods a step. The review's 15 periods read Psat 0.124 dB above the long form at slow_low, and 20 periods 0.098 dB, too near the 0.1 dB limit. ``make power-long`` keeps the long form (0.25 ps, 30 periods).
     - At slow_low the short form reads 10.582 dBm and 30.35 % against 10.532 dBm and 30.39 % for the long form (``make signoff-cells`` and ``make power-long``, one core: 77 s against 152 s a run), on 772 pH before CM; on the bench before the strip rows of case 3 (846 pH, with CM) the short form read 0.041 dB above and 0.05 points below the long form at slow_low, and within 0.07 dB and 0.17 points at every corner; on the final bench (871 pH) 0.035 dB above and 0.04 points below at slow_low, and within 0.07 dB and 0.21 points at every corner (``taskset -c 2-7 signoff run signoff/cells.toml`` and ``signoff sim signoff/cells.toml power -D power_deck=build/power_long/power.sp``). The whole CI (``.ci/run`` on a fresh clone with an empty HOME) took 6 min 41 s on 8 cores and 13 min 9 s pinned to 2 cores with taskset before these repairs (commit 130bca1, cells sign-off spec step 246 s and 630 s), and 6 min 24 s and 12 min 6 s after them (commit f7f1abe, 110 s and 461 s), with the ring bench and the new tests added.
   * - 7
     - Small ones. The ic_spread row's reason said that the bias chain was not built. The kit's PCell library writes fixed-name files into the system temporary folder, and two KLayout runs that started together crashed a test.
     - low
     - The reason now says why the row is set at typical_low. Every KLayout run of the project gets a TMPDIR of its own, which the kit's library honours (it takes Python's temporary folder, and a traced run writes its modules there).
     - signoff/cells.toml, README.md (section Set-up and use).
   * - 8
     - The bias and cas lines oscillate. Found in the power bench while repairing its load: with four cells on the extracted chain, and no RF drive, the bias line swings 0.174 to 0.176 V peak to peak and cas about 0.1 V at 1.1 to 1.8 GHz, sustained over 30 ns at typical, and at every corner with drive. The helper loop (reference, its cascode, ref, QH, the bias line and RB1 to RB4 back to the reference bases) has three poles close together and little phase margin, and the 1.84 fF from QH's collector track to the reference-base track closes a second path. The mu rows look at the RF ports and miss it, and the fast_high power figures depended on where the swing fell in each step.
     - high
     - CM, a cap_cmim of 14 x 14 um (0.296 pF at typical) from ref to the reference bases, makes the reference a Miller integrator with the helper loop's dominant pole at 0.3 to 5 MHz. The chain's operating point does not move (bias and cas within 1 uV at every corner). Moving QH's collector track away from the reference-base track is left for the next redraw of the chain.
     - Row ring of bias_chain in signoff/cells.toml (bench chain_ring: a 200 uA, 100 ps kick into the bias line with four cells and no RF drive, the greater peak-to-peak swing of bias and cas over the last 5 ns, at most 1 mV) at every corner: 123 to 219 mV on the chain without CM, 0.0018 to 0.0063 mV with it (``signoff sim signoff/cells.toml chain_ring`` and ``signoff run signoff/cells.toml``). The measure benches/bias_chain/ring.tcl with tests/ring.test (a ringing and a quiet test circuit run through the deck, the greater of the two lines in both orders, 1.001 and 0.999 mV against the limit, bad input). Loop gain by Tian's method on the extracted netlists (runs not committed): 6.4 to 15.9 dB where the phase reaches -180 degrees without CM, a phase margin of 81 to 88 degrees with it. With the lines quiet the cell's Psat at fast_high reads 13.29 instead of 12.02 dBm at the earlier lshunt of 772 pH, and 13.25 dBm at the final 846 pH, where the long and short power forms agree within 0.07 dB at every corner.
   * - 9
     - mu above 100 GHz. Found while restoring mu with the loop after case 3: the loop bench's deck swept to 200 GHz gives mu = 0.908 at 149 GHz at fast_low and 0.949 at 140 GHz at typical with the 15 pH loop, and 0.986 near 200 GHz at fast_low without it; the layout before case 3 gave 0.927 at 186 GHz. The rows of the specification end at 100 GHz, so no row sees it.
     - medium
     - Not repaired in the cell. Whether the cell can oscillate there depends on the driver's terminations above 100 GHz, which the driver's own benches will show.
     - None yet: a probe on the netlists of ``taskset -c 2-7 signoff run signoff/cells.toml`` (the loop deck with its sweep to 200 GHz, not committed), named in the cascode cell's description (section Stability). The driver's sp bench (issue 15) is where a wider sweep belongs.

Review of the driver's topology before sizing
---------------------------------------------

One fresh reviewer read the specification, the plan and the writer's first topology of the VSAT driver, and worked these cases at slow_low and fast_high on a stand-in cell of its own (an npn13G2 Nx 8 cascode at about 9 mA with ideal bias) and by hand, before any size was fixed. Its stand-in's Zin and Cout differ from the cell's (28.5 - j30.8 against 24.6 - j20.9 ohm), so its simulated figures show trends.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The input L section the wrong way round. With CIN in series at RFIN and LIN from sin to ground, the resistance at RFIN cannot exceed the parallel resistance at sin, 10.6 ohm from Zin/4 or 6.2 ohm with the splitter's lines; the best S11 over a grid of CIN and LIN is -3.7 dB without the lines and -2.2 dB with them (hand), -2.8 and -3.2 dB on the stand-in at slow_low and fast_high.
     - high
     - LIN stands from RFIN to ground, at the 50 ohm side, and CIN in series from RFIN to sin (the writer drew it so on its own as well).
     - tests/writer.test (writer-input-match, the section against a hand calculation); S11 at most -12.02 dB at every corner on the written schematic (``taskset -c 2-5 signoff run signoff/vsat_driver.toml``, the driver's description, section Results).
   * - 2
     - S11 across corners with the section of case 1: -14.5 dB at slow_low and -15.7 dB at fast_high by hand with the capacitor corners and the stand-in's Zin spread, -12.0 and -12.8 dB with a 15 to 25 % Zin error.
     - medium
     - The section is sized at slow_low with the splitter in the model, and S11 is held at every corner.
     - Row s11 on the schematic at every corner: -12.07 dB at slow_low and -12.02 dB at slow_high, the least margin 2.0 dB. The RLC netlist is pending (viocomb:extraction:rlc).
   * - 3
     - The sizing ignores the tree's line inductance, about 100 pH per cell (j18.7 ohm). The input sized without the lines gives S11 -6.9 dB at slow_low (hand); the shunt spiral of 162.9 pH from Zopt/4 gives each cell 60.7 + j74.7 ohm instead of Zopt, and the load at cmb for Zopt at the cells asks about 182 pH and 20.9 ohm.
     - high
     - The writer carries Zin up the splitter and Zopt back down the combiner through the line model (end capacitances included) before it sizes the matches and the spiral: 6.03 - j0.77 ohm at sin, and a root load of 13.04 + j9.63 ohm at cmb, which asks 146.0 pH and RA 20.16 ohm.
     - tests/writer.test: writer-input-match and writer-output-shunt against hand calculations of the tree in the test, with the sizes without the lines (478.6 fF, 162.89 pH) as fails.
   * - 4
     - mu cannot see the feed. On the stand-in mu is 1.0127 at 1 GHz for every supply inductance, CBYP, CDAMP and RDAMP tried: COUT isolates cmb from port 2 at low frequency, so mu there is about 1/abs(S22), which LOUT's loss sets; an ideal VCC shorts CDAMP and RDAMP out.
     - medium
     - LOUT stays a shunt element. The feed is left to a node check with a supply inductance, not to mu.
     - The driver's description, section Stability: mu 1.0217 at 1 GHz at every corner on the schematic. The feed check of the odd bench (issue 17, the driver's description, section Odd modes): with 1 nH on VCC, vfeed's reactance crosses zero once, at 1.45 to 1.63 GHz with 6.88 to 7.10 ohm, at every corner on the schematic (``signoff sim signoff/vsat_driver.toml odd``), against 1.67 GHz and 7.19 ohm by hand (test odd-driver-written).
   * - 5
     - The feed resonates undamped with a supply inductance: 1 nH with CBYP 3 pF at 2.5 GHz (slow_low) with 704 ohm at cmb, Q about 38, on the stand-in; damped to 4.0 ohm by CDAMP 30 pF with RDAMP 3 ohm. No crossing with negative resistance on the stand-in, only because its cells' conductance at cmb stays positive.
     - medium
     - CDAMP ten times CBYP and RDAMP from rsil near the characteristic impedance: 39.22 pF and 6.25 ohm for CBYP 3.92 pF.
     - tests/writer.test (writer-feed, writer-rsil). The feed check of case 4: RDAMP with CDAMP damps the resonance with 1 nH to 6.88 to 7.10 ohm at vfeed, and no crossing of the feed has negative resistance at any corner on the schematic.
   * - 6
     - CBYP stands in series with LSH at RF: 3 pF is -j1.8 ohm against 30.5 ohm, about 6 % of the spiral's reactance.
     - low
     - The spiral is drawn a twentieth above the parallel form's L, the share of CBYP (146.0 pH becomes 153.3 pH).
     - tests/writer.test (writer-output-shunt).
   * - 7
     - The feed's DC drop and current: 95 mA through the spiral and the feed at fast_high; 8 um of TopMetal2 is rated 128 mA. The vias at each cell's out port (about 24 mA) were not checked.
     - low
     - The spiral drops 40.0 mV at 95 mA at DC, the feed line 2 mV. The vias go with the driver's layout.
     - The driver's description, section Circuit. Not built yet: viocomb:layout:driver.
   * - 8
     - An odd mode of the halves at the collectors: 2 x 39 pH and 2 x 10.95 pH against 34.6 fF resonate near 86 GHz (hand); the stand-in's snubber damped it.
     - medium
     - The odd-mode bench runs it with the real R4 and C4; odd-mode resistors between branch ends are the remedy if a crossing shows.
     - The odd bench with the cells' R4 and C4 (issue 17, the driver's description, section Odd modes): no crossing at the collectors in the pair or half pattern from 1 to 100 GHz at any corner on the schematic. The half mode at the collectors resonates at 103.9 GHz with Q 5.9 and 369 ohm at typical, above the hand estimate and the sweep (the bench's ac swept from 50 to 150 GHz, test odd-driver-decay), and the kick at the collectors rings at it and decays by 16.22 dB a period of 29.75 GHz at typical, against 16.23 dB from that Q.
   * - 9
     - The shared bias and cas lines under drive, and the chain on the VCC pin with the 95 mA feed: the 85 fF cascode-base bypass is a weak RF ground, so one line ties the four cascode bases together, and the rectified base currents droop the line (about 27 mV through 200 ohm by hand).
     - medium
     - To be held by the driver's power sweep with all four cells driven (bias and cas at the top step against their quiescent values) and by the odd-mode bench.
     - The driver's power bench, all four cells driven (doc/vsat_driver.rst, section Power): at +6 dBm the cas line falls by 36 to 50 mV from its quiescent value (49.7 mV at slow_low) and the bias line by 1.6 to 4.1 mV, over the last ten periods of the top step, ``signoff sim signoff/vsat_driver.toml power``. The cells still meet Psat at every corner. The odd bench (the driver's description, section Odd modes): in the pair and half patterns the shared cas line carries no current, so each cascode base sees its own R3 beside the device, 1.20 to 1.30 ohm without a crossing from 1 to 100 GHz at every corner on the schematic. The line's own inductance waits for the RLC netlist (viocomb:extraction:rlc).
   * - 10
     - Iq: four cells at 9.25 mA and the chain at 3.03 mA give 40.03 mA at fast_high, over the 40 mA stretch row.
     - low
     - Left as it is: a stretch row. The written schematic draws 40.75 mA at fast_high.
     - Stretch row iq of the power bench: 40.75 mA at fast_high, 36.99 to 39.38 mA at the other corners (doc/vsat_driver.rst, section Power); the driver's description, section Results.
   * - 11
     - The output match's bandwidth: the L section's Q of 0.88 and the tank's loaded Q of 0.92 against a 1.7 % band, and a Cout spread of 9 %.
     - none
     - None needed.
     - S21 within 0.03 dB over the band at every corner on the schematic.
   * - 12
     - Peak PAE at slow_high. Found after this review by the driver's first power bench (issue 16, on a branch): on the written schematic peak PAE was 14.55 % at slow_high against the 15 % row, while Psat was 13.41 dBm at slow_low against 13 dBm. The power bench on main (0.5 ps, 40 periods a step) reads 14.27 % and 13.35 dBm. The writer sizes the output at slow_low, where Psat binds, and slow_high, with the highest supply and the least gain, is where PAE binds.
     - high
     - Repaired by rating every option at the drive on one load shared by the corners (review of the rating at the drive, case 18), which puts the VSAT driver's cells on 146 ohm in parallel with 650 pH (59.74 + j71.79 ohm), near the trial's. A trial on that branch with the output sized on slow_high's Zopt (63.49 + j69.56 ohm; RA 25.2 ohm, LSH d 64.42 um, COUT 11.89 um, LOUT d 106.76 um) raised peak PAE to 15.75 % at slow_high and Psat to 13.60 dBm at slow_low; peak PAE rose at every corner and Psat at every corner but fast_low, where it stayed at 16.05 dBm (``signoff sim signoff/vsat_driver.toml power --schematic`` on an edited copy of the netlist). 
     - The power bench at every corner on the driver written on the shared load (``signoff sim signoff/vsat_driver.toml power``): peak PAE 15.19 % at slow_high, 17.17 % at slow_low and 19.65 to 23.84 % at the other corners, Psat 13.50 dBm at slow_low; before, 14.27 % at slow_high. The pending row vsat_driver:spec:pae/schematic is dropped.

Review of the rating at the drive and the writer's options
----------------------------------------------------------

A power sweep of the written four-cell driver gave 13.44 dBm at +6 dBm and slow_low against the explorer's 16.30 dBm, and 14.39 % peak PAE at slow_high: the explorer had rated each cell at its own +6 dBm load-pull point, while in the block each cell gets about -0.7 dBm. The plan was changed to rate every option at the drive its cells receive, and one reviewer worked these cases by hand against the technology data and the measured runs (issue 21).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The pick's margin is smaller than the prover's tolerance: Psat picked with 1 dB of margin but proved within 1.5 dB, and PAE picked with none but proved within 30 %.
     - high
     - Each picked field keeps a margin no smaller than the prover's tolerance: Psat 1 dB, peak PAE 15 % relative, and the prover holds both to those tolerances.
     - tests prover-psat-limit and prover-pae-limit at 1 dB and 15 % in both signs; the explorer's Psat target of psat_dbm + 1 dB and PAE target of 1.15 pae_pct (tests explore-margin-past, drive-margins-orders). ``bin/viocomb prove`` at slow_low, slow_high and typical on the driver written at the drive: Iq and the resonance within, Psat 1.75 to 2.43 dB and peak PAE 46 to 76 % past, a listed miss (prover-vsat-power); the cells of the written driver give about 2 dB less than the load-pull cell at the same drive and load, which is not explained yet.
   * - 18
     - Two binding corners, one drawn load: Psat binds at slow_low and peak PAE at slow_high, whose best loads differ, and data that keep only each corner's best load rate each field on a load that is not drawn.
     - high
     - The technology data keep Po, Pin and the supply current for every grid load at every corner and drive; an option is rated at all corners on one shared load, the one of the largest least margin over Psat and peak PAE, and the writer draws that load.
     - The drive tables (Characterisation, section Drive tables) and ``lib/viocomb/drive.tcl``; tests drive-margins-orders and drive-choose-orders (either field the smaller, both orders of corners and loads), explore-hand-cascode-tree (the shared load's Psat and PAE at slow_low by hand from the table). The VSAT driver is rated and written on 146 ohm in parallel with 650 pH; on its schematic peak PAE is 15.19 % at slow_high and Psat 13.50 dBm at slow_low, both rows met (doc/vsat_driver.rst, section Power).
   * - 19
     - Drives outside the characterised sweep: the block's first step puts each cell below -20 dBm, and a cascade can drive its output cells above +6 dBm.
     - high
     - The load-pull runs to +12 dBm a cell; below -20 dBm a cell is read as linear from the -20 dBm entry; a drive above the data fails that option with the drive named, not the tool.
     - tests drive-at-ends (linear below -20 dBm), drive-at-above (0.01 dB past +12 dBm fails, at it does not), drive-block-cascade-above; in the VSAT table one cell before one cell drives its output cell at 12.03 dBm and fails with the drive named while the tool goes on.
   * - 20
     - The CI budget adds to 73 minutes on 2 cores, and a short driver power bench of 97 s a corner with 40 samples needs about 22 minutes of the driver line alone.
     - high
     - The budget is re-based on measured costs to 50 minutes; the driver's short power bench takes at most 30 s a corner on one core and is held within 0.1 dB and 0.5 points of the long form.
     - The driver's short power bench: 20 periods a step and 40 at the top three steps, 31.4 s for slow_low on one core of a loaded machine (the target is 30 s), within 0.081 dB and 0.09 points of the long form and 0.036 dB and 0.04 points of the thermally held form (``make driver-power-long``, ``make driver-power-hold``). CI times on 8 cores and pinned to 2 are in the closing notes, step by step from ``make test``'s own step times.
   * - 21
     - The PAE corner is missing away from 29.75 GHz: slow_high is characterised only at 29.75 GHz.
     - medium
     - The band data add slow_high at the same frequencies; an option whose binding corner has no data fails with the corner named.
     - ``make characterise-band`` with slow_high at every frequency and drive tables at slow_low, typical and slow_high; test explore-command-upper-band rates 35 to 36 GHz on them; test explore-binding-corner: drive data without slow_high fail every option naming the corner.

Cases on the built cells beyond the sign-off's runs
---------------------------------------------------

Cases found on the built cells and bias chain outside the runs that the sign-off makes (issue 28). None is repaired; the documents state each limit.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 22
     - Extracted cascode cells and bias chain in the written schematic, slow_low, 40 mismatch samples: yield fails on Psat.
     - high
     - Not repaired; the row binds at three corners and stays pending.
     - driver sign-off, mc at three corners
   * - 23
     - 85 C, ss and wcs, VCC 2.2 and 2.6 V: Psat and peak PAE miss their rows.
     - high
     - Not repaired; the specification's corners are at 27 C, as VSAT driver states.
     - no run at 85 C
   * - 24
     - VCC rising from 0 V in 10 ns: MP3C passes 1.2 V while cas charges.
     - medium
     - Not repaired; VCC rises no faster than the ramp bench's 20 us (VSAT driver, Ports).
     - no bench at 10 ns
   * - 25
     - IREF off, VCC 2.6 V: QH still carries the helper's current, Vce above vce_max of 1.6 V.
     - medium
     - Not repaired; stated in Bias chain, section sg13_lv stress.
     - no bench reads QH's Vce
