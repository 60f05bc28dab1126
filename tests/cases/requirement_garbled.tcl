name     vsat_driver
band_ghz {29.5 30
psat_dbm 13
