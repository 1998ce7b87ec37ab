im3: filter two-tone intermodulation, 4.5 and 5.5 MHz
.include typical_filter.inc
.option reltol=1e-5

* two tones of 0.25 Vpp each through the source resistance
vinp inp_source 0 sin(1.1 0.0625 4.5meg)
vinp2 inp_source2 inp_source sin(0 0.0625 5.5meg)
vinn inn_source 0 sin(1.1 -0.0625 4.5meg)
vinn2 inn_source2 inn_source sin(0 -0.0625 5.5meg)
rinp inp_source2 inp 200
rinn inn_source2 inn 200

.control
save v(outp) v(outn)
tran 0.5n 4u 0 0.5n
linearize
let out = v(outp) - v(outn)
wrdata im3.txt out
.endc
.end
