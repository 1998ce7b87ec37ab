Reference start-up under a supply ramp

xref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vdd 0 bias_ref

* supply ramp, 1 ohm source
vsup supply 0 pwl(0 0 {ramp_s} {vdd})
rsup supply vdd 1

* time grid after the ramp
* Edges every 25 ns after the ramp keep the step short while the reference
* settles, and the ramp itself can take steps of ramp_s/50.
vgrid grid 0 pulse(0 1 {ramp_s} 1n 1n 24n 50n)
rgrid grid 0 1meg

* loads, one diode-connected lvt nfet for each output
vm1 ib1 load1 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm2 ib2 load2 0
xload2 load2 load2 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm3 ib3 load3 0
xload3 load3 load3 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm4 ib4 load4 0
xload4 load4 load4 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm5 ib5 load5 0
xload5 load5 load5 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm6 ib6 load6 0
xload6 load6 load6 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm7 ib7 load7 0
xload7 load7 load7 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm8 ib8 load8 0
xload8 load8 load8 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm9 ib9 load9 0
xload9 load9 load9 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm10 ib10 load10 0
xload10 load10 load10 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm11 ib11 load11 0
xload11 load11 load11 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vm12 ib12 load12 0
xload12 load12 load12 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.csparam ramp = {ramp_s}
.csparam stop = {ramp_s + 12u}
.csparam longest = {ramp_s / 50}

.control
save vm1#branch vm2#branch vm3#branch vm4#branch vm5#branch vm6#branch vm7#branch vm8#branch vm9#branch vm10#branch vm11#branch vm12#branch vsup#branch
echo ramp $&ramp s
tran 1n $&stop 0 $&longest

* write the output currents for the settling reader
wrdata currents.txt i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10) i(vm11) i(vm12)
let total = -i(vsup)[length(i(vsup)) - 1]
echo supply current $&total A
.endc
.end
