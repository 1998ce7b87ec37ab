noise: filter input-referred noise, 100 kHz to 10 MHz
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
vstrobe strobe 0 0

* differential drive referred to vin, through the mixer's 200 ohm a side (its noise is included)
vcm mid 0 1.1
vin drive 0 dc 0 ac 1
einp inp_source mid drive 0 0.5
einn inn_source mid drive 0 -0.5
rinp inp_source inp 200
rinn inn_source inn 200

xcore inp inn outp outn vref code0 code1 code2 code3 code4 rep_rst rep_int chop strobe cal_pd comp vdd 0 santrimfilter_core

* ADC load
cadcp outp 0 2p
cadcn outn 0 2p

.control
noise v(outp,outn) vin dec 50 100k 10meg
setplot noise2
let noise_uv = inoise_total * 1e6
print noise_uv
.endc
.end
