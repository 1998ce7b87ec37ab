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
ib11 vdd b11 2.5u
ib12 vdd b12 2.5u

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

* replica in each state that the SAR leaves it in, code 0
* Each replica has its own vcm and vcmr branches off the ideal references, so it
* shares no node with the filter or with another replica. Its loop can then be
* broken in the same analysis as a filter loop without either reading the other.
vlow low 0 0
vhigh high 0 {vdd}
rvcmi ref vcmi 10k
cvcmi vcmi 0 20p
rvcmri refr vcmri 10k
cvcmri vcmri 0 20p
rvcms ref vcms 10k
cvcms vcms 0 20p
rvcmrs refr vcmrs 10k
cvcmrs vcmrs 0 20p
rvcmh ref vcmh 10k
cvcmh vcmh 0 20p
rvcmrh refr vcmrh 10k
cvcmrh vcmrh 0 20p

* integrate, outputs on the bank
* Both replica inputs sit on vcm, the common mode of vinp and vinn, because a
* differential input would integrate the bank to a rail at the operating point.
xrep vcmi vcmi vcmi vcmri low high low low low b10 rp rn d0 d1 d2 d3 d4 vdd vss replica

* reset, outputs on the shorted bank
xreps vcms vcms vcms vcmrs high low low low low b11 rsp rsn d0 d1 d2 d3 d4 vdd vss replica

* hold between windows, as the SAR leaves it from the strobe to the next reset
* With rst and int low every input and output gate is off whatever chop is, and
* the SAR holds chop high there. The bank floats off the cell and keeps its charge,
* which the 1 Gohm resistors stand for at the operating point.
xreph vcmh vcmh vcmh vcmrh low low high low low b12 hp hn d0 d1 d2 d3 d4 vdd vss replica
rhp hp vcmrh 1g
rhn hn vcmrh 1g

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
vcrs xreps.xgm.cmg xreps.xgm.vcmfb dc 0 ac 0
vcrh xreph.xgm.cmg xreph.xgm.vcmfb dc 0 ac 0
ic13 0 xf.xbq1.xgm3.cmg dc 0 ac 0
ic23 0 xf.xbq2.xgm3.cmg dc 0 ac 0
icr 0 xrep.xgm.cmg dc 0 ac 0
icrs 0 xreps.xgm.cmg dc 0 ac 0
icrh 0 xreph.xgm.cmg dc 0 ac 0

* follower break, shifter to feedback gate on one side of the damping cell
vf xf.xbq1.xgm2.gp xf.xbq1.xgm2.sp dc 0 ac 0
if 0 xf.xbq1.xgm2.gp dc 0 ac 0

.control
save v(xf.xbq1.xgm1.cmg) v(xf.xbq1.xgm2.cmg) v(xf.xbq1.xgm3.cmg) v(xf.xbq1.xgm4.cmg)
+ v(xf.xbq1.xgm1.vcmfb) v(xf.xbq1.xgm2.vcmfb) v(xf.xbq1.xgm3.vcmfb) v(xf.xbq1.xgm4.vcmfb)
+ v(xf.xbq2.xgm1.cmg) v(xf.xbq2.xgm2.cmg) v(xf.xbq2.xgm3.cmg) v(xf.xbq2.xgm4.cmg)
+ v(xf.xbq2.xgm1.vcmfb) v(xf.xbq2.xgm2.vcmfb) v(xf.xbq2.xgm3.vcmfb) v(xf.xbq2.xgm4.vcmfb)
+ v(xrep.xgm.cmg) v(xrep.xgm.vcmfb) v(xreps.xgm.cmg) v(xreps.xgm.vcmfb)
+ v(xreph.xgm.cmg) v(xreph.xgm.vcmfb) v(xf.xbq1.xgm2.gp) v(xf.xbq1.xgm2.sp)
+ vc11#branch vc12#branch vc13#branch vc14#branch vc21#branch vc22#branch vc23#branch vc24#branch
+ vcr#branch vcrs#branch vcrh#branch vf#branch v(rp) v(rn) v(rsp) v(rsn) v(hp) v(hn)
+ v(xreph.outp) v(xreph.outn) v(fp) v(fn) v(vcmri)

