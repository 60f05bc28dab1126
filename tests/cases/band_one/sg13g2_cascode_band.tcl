# one frequency, which cannot be interpolated
set sg13g2_cascode_band {
    reference_ghz 29.75
    frequencies {
        28 {
            corners {
                slow_low {
                    po_dbm 11.0 pin_dbm 6.0 gp_db 5.0 gp_ss_db 15.0 pae_pct 20.0 pae_peak_pct 30.0 eff_pct 35.0
                    icc_ma 16.0 vmax_v 1.6 imax_ma 20.0 zopt_ohm {60.0 50.0} zin_ohm {25.0 -20.0} cout_ff 36.0
                    ic_quiescent_ma 8.0
                }
            }
        }
    }
}
