* filter at the typical code with the calibration powered down
.include ../spice/biquad.spice
.include ../spice/filter.spice
.include ../spice/replica.spice
.include ../spice/santrimfilter.spice

* supply and reference
vdd vdd 0 {vdd}
vref vref_source 0 1.2
rref vref_source vref 100

* typical code 12, calibration powered down
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 0
vcalpd cal_pd 0 {vdd}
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
