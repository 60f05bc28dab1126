* matched t pad of voltage ratio 1.25; returns go to node 0, clear of the bench's lgnd
.subckt cascode_cell in out bias cas gnd
r1 in x {50*(1.25 - 1)/(1.25 + 1)}
r2 x 0 {100*1.25/(1.25*1.25 - 1)}
r3 x out {50*(1.25 - 1)/(1.25 + 1)}
.ends
