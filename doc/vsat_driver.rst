VSAT driver
===========

``vsat_driver`` is the Ka-band VSAT driver of the specification (29.5 to 30 GHz, Psat 13 dBm, gain 10 dB, PAE 15 %, VCC 2.2 to 2.6 V, 50 ohm): four cascode cells on a binary tree, as the explorer picks them (Tool, section Explorer), biased by one bias chain. The tool writes it (``bin/viocomb write specs/vsat_driver.tcl``, Tool, section Writer) into ``cells/vsat_driver.sch``, ``.sym`` and ``.params``, and ``make netlist`` turns the schematic into ``build/netlist/vsat_driver.spice``. The schematic is never edited by hand. It has no layout yet, so signoff holds its rows on the schematic, with the schematic netlists of the cascode cell and the bias chain inside it.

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
     - 2.2 to 2.6 V, to the collectors through the shunt spiral LSH and to the bias chain
   * - IREF
     - input
     - bias reference, 100 uA sourced into the pin
   * - GND
     - ground
     - the cells' rings, the chain and every return

Circuit
-------

The splitter joins the four cell inputs in pairs and then at sin, and the combiner joins the outputs at cmb, each branch a 10 um TopMetal2 line under the project's line model (43.66 um at the first level, 67.32 um at the second, from the cells' 47.32 um pitch). The output shunt spiral LSH runs from cmb to vfeed, which CBYP bypasses to ground together with the damping pair CDAMP and RDAMP, and a 20 um line joins vfeed to VCC. COUT in series and LOUT to ground match the 20.2 ohm that cmb presents to 50 ohm, and CIN in series with LIN to ground at RFIN match the splitter's 6.0 ohm. The elements, their equations and values are in Tool, section Writer.

LSH and the feed carry the average current of four collectors, about 95 mA at the top of the power sweep at fast_high. The spiral is 8 um of TopMetal2, rated 128 mA, and drops 40.0 mV at 95 mA at DC (0.4215 ohm, project model at d 66.44 um); the 20 um feed line adds 0.022 ohm.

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

signoff runs sp and dc at every corner (``signoff run signoff/vsat_driver.toml``); no row reads resonance, so it runs under ``signoff sim`` and in the test ``driver-resonance-written``.

Results
-------

Schematic netlists of the written driver, the cascode cell and the bias chain, from the run ``taskset -c 2-5 signoff run signoff/vsat_driver.toml`` (SIGNOFF OPEN: every row of the schematic met, the rows themselves open until the layout exists) and ``signoff sim signoff/vsat_driver.toml resonance --schematic``.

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
     - 13.51
     - -16.48
     - 1.0217
     - 39.38
     - 0.778
     - 36.88
   * - typical_low
     - 13.41
     - -16.51
     - 1.0217
     - 38.09
     - 0.873
     - 36.73
   * - slow_low
     - 12.16
     - -12.07
     - 1.0217
     - 36.99
     - 0.939
     - 35.76
   * - slow_high
     - 12.29
     - -12.02
     - 1.0217
     - 39.21
     - 0.785
     - 36.06
   * - fast_low
     - 14.69
     - -29.75
     - 1.0217
     - 39.10
     - 0.823
     - 37.78
   * - fast_high
     - 14.80
     - -29.13
     - 1.0217
     - 40.75
     - 0.684
     - 38.06

The limits are those of the specification: S21 at least 10 dB, S11 at most -10 dB, mu at least 1 from 1 to 100 GHz and at most 1.2 V on any sg13_lv device. S21 varies by at most 0.03 dB over the band at any corner. S11 keeps 2.0 dB of margin at the slow corners, where the cells' input resistance is highest. Iq is 40.75 mA at fast_high, over the 40 mA stretch row by 0.75 mA on the schematic (iq is read from the power bench, which is not built yet); four cells of the cells sign-off (9.25 mA each) and the chain (3.03 mA) give 40.02 mA.

Stability
---------

mu is 1.0217 at its least at every corner, at 1 GHz, 0.0217 above the row. At 1 GHz S21 is small and mu is close to 1/|S22|, which the loss of LOUT sets, so the margin says little about the feed: COUT isolates cmb from RFOUT at low frequency, and the ideal VCC source of the bench shorts CDAMP and RDAMP out (design review of the driver's topology, case 4). Swept to 200 GHz (the sp deck with 797 points, a probe at fast_low, typical and slow_low) the least mu stays at 1 GHz. The schematic cells lack the 15 pH cascode-base loop, with which the cell alone falls below 1 above 100 GHz (Cascode cell, section Stability). The feed's own resonance with a supply inductance, and the odd modes of the four cells, are the odd-mode bench's (issue 17).

Open
----

The layout of the driver, its extracted and RLC netlists, the power sweep, the odd-mode bench and the Monte Carlo row are not built; ``signoff/pending`` lists each.
