# Ka-band VSAT driver, as the locked specification sets it (signoff/vsat_driver.limits.toml)
name     vsat_driver
band_ghz {29.5 30}
psat_dbm 13
gain_db  10
pae_pct  15
vcc_v    {2.2 2.6}
load_ohm 50
# available input power at the top of the sweep, from the specification's psat row
pavs_max_dbm 6
