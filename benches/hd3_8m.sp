hd3_8m: filter output distortion, 8 MHz 0.5 Vpp
.include typical_filter.inc
.option reltol=1e-5

* mixer tone near the band edge, where node 2 of the high-Q biquad peaks
vinp inp_source 0 sin(1.1 0.125 8meg)
vinn inn_source 0 sin(1.1 -0.125 8meg)
rinp inp_source inp 200
rinn inn_source inn 200

.control
save v(outp) v(outn)
tran 0.5n 4u 0 0.5n
linearize
let out = v(outp) - v(outn)
wrdata hd3_8m.txt out
.endc
.end
