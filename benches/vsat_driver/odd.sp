vsat_driver odd modes: cell imbalance, odd-mode and feed impedances from 1 to 100 GHz, and an anti-phase kick
* RFIN and RFOUT in 50 ohm and VCC through 1 nH of supply inductance; every source and load is a bench element
vsupply supply 0 {vdd}
lsupply supply vcc 1n
iiref 0 iref 100u
rin rfin 0 50
rout rfout 0 50
xdut rfin rfout vcc iref 0 vsat_driver

* cell inputs
iin1 0 xdut.in_1 dc 0 ac 0
iin2 0 xdut.in_2 dc 0 ac 0
iin3 0 xdut.in_3 dc 0 ac 0
iin4 0 xdut.in_4 dc 0 ac 0

* bases, collectors and cascode bases, through bench nets b, out and cb
* a name that the netlist lacks leaves its bench net floating, which voids the run
vb1 b1 xdut.x1.b 0
vb2 b2 xdut.x2.b 0
vb3 b3 xdut.x3.b 0
vb4 b4 xdut.x4.b 0
vout1 out1 xdut.out_1 0
vout2 out2 xdut.out_2 0
vout3 out3 xdut.out_3 0
vout4 out4 xdut.out_4 0
vcb1 cb1 xdut.x1.cb 0
vcb2 cb2 xdut.x2.cb 0
vcb3 cb3 xdut.x3.cb 0
vcb4 cb4 xdut.x4.cb 0
ib1 0 b1 dc 0 ac 0
ib2 0 b2 dc 0 ac 0
ib3 0 b3 dc 0 ac 0
ib4 0 b4 dc 0 ac 0
iout1 0 out1 dc 0 ac 0
iout2 0 out2 dc 0 ac 0
iout3 0 out3 dc 0 ac 0
iout4 0 out4 dc 0 ac 0
icb1 0 cb1 dc 0 ac 0
icb2 0 cb2 dc 0 ac 0
icb3 0 cb3 dc 0 ac 0
icb4 0 cb4 dc 0 ac 0

* feed node
ifeed 0 xdut.vfeed dc 0 ac 0

* anti-phase kick, 2 fC into the collector of cell 1 and out of cell 3
ikick1 0 out1 dc 0 pulse(0 1m 10p 1p 1p 1p 1)
ikick3 out3 0 dc 0 pulse(0 1m 10p 1p 1p 1p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* each cell alone, its response at RFOUT over the band
foreach cell 1 2 3 4
  alter @iin{$cell}[acmag]=1
  ac lin 11 29.5g 30g
  wrdata imbalance_{$cell}.txt v(rfout)
  alter @iin{$cell}[acmag]=0
end

* pair pattern, cells 1 and 3 against 2 and 4
foreach node b out cb
  alter @i{$node}1[acmag]=1
  alter @i{$node}2[acmag]=1
  alter @i{$node}3[acmag]=1
  alter @i{$node}4[acmag]=1
  alter @i{$node}2[acphase]=180
  alter @i{$node}4[acphase]=180
  ac dec 200 1g 100g
  let z = (v({$node}1) - v({$node}2) + v({$node}3) - v({$node}4))/4
  wrdata pair_{$node}.txt z
  alter @i{$node}1[acmag]=0
  alter @i{$node}2[acmag]=0
  alter @i{$node}3[acmag]=0
  alter @i{$node}4[acmag]=0
  alter @i{$node}2[acphase]=0
  alter @i{$node}4[acphase]=0
end

* half pattern, cells 1 and 2 against 3 and 4
foreach node b out cb
  alter @i{$node}1[acmag]=1
  alter @i{$node}2[acmag]=1
  alter @i{$node}3[acmag]=1
  alter @i{$node}4[acmag]=1
  alter @i{$node}3[acphase]=180
  alter @i{$node}4[acphase]=180
  ac dec 200 1g 100g
  let z = (v({$node}1) + v({$node}2) - v({$node}3) - v({$node}4))/4
  wrdata half_{$node}.txt z
  alter @i{$node}1[acmag]=0
  alter @i{$node}2[acmag]=0
  alter @i{$node}3[acmag]=0
  alter @i{$node}4[acmag]=0
  alter @i{$node}3[acphase]=0
  alter @i{$node}4[acphase]=0
end

* feed node with the supply inductance
alter @ifeed[acmag]=1
ac dec 200 1g 100g
let z = v(xdut.vfeed)
wrdata feed.txt z
alter @ifeed[acmag]=0

* kick, read as the difference of cells 1 and 3, in which the even mode cancels
tran 0.25p 220p 0 0.25p
let d = v(out1) - v(out3)
linearize d
wrdata kick.txt d
.endc
.end
