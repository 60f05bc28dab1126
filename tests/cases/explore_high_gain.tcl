# the VSAT driver's requirement with more gain than one stage of cascode cells gives
name     high_gain
band_ghz {29.5 30}
psat_dbm 13
gain_db  20
pae_pct  15
vcc_v    {2.2 2.6}
load_ohm 50
pavs_max_dbm 6
