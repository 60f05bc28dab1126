# just past the Psat of eight cells of any option at slow_low (19.12 dBm)
name     too_much_power
band_ghz {29.5 30}
psat_dbm 19.2
gain_db  10
pae_pct  15
vcc_v    {2.2 2.6}
load_ohm 50
pavs_max_dbm 6
