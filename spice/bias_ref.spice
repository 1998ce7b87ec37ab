* bias_ref
.subckt bias_ref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vdd vss

* core mirror
* L=8 lowers the pair's gm/I from 14 to 8 and quadruples its area, so an offset
* between xpa and xpb moves the output a quarter as much as at L=2.
xpa ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* weak-inversion pair, 1 to 8
* About 0.86 uA in 24/2 keeps the unit device near weak inversion, so the core
* current is n UT ln 8 / R and does not fall as 1/R^2 at ss_cold. The area is
* four times the former 12/1 to cut the pair's offset, at the same W/L.
xna ng ng vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xnb0 pg ng ns vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xnb1 pg ng ns vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xnb2 pg ng ns vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xnb3 pg ng ns vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xnb4 pg ng ns vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xnb5 pg ng ns vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xnb6 pg ng ns vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xnb7 pg ng ns vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* PTAT resistor, about 80 kohm
* The segments are the same high-resistance poly as the cells' degeneration, so the
* reference current follows 1/R across the resistor corners.
xrp0 ns p1 vss sky130_fd_pr__res_high_po w=1 l=60
xrp1 p1 p2 vss sky130_fd_pr__res_high_po w=1 l=60
xrp2 p2 p3 vss sky130_fd_pr__res_high_po w=1 l=60
xrp3 p3 vss vss sky130_fd_pr__res_high_po w=1 l=60

* Vgs over R
* xnv runs in weak inversion, so its Vgs rises fast enough when cold that the
* sum falls no faster than 1/R. The loop xnv, xne, xpq, xpf holds va at its Vgs.
* xpv is as long as the core mirror. Its width and that of xnv set the Vgs
* share and its tilt between the corners.
* At L=12 the copy xne to xnq runs at gm/I near 8 with 24 and 48 um2 of gate.
* At L=1 it set most of the output's spread.
* xpq and xpf stop at L=5, because pq is a pole of the loop and the pfet Vsg
* must leave xne its drain headroom at 1.62 V.
xpv nv pg vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=8 nf=1 ad=0.93 as=0.93 pd=6.98 ps=6.98
xnv nv va vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 nf=2 ad=1.89 as=3.77 pd=13.58 ps=27.16
xne pq nv vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=12 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq pq pq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpf va pq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrv0 va v1 vss sky130_fd_pr__res_high_po w=1 l=60
xrv1 v1 v2 vss sky130_fd_pr__res_high_po w=1 l=60
xrv2 v2 v3 vss sky130_fd_pr__res_high_po w=1 l=60
xrv3 v3 v4 vss sky130_fd_pr__res_high_po w=1 l=60
xrv4 v4 v5 vss sky130_fd_pr__res_high_po w=1 l=60
xrv5 v5 v6 vss sky130_fd_pr__res_high_po w=1 l=60
xrv6 v6 v7 vss sky130_fd_pr__res_high_po w=1 l=60
xrv7 v7 v8 vss sky130_fd_pr__res_high_po w=1 l=60
xrv8 v8 v9 vss sky130_fd_pr__res_high_po w=1 l=60
xrv9 v9 v10 vss sky130_fd_pr__res_high_po w=1 l=60
xrv10 v10 v11 vss sky130_fd_pr__res_high_po w=1 l=60
xrv11 v11 vss vss sky130_fd_pr__res_high_po w=1 l=60

* loop compensation
* About 1.8 pF and a 20 kohm zero give the loop 39 degrees of phase margin at
* ff_cold with the slower pq node. The capacitor also sets the slew of nv at
* start-up, so it must not grow further.
xcv nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrz0 nv z1 vss sky130_fd_pr__res_high_po w=1 l=30
xrz1 z1 nz vss sky130_fd_pr__res_high_po w=1 l=30

* PTAT and Vgs/R shares into the sum
* xnp copies 1.75 of the core current and xnq 0.46 of the Vgs/R current, so the PTAT
* share is about 60%. The cells' follower loops then keep their speed at ss_hot, where
* a mostly Vgs/R current falls to 0.83 of typical.
xnp pd ng vss vss sky130_fd_pr__nfet_01v8 w=41.5 l=2 nf=4 ad=6.02 as=7.52 pd=45.64 ps=57.04
xnq pd nv vss vss sky130_fd_pr__nfet_01v8_lvt w=1.84 l=12 nf=1 ad=0.53 as=0.53 pd=4.42 ps=4.42

* sum diode and cascode bias
* xpc is a long weak diode, so pc sits low enough for every output cascode to keep its
* source device saturated at 1.62 V. L=20 makes room for the L=4 source devices.
* xps is 7.77 um wide to trim the output to 2.55 uA at tt.
xps xs pd vdd vdd sky130_fd_pr__pfet_01v8 w=7.77 l=4 nf=2 ad=1.13 as=2.25 pd=8.35 ps=16.7
xpsc pd pc xs vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xpc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnc pc ng vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* start-up
* The long pull-up draws about 0.3 uA. Once the core runs, xss holds st low
* and xsi is off.
xsu1 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu2 st vss su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xss st ng vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xsi pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, 2.5 uA each
* Each output is a cascoded W=8 L=4 copy, so its current does not follow the voltage of
* the bias diode that it feeds. L=4 halves the copy's offset against L=2, and a longer
* copy would load pd enough to slow the start-up.
xpo1 xo1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpoc1 ib1 pc xo1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xpo2 xo2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpoc2 ib2 pc xo2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xpo3 xo3 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpoc3 ib3 pc xo3 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xpo4 xo4 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpoc4 ib4 pc xo4 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xpo5 xo5 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpoc5 ib5 pc xo5 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xpo6 xo6 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpoc6 ib6 pc xo6 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xpo7 xo7 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpoc7 ib7 pc xo7 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xpo8 xo8 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpoc8 ib8 pc xo8 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xpo9 xo9 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpoc9 ib9 pc xo9 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xpo10 xo10 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpoc10 ib10 pc xo10 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xpo11 xo11 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpoc11 ib11 pc xo11 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xpo12 xo12 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpoc12 ib12 pc xo12 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* wire load
cwpd pd vss 20f
cwpc pc vss 20f
cwng ng vss 10f
.ends bias_ref
