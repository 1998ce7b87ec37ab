filter_startup: whole filter from a supply ramp, node common modes afterwards
.include ../spice/biquad.spice
.include ../spice/filter.spice
.include ../spice/replica.spice
.include ../spice/santrimfilter.spice

* supply ramp, reference and mixer common mode present from the start
vdd vdd 0 pwl(0 0 {ramp_s} {vdd})
vref vref_source 0 1.2
rref vref_source vref 100
vinp inp_source 0 1.1
vinn inn_source 0 1.1
rinp inp_source inp 200
rinn inn_source inn 200

* SAR in reset: middle code, calibration powered down, levels follow the supply
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 vdd 0
vcalpd cal_pd vdd 0
vreprst rep_rst 0 0
vrepint rep_int 0 0
vchop chop 0 0
vrephalf rep_half 0 0
vstrobe strobe 0 0

xcore inp inn outp outn vref code0 code1 code2 code3 code4 rep_rst rep_int chop rep_half strobe cal_pd comp vdd 0
+ santrimfilter_core

* ADC load
cadcp outp 0 2p
cadcn outn 0 2p

* Gear integration, because trapezoidal rings through the 1 ms ramp at ff_cold and took 7 minutes for the same end state.
.option method=gear reltol=1e-3
.csparam settle_end = {ramp_s + 6u}
.csparam probe_at = {ramp_s + 5.9u}
.csparam longest = {ramp_s / 200}

.control
save v(xcore.vcm) v(xcore.xfilt.xbq1.n1p) v(xcore.xfilt.xbq1.n1n) v(xcore.xfilt.midp) v(xcore.xfilt.midn)
+ v(xcore.xfilt.xbq2.n1p) v(xcore.xfilt.xbq2.n1n) v(xcore.fp) v(xcore.fn)
tran 2n $&settle_end 0 $&longest
meas tran vcm_end find v(xcore.vcm) at=$&probe_at
let cm1a_wave = (v(xcore.xfilt.xbq1.n1p) + v(xcore.xfilt.xbq1.n1n)) / 2
meas tran cm1a find cm1a_wave at=$&probe_at
let cm2a_wave = (v(xcore.xfilt.midp) + v(xcore.xfilt.midn)) / 2
meas tran cm2a find cm2a_wave at=$&probe_at
let cm1b_wave = (v(xcore.xfilt.xbq2.n1p) + v(xcore.xfilt.xbq2.n1n)) / 2
meas tran cm1b find cm1b_wave at=$&probe_at
let cm2b_wave = (v(xcore.fp) + v(xcore.fn)) / 2
meas tran cm2b find cm2b_wave at=$&probe_at
print vcm_end cm1a cm2a cm1b cm2b > nodes.txt
.endc
.end
