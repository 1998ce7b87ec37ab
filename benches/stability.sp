stability: common-mode and follower loop gains
.include ../spice/biquad.spice
.include ../spice/filter.spice

* supply, common-mode reference and bias
vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 1.1
rvcm ref vcm 10k
cvcm vcm 0 20p
ib1 vdd b1 2.5u
ib2 vdd b2 2.5u
ib3 vdd b3 2.5u
ib4 vdd b4 2.5u
ib5 vdd b5 2.5u
ib6 vdd b6 2.5u
ib7 vdd b7 2.5u
ib8 vdd b8 2.5u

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
xf inp inn outp outn vcm b1 b2 b3 b4 b5 b6 b7 b8 d0 d1 d2 d3 d4 vdd vss filter
cwop outp vss 30f
cwon outn vss 30f

* common-mode breaks, vcmfb to cmg in every cell on node 1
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

* follower break, shifter to feedback gate on one side of the damping cell
vf xf.xbq1.xgm2.gp xf.xbq1.xgm2.sp dc 0 ac 0
if 0 xf.xbq1.xgm2.gp dc 0 ac 0

.control
save all

* inject voltage into the common-mode loops
foreach k 11 12 14 21 22 24
  alter vc$k ac = 1
end
ac dec 20 10k 3g
let forward1 = v(xf.xbq1.xgm1.cmg) + v(xf.xbq1.xgm2.cmg) + v(xf.xbq1.xgm4.cmg)
let back1 = v(xf.xbq1.xgm1.vcmfb) + v(xf.xbq1.xgm2.vcmfb) + v(xf.xbq1.xgm4.vcmfb)
let forward2 = v(xf.xbq2.xgm1.cmg) + v(xf.xbq2.xgm2.cmg) + v(xf.xbq2.xgm4.cmg)
let back2 = v(xf.xbq2.xgm1.vcmfb) + v(xf.xbq2.xgm2.vcmfb) + v(xf.xbq2.xgm4.vcmfb)
let cmv1 = -back1 / forward1
let cmv2 = -back2 / forward2
set cmvoltage = $curplot

* inject current into the common-mode loops
foreach k 11 12 14 21 22 24
  alter vc$k ac = 0
  alter ic$k ac = 1
end
ac dec 20 10k 3g
let returned1 = -(i(vc11) + i(vc12) + i(vc14))
let returned2 = -(i(vc21) + i(vc22) + i(vc24))
let cmi1 = -returned1 / (returned1 + 3)
let cmi2 = -returned2 / (returned2 + 3)
set cmcurrent = $curplot
foreach k 11 12 14 21 22 24
  alter ic$k ac = 0
end

* inject voltage, then current, into the follower loop
alter vf ac = 1
ac dec 20 10k 3g
let fv3 = -v(xf.xbq1.xgm2.sp) / v(xf.xbq1.xgm2.gp)
set fvoltage = $curplot
alter vf ac = 0
alter if ac = 1
ac dec 20 10k 3g
let returned3 = -i(vf)
let fi3 = -returned3 / (returned3 + 1)

* write both injections of each loop for the loop-gain reader
let tv1 = {$cmvoltage}.cmv1
let ti1 = {$cmcurrent}.cmi1
let tv2 = {$cmvoltage}.cmv2
let ti2 = {$cmcurrent}.cmi2
let tv3 = {$fvoltage}.fv3
let ti3 = fi3
wrdata loop1.txt real(tv1) imag(tv1) real(ti1) imag(ti1)
wrdata loop2.txt real(tv2) imag(tv2) real(ti2) imag(ti2)
wrdata loop3.txt real(tv3) imag(tv3) real(ti3) imag(ti3)
.endc
.end
