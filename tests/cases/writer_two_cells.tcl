# the VSAT driver's requirement with 11 dBm, which two cascode cells on a tree meet; the test writes them by name
name     two_cells
band_ghz {29.5 30}
psat_dbm 11
gain_db  10
pae_pct  15
vcc_v    {2.2 2.6}
load_ohm 50
pavs_max_dbm 6
