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
     - Cell row psat (at least 9.5 dBm at slow_low into 120 ohm) in signoff/cells.toml, power bench on the bias chain: 10.25 dBm (``make test``). The load-pull of the reference cell at slow_low gives 10.37 dBm into its optimum load on the stand-in (``make characterise``, doc/characterisation.rst). The driver power bench is pending (vsat_driver:spec:psat).
   * - 2
     - Bias chain polarity and ratio. IREF into an nmos diode gives a sink that cannot feed a grounded-emitter reference, a pmos turnaround puts 1.7 V on an sg13_lv device at 2.6 V, and one multi-emitter reference does not average the per-instance spread.
     - high
     - IREF is sourced into the chip, an nmos mirror draws from a pmos mirror, rppd resistors or cascodes take the rest of VCC, and the reference is built from separate unit instances with a scaled ballast and a beta helper.
     - The cell bias_chain (doc/bias_chain.rst) in signoff/cells.toml: rows lv_stress (0.684 to 0.946 V at the operating point), lv_stress_ramp (1.019 to 1.045 V over the VCC and IREF ramps with IREF off at 2.6 V) and ic_cell (8.27 to 9.25 mA a cell, window 8.0 to 10.0 mA), all at every corner on the extracted netlists (``make test``); the stress measure benches/bias_chain/stress.tcl with tests/stress.test (a hand calculation, 1.19 and 1.21 V against the row, the greatest found wherever it sits, missing and garbled inputs). The reference is two separate Nx = 1 instances with four copies of R1 as its ballast. The driver's own row is pending (vsat_driver:spec:lv_stress).
   * - 3
     - Line inductance missing from every netlist. A 100 to 150 um TopMetal2 branch adds 30 to 50 pH in series with a base of about 10 - j20 ohm, so the RC netlist shows a match the silicon does not have.
     - high
     - Each branch is an instance of the project's line model with lvs_ignore=short, and an RLC netlist carries it besides the signed-off RC netlist.
     - Line model ``tm2_line`` (models/tm2_line.lib) with R and L from the same bar expressions as the spirals, and its symbol cells/tm2_line.sym with lvs_ignore=short: test passives-line-netlist shows the design netlist keeping the instance and the LVS netlist shorting its nets; passives-spice-line holds ngspice to the Tcl figures (65.5 pH and 0.33 ohm at 30 GHz for 100 x 10 um). The RLC netlist and its benches are not built yet (viocomb:extraction:rlc); the extraction script keeps its cut step apart for it.
   * - 4
     - Odd-mode instability is invisible to mu and to the S-matrix, because the junctions are virtual grounds for anti-phase modes.
     - high
     - The odd bench injects anti-phase currents at bases, collectors and cascode bases with the real combiner and counts unstable crossings, with a kicked transient.
     - Not built yet: viocomb:benches:odd, vsat_driver:spec:odd_stability.
   * - 5
     - Lo4 sized by the series form Im(Zopt)/w is 1.4 to 1.8 times too small and resonates at 35 to 40 GHz; a Zopt compared by magnitude passes a conjugated Zopt.
     - high
     - The shunt spiral is sized from the parallel form, and Zopt is compared as a complex value.
     - tests/equations.test: equations-shunt-parallel-hand (four cells' Zopt 16.82 + j14.41 ohm gives 182.1 pH in parallel form against 77.1 pH in series form), equations-lo4-trend (29.2, 58.4 and 116.7 pH from Table 6.6, ratio 2.000), equations-zopt-1, -2 and -4 (Zcell/Q against the load-pull, 0.0, 2.3 and 5.5 % at slow_low) with equations-zopt-conjugate and equations-zopt-factor-two, which must fail and do. The comparisons with the driver's benches are not built yet (viocomb:tool:predictions).
   * - 6
     - A star of four cells in a row has outer branches one pitch longer, about 4 degrees, and a mirror XOR passes it.
     - medium
     - The explorer rates a star with its branch spread, and the layout check measures every branch length.
     - tests/classifier.test: the star with outer branches 4 degrees longer and the tree with one branch 3.5 degrees (50 um) longer are labelled asymmetric and odd-mode from their S-matrices in ngspice and scikit-rf (classifier-spice-combiner_star, classifier-skrf-combiner_tree_lengthened). The explorer's rating of the star and the layout symmetry check are not built yet (viocomb:tool:explorer, viocomb:layout:symmetry).
   * - 7
     - Faults that need not fail: a doubled shunt spiral may drop S21 by only 0.2 dB, and an inverted Zopt scaling changes nothing when the reference is the whole group.
     - medium
     - The expected effect is computed before a fault is named, the resonance frequency is predicted, and the reference is one cell with the scaling compared at N = 2 and 4.
     - The fault zopt_inverted in signoff/vsat_driver.toml (tests/faults/zopt_inverted.patch) is caught by equations-zopt-2 and -4: the inverted scaling puts two cells 3.9 times and four cells 15.2 times off the load-pull (``signoff run signoff/vsat_driver.toml``, faults PASS). The resonance frequency is predicted (29.98 GHz for the sized spirals) but not yet compared with an sp bench (viocomb:tool:resonance), and the doubled spiral waits for the driver (viocomb:fault:shunt_doubled).
   * - 8
     - Tolerances that miss a factor of 2, and spiral R compared with itself.
     - medium
     - Relative tolerances with cases just past them, and R against a hand calculation in the test.
     - Spiral R at 30 GHz against a hand calculation written in the test from drawn length, sheet resistance and skin depth (passives-r-hand, 1.66 against 1.77 ohm, within 15 %), each comparison with a case just past its limit (passives-within, passives-r-hand-past, passives-neumann-past, passives-spice-past), L against the partial-inductance sum over the drawn PCell (within 10 % at two turns; the one-turn case at w 8 um and d 100 um is 11.5 % apart and stays a listed miss, passives-neumann-one-turn). The shunt-spiral loss of four cells, x = 1/eta - 1, is 0.0377 by equation 6.14 and 0.0377 in ngspice with the inductor2 model (equations-shunt-loss-spice), and a doubled x fails (equations-shunt-loss-double). Miss: with the 0.02 floor a halved x (0.019) still passes at this x of 0.038, so equations-shunt-loss-half stays a listed miss; the floor catches a halved x only from x = 0.04 up.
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
     - The power bench prints the average out, vss and bias currents of the top step, and every via and wire on the cell's DC paths (out, mid, the vss return and the bias line) is sized from the current densities of the SG13G2 Process Specification, section 2.15, for 23.7 mA. The out path now has 60 cuts of each of Via1 to Via4, 18 TopVia1 and 4 TopVia2 (at least 24.0 mA a level). One place is still short: Metal1 from the Q2 collector strip is 14.8 um across, rated 14.8 mA, because the grounded Metal2 shield over the strip, which keeps out away from mid, leaves no room for Via1 there. The larger out stack costs mu with the 15 pH loop 1.024 to 1.0195. The spiral cell and the driver's VCC feed carry the rule for 95 mA in the row viocomb:cells:spiral.
     - Own layout check ``make vias`` (part of ``make test``) and its tests in tests/vias.test: weakest level Via1 to Via4, 24.0 mA for 23.7 mA. Miss: Metal1 at the Q2 collector, 14.8 mA against 23.6 mA, named in the cell description (section Current density) and not checked by any test. Cells sign-off ``make test``: SIGNOFF PASS with mu 1.059 and mu_loop 1.0195 at least.
