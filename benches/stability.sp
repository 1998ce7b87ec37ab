stability: common-mode and follower loop gains
.include ../spice/biquad.spice
.include ../spice/filter.spice
.include ../spice/replica.spice

* supply, common-mode references and bias
vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 1.1
rvcm ref vcm 10k
cvcm vcm 0 20p
vrefr refr 0 0.9
rvcmr refr vcmr 10k
cvcmr vcmr 0 20p
ib1 vdd b1 2.5u
ib2 vdd b2 2.5u
ib3 vdd b3 2.5u
ib4 vdd b4 2.5u
ib5 vdd b5 2.5u
ib6 vdd b6 2.5u
ib7 vdd b7 2.5u
ib8 vdd b8 2.5u
ib9 vdd b9 2.5u
ib10 vdd b10 2.5u

* code 0
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0

* input held at the common mode through 200 ohm a side
vin in 0 1.1
rinp in inp 200
rinn in inn 200

* whole filter, as in the product
xf inp inn fp fn vcm b1 b2 b3 b4 b5 b6 b7 b8 d0 d1 d2 d3 d4 vdd vss filter
cwfp fp vss 10f
cwfn fn vss 10f

* output buffer and ADC load on node 2 of biquad 2
xbuf fp fn outp outn b9 vdd vss out_buffer
cadcp outp vss 2p
cadcn outn vss 2p

* replica in its integrate phase, code 0
* Both replica inputs sit on vcm, the common mode of vinp and vinn, because a
* differential input would integrate the bank to a rail at the operating point.
vrst rst 0 0
vint int 0 {vdd}
vchop chop 0 0
vhalf half 0 0
vpd pd 0 0
xrep vcm vcm vcm vcmr rst int chop half pd b10 rp rn d0 d1 d2 d3 d4 vdd vss replica

* common-mode breaks on node 1, vcmfb to cmg in gm1, gm2 and gm4
vc11 xf.xbq1.xgm1.cmg xf.xbq1.xgm1.vcmfb dc 0 ac 0
vc12 xf.xbq1.xgm2.cmg xf.xbq1.xgm2.vcmfb dc 0 ac 0
vc14 xf.xbq1.xgm4.cmg xf.xbq1.xgm4.vcmfb dc 0 ac 0
vc21 xf.xbq2.xgm1.cmg xf.xbq2.xgm1.vcmfb dc 0 ac 0
vc22 xf.xbq2.xgm2.cmg xf.xbq2.xgm2.vcmfb dc 0 ac 0
vc24 xf.xbq2.xgm4.cmg xf.xbq2.xgm4.vcmfb dc 0 ac 0
ic11 0 xf.xbq1.xgm1.cmg dc 0 ac 0
ic12 0 xf.xbq1.xgm2.cmg dc 0 ac 0
ic14 0 xf.xbq1.xgm4.cmg dc 0 ac 0
ic21 0 xf.xbq2.xgm1.cmg dc 0 ac 0
ic22 0 xf.xbq2.xgm2.cmg dc 0 ac 0
ic24 0 xf.xbq2.xgm4.cmg dc 0 ac 0

* common-mode breaks on node 2 (gm3 alone) and in the replica cell
vc13 xf.xbq1.xgm3.cmg xf.xbq1.xgm3.vcmfb dc 0 ac 0
vc23 xf.xbq2.xgm3.cmg xf.xbq2.xgm3.vcmfb dc 0 ac 0
vcr xrep.xgm.cmg xrep.xgm.vcmfb dc 0 ac 0
ic13 0 xf.xbq1.xgm3.cmg dc 0 ac 0
ic23 0 xf.xbq2.xgm3.cmg dc 0 ac 0
icr 0 xrep.xgm.cmg dc 0 ac 0

* follower break, shifter to feedback gate on one side of the damping cell
vf xf.xbq1.xgm2.gp xf.xbq1.xgm2.sp dc 0 ac 0
if 0 xf.xbq1.xgm2.gp dc 0 ac 0

.control
save v(xf.xbq1.xgm1.cmg) v(xf.xbq1.xgm2.cmg) v(xf.xbq1.xgm3.cmg) v(xf.xbq1.xgm4.cmg)
+ v(xf.xbq1.xgm1.vcmfb) v(xf.xbq1.xgm2.vcmfb) v(xf.xbq1.xgm3.vcmfb) v(xf.xbq1.xgm4.vcmfb)
+ v(xf.xbq2.xgm1.cmg) v(xf.xbq2.xgm2.cmg) v(xf.xbq2.xgm3.cmg) v(xf.xbq2.xgm4.cmg)
+ v(xf.xbq2.xgm1.vcmfb) v(xf.xbq2.xgm2.vcmfb) v(xf.xbq2.xgm3.vcmfb) v(xf.xbq2.xgm4.vcmfb)
+ v(xrep.xgm.cmg) v(xrep.xgm.vcmfb) v(xf.xbq1.xgm2.gp) v(xf.xbq1.xgm2.sp)
+ vc11#branch vc12#branch vc13#branch vc14#branch vc21#branch vc22#branch vc23#branch vc24#branch
+ vcr#branch vf#branch v(rp) v(rn) v(fp) v(fn) v(vcmr)

