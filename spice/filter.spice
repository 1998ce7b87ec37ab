* filter
.subckt filter inp inn outp outn vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 d0 d1 d2 d3 d4 vdd vss

* biquad 1, 15.87 MHz, Q 1.065
* The high-Q section goes first, so that its gain near the band edge lifts the signal over
* the low-Q section's noise. ib2 and ib6 fed the damping cells that resistors replace.
xbq1 inp inn midp midn vcm ib1 ib3 ib4 d0 d1 d2 d3 d4 vdd vss biquad_rd
+ c1fix=3.431p c1unit=131f c2fix=3.027p c2unit=115.6f c1pad=0.145p c2pad=0.1308p

* biquad 2, 10.75 MHz, Q 0.557
xbq2 midp midn outp outn vcm ib5 ib7 ib8 d0 d1 d2 d3 d4 vdd vss biquad_rd
+ c1fix=2.648p c1unit=101f c2fix=8.534p c2unit=325.7f c1pad=0.1139p c2pad=0.3393p

* wire loads between the biquads, estimated
cwmp midp vss 10f
cwmn midn vss 10f
.ends filter
