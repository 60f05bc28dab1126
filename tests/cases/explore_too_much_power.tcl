# just past the Psat of eight cells of any option, the least over the corners (18.95 dBm)
name     too_much_power
band_ghz {29.5 30}
psat_dbm 19.0
gain_db  10
pae_pct  15
vcc_v    {2.2 2.6}
load_ohm 50
pavs_max_dbm 6