* check the operating point of the replica and the filter output
op
print v(rp) v(rn) v(fp) v(fn) v(vcmr)

* Each loop is broken on its own, with every other loop closed, so that no
* injection leaks into another loop's reading.

* node 1 of biquad 1, three cells, voltage then current
foreach k 11 12 14
  alter vc$k ac = 1
end
ac dec 20 10k 3g
let tv = -(v(xf.xbq1.xgm1.vcmfb) + v(xf.xbq1.xgm2.vcmfb) + v(xf.xbq1.xgm4.vcmfb))
+ / (v(xf.xbq1.xgm1.cmg) + v(xf.xbq1.xgm2.cmg) + v(xf.xbq1.xgm4.cmg))
set voltage = $curplot
foreach k 11 12 14
  alter vc$k ac = 0
  alter ic$k ac = 1
end
ac dec 20 10k 3g
let returned = -(i(vc11) + i(vc12) + i(vc14))
let ti = -returned / (returned + 3)
let tv = {$voltage}.tv
wrdata cmfb_biquad1_node1.txt real(tv) imag(tv) real(ti) imag(ti)
foreach k 11 12 14
  alter ic$k ac = 0
end

* node 1 of biquad 2, three cells
foreach k 21 22 24
  alter vc$k ac = 1
end
ac dec 20 10k 3g
let tv = -(v(xf.xbq2.xgm1.vcmfb) + v(xf.xbq2.xgm2.vcmfb) + v(xf.xbq2.xgm4.vcmfb))
+ / (v(xf.xbq2.xgm1.cmg) + v(xf.xbq2.xgm2.cmg) + v(xf.xbq2.xgm4.cmg))
set voltage = $curplot
foreach k 21 22 24
  alter vc$k ac = 0
  alter ic$k ac = 1
end
ac dec 20 10k 3g
let returned = -(i(vc21) + i(vc22) + i(vc24))
let ti = -returned / (returned + 3)
let tv = {$voltage}.tv
wrdata cmfb_biquad2_node1.txt real(tv) imag(tv) real(ti) imag(ti)
foreach k 21 22 24
  alter ic$k ac = 0
end

* node 2 of biquad 1, gm3 alone
alter vc13 ac = 1
ac dec 20 10k 3g
let tv = -v(xf.xbq1.xgm3.vcmfb) / v(xf.xbq1.xgm3.cmg)
set voltage = $curplot
alter vc13 ac = 0
alter ic13 ac = 1
ac dec 20 10k 3g
let returned = -i(vc13)
let ti = -returned / (returned + 1)
let tv = {$voltage}.tv
wrdata cmfb_biquad1_node2.txt real(tv) imag(tv) real(ti) imag(ti)
alter ic13 ac = 0

* node 2 of biquad 2, gm3 alone with the buffer and ADC load
alter vc23 ac = 1
ac dec 20 10k 3g
let tv = -v(xf.xbq2.xgm3.vcmfb) / v(xf.xbq2.xgm3.cmg)
set voltage = $curplot
alter vc23 ac = 0
alter ic23 ac = 1
ac dec 20 10k 3g
let returned = -i(vc23)
let ti = -returned / (returned + 1)
let tv = {$voltage}.tv
wrdata cmfb_biquad2_node2.txt real(tv) imag(tv) real(ti) imag(ti)
alter ic23 ac = 0

* replica cell on its bank through the output switches
alter vcr ac = 1
ac dec 20 10k 3g
let tv = -v(xrep.xgm.vcmfb) / v(xrep.xgm.cmg)
set voltage = $curplot
alter vcr ac = 0
alter icr ac = 1
ac dec 20 10k 3g
let returned = -i(vcr)
let ti = -returned / (returned + 1)
let tv = {$voltage}.tv
wrdata cmfb_replica.txt real(tv) imag(tv) real(ti) imag(ti)
alter icr ac = 0

* follower loop of the damping cell
alter vf ac = 1
ac dec 20 10k 3g
let tv = -v(xf.xbq1.xgm2.sp) / v(xf.xbq1.xgm2.gp)
set voltage = $curplot
alter vf ac = 0
alter if ac = 1
ac dec 20 10k 3g
let returned = -i(vf)
let ti = -returned / (returned + 1)
let tv = {$voltage}.tv
wrdata follower.txt real(tv) imag(tv) real(ti) imag(ti)
.endc
.end
