* filter
.subckt filter inp inn outp outn vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 d0 d1 d2 d3 d4 vdd vss

* biquad 1, 10.75 MHz, Q 0.557
xbq1 inp inn midp midn vcm ib1 ib2 ib3 ib4 d0 d1 d2 d3 d4 vdd vss biquad
+ c1fix=2.662p c1unit=101.5f c2fix=8.58p c2unit=327.5f c1pad=0.3176p c2pad=0.996p

* biquad 2, 15.87 MHz, Q 1.065
xbq2 midp midn outp outn vcm ib5 ib6 ib7 ib8 d0 d1 d2 d3 d4 vdd vss biquad
+ c1fix=3.449p c1unit=131.7f c2fix=3.043p c2unit=116.2f c1pad=0.4092p c2pad=0.364p

* wire loads between the biquads, estimated
cwmp midp vss 10f
cwmn midn vss 10f
.ends filter
