* filter
.subckt filter inp inn outp outn vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 d0 d1 d2 d3 d4 vdd vss

* biquad 1, 10.75 MHz, Q 0.557
xbq1 inp inn midp midn vcm ib1 ib2 ib3 ib4 d0 d1 d2 d3 d4 vdd vss biquad
+ c1fix=2.472p c1unit=94.3f c2fix=7.968p c2unit=304.1f c1pad=0.295p c2pad=0.925p

* biquad 2, 15.87 MHz, Q 1.065
xbq2 midp midn outp outn vcm ib5 ib6 ib7 ib8 d0 d1 d2 d3 d4 vdd vss biquad
+ c1fix=3.204p c1unit=122.3f c2fix=2.826p c2unit=107.9f c1pad=0.38p c2pad=0.338p

* wire loads between the biquads, estimated
cwmp midp vss 10f
cwmn midn vss 10f
.ends filter
