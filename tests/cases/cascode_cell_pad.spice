* matched t pad, voltage ratio 1.25
.subckt cascode_cell in out bias cas gnd
r1 in x {50*(1.25 - 1)/(1.25 + 1)}
r2 x gnd {100*1.25/(1.25*1.25 - 1)}
r3 x out {50*(1.25 - 1)/(1.25 + 1)}
.ends
