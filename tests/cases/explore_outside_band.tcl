# the VSAT driver's requirement moved to 44 to 46 GHz, above the band data
name     outside_band
band_ghz {44 46}
psat_dbm 13
gain_db  10
pae_pct  15
vcc_v    {2.2 2.6}
load_ohm 50
pavs_max_dbm 6
