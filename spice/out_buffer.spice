* out_buffer
.subckt out_buffer inp inn outp outn ib vdd vss

* bias mirror, 2.5 uA in, about 50 uA a side out
* The ADC's 2 pF needs about 16 uA of peak current at 10 MHz and 0.5 Vpp, so about 50 uA
* leaves the followers in class A with a margin of three. The 16:1 drawn ratio gives
* nearer 20:1, because the narrow 1 um diode has a higher threshold than the 4 um fingers.
xmb ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp outp ib vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xmtn outn ib vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* followers
* Short wide lvt devices near weak inversion put the 1/gm pole between 50 and 90 MHz with
* the ADC load, so their delay changes by under 0.02 ns up to 7 MHz.
xmfp vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=23 ps=23
xmfn vdd inn outn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=23 ps=23
.ends out_buffer
