* out_buffer
.subckt out_buffer inp inn outp outn ib vdd vss
* bias mirror, 2.5 uA in, 100 uA a side out
xmb ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp outp ib vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=44 ps=44
xmtn outn ib vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=44 ps=44
* followers
xmfp vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=23 ps=23
xmfn vdd inn outn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=23 ps=23
.ends out_buffer