* check the operating point of the replicas and the filter output
op
print v(rp) v(rn) v(rsp) v(rsn) v(hp) v(hn) v(xreph.outp) v(xreph.outn) v(fp) v(fn) v(vcmri)

* Each filter loop is broken on its own, with every other loop closed, so that no
* injection leaks into another loop's reading. A replica loop rides along with a
* filter loop, since the two circuits share no node.

* node 1 of biquad 1, three cells, and the replica integrating
foreach k 11 12 14
  alter vc$k ac = 1
end
alter vcr ac = 1
ac dec 20 10k 3g
let tv = -(v(xf.xbq1.xgm1.vcmfb) + v(xf.xbq1.xgm2.vcmfb) + v(xf.xbq1.xgm4.vcmfb))
+ / (v(xf.xbq1.xgm1.cmg) + v(xf.xbq1.xgm2.cmg) + v(xf.xbq1.xgm4.cmg))
let tvr = -v(xrep.xgm.vcmfb) / v(xrep.xgm.cmg)
set voltage = $curplot
foreach k 11 12 14
  alter vc$k ac = 0
  alter ic$k ac = 1
end
alter vcr ac = 0
alter icr ac = 1
ac dec 20 10k 3g
let returned = -(i(vc11) + i(vc12) + i(vc14))
let ti = -returned / (returned + 3)
let tv = {$voltage}.tv
wrdata cmfb_biquad1_node1.txt real(tv) imag(tv) real(ti) imag(ti)
let returned = -i(vcr)
let ti = -returned / (returned + 1)
let tv = {$voltage}.tvr
wrdata cmfb_replica.txt real(tv) imag(tv) real(ti) imag(ti)
foreach k 11 12 14
  alter ic$k ac = 0
end
alter icr ac = 0

* node 1 of biquad 2, three cells, and the replica in reset
foreach k 21 22 24
  alter vc$k ac = 1
end
alter vcrs ac = 1
ac dec 20 10k 3g
let tv = -(v(xf.xbq2.xgm1.vcmfb) + v(xf.xbq2.xgm2.vcmfb) + v(xf.xbq2.xgm4.vcmfb))
+ / (v(xf.xbq2.xgm1.cmg) + v(xf.xbq2.xgm2.cmg) + v(xf.xbq2.xgm4.cmg))
let tvr = -v(xreps.xgm.vcmfb) / v(xreps.xgm.cmg)
set voltage = $curplot
foreach k 21 22 24
  alter vc$k ac = 0
  alter ic$k ac = 1
end
alter vcrs ac = 0
alter icrs ac = 1
ac dec 20 10k 3g
let returned = -(i(vc21) + i(vc22) + i(vc24))
let ti = -returned / (returned + 3)
let tv = {$voltage}.tv
wrdata cmfb_biquad2_node1.txt real(tv) imag(tv) real(ti) imag(ti)
let returned = -i(vcrs)
let ti = -returned / (returned + 1)
let tv = {$voltage}.tvr
wrdata cmfb_replica_reset.txt real(tv) imag(tv) real(ti) imag(ti)
foreach k 21 22 24
  alter ic$k ac = 0
end
alter icrs ac = 0

* node 2 of biquad 1, gm3 alone, and the replica in hold
alter vc13 ac = 1
alter vcrh ac = 1
ac dec 20 10k 3g
let tv = -v(xf.xbq1.xgm3.vcmfb) / v(xf.xbq1.xgm3.cmg)
let tvr = -v(xreph.xgm.vcmfb) / v(xreph.xgm.cmg)
set voltage = $curplot
alter vc13 ac = 0
alter ic13 ac = 1
alter vcrh ac = 0
alter icrh ac = 1
ac dec 20 10k 3g
let returned = -i(vc13)
let ti = -returned / (returned + 1)
let tv = {$voltage}.tv
wrdata cmfb_biquad1_node2.txt real(tv) imag(tv) real(ti) imag(ti)
let returned = -i(vcrh)
let ti = -returned / (returned + 1)
let tv = {$voltage}.tvr
wrdata cmfb_replica_hold.txt real(tv) imag(tv) real(ti) imag(ti)
alter ic13 ac = 0
alter icrh ac = 0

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
