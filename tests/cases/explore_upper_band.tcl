# the VSAT driver's requirement moved to 35 to 36 GHz, inside the band data
name     upper_band
band_ghz {35 36}
psat_dbm 13
gain_db  10
pae_pct  15
vcc_v    {2.2 2.6}
load_ohm 50
pavs_max_dbm 6
