kind = "analog"

[[corner]]
name = "typical"
process = "tt"
hbt = "typ"
res = "typ"
cap = "typ"
vdd = 2.4
temp = 27

[[corner]]
name = "slow_low"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
temp = 27

[[bench]]
name = "dc"
