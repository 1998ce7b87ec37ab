hd3: filter output distortion, 1 MHz 0.5 Vpp
.include typical_filter.inc
.option reltol=1e-5

* mixer tone through its source resistance
vinp inp_source 0 sin(1.1 0.125 1meg)
vinn inn_source 0 sin(1.1 -0.125 1meg)
rinp inp_source inp 200
rinn inn_source inn 200

.control
save v(outp) v(outn)
tran 1n 4u 0 1n
linearize
let out = v(outp) - v(outn)
wrdata hd3.txt out
.endc
.end
