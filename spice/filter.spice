* filter
.subckt filter inp inn outp outn vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 d0 d1 d2 d3 d4 vdd vss

* biquad 1, 10.75 MHz, Q 0.557
xbq1 inp inn midp midn vcm ib1 ib2 ib3 ib4 d0 d1 d2 d3 d4 vdd vss biquad
+ c1fix=2.641p c1unit=100.7f c2fix=8.512p c2unit=324.9f c1pad=0.3151p c2pad=0.9881p

* biquad 2, 15.87 MHz, Q 1.065
xbq2 midp midn outp outn vcm ib5 ib6 ib7 ib8 d0 d1 d2 d3 d4 vdd vss biquad
+ c1fix=3.422p c1unit=130.7f c2fix=3.019p c2unit=115.3f c1pad=0.406p c2pad=0.3611p

* wire loads between the biquads, estimated
cwmp midp vss 10f
cwmn midn vss 10f
.ends filter
