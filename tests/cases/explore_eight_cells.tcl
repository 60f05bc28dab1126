# more power than four cells give with the margin (15.40 dBm at slow_low), so eight are rated for the pick
name     eight_cells
band_ghz {29.5 30}
psat_dbm 15.9
gain_db  10
pae_pct  15
vcc_v    {2.2 2.6}
load_ohm 50
pavs_max_dbm 6
