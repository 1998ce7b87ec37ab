noise: filter input-referred noise, 100 kHz to 10 MHz
.include typical_filter.inc

* differential drive referred to vin, through the mixer's 200 ohm a side (its noise is included)
vcm mid 0 1.1
vin drive 0 dc 0 ac 1
einp inp_source mid drive 0 0.5
einn inn_source mid drive 0 -0.5
rinp inp_source inp 200
rinn inn_source inn 200

.control
* check that the operating point is the running one
op
let vcm_end = v(xcore.vcm)
let cm1a = (v(xcore.xfilt.xbq1.n1p) + v(xcore.xfilt.xbq1.n1n)) / 2
let cm2a = (v(xcore.xfilt.midp) + v(xcore.xfilt.midn)) / 2
let cm1b = (v(xcore.xfilt.xbq2.n1p) + v(xcore.xfilt.xbq2.n1n)) / 2
let cm2b = (v(xcore.fp) + v(xcore.fn)) / 2
print vcm_end cm1a cm2a cm1b cm2b > nodes.txt

* integrate in V^2 with one summary a generator, for the breakdown
set sqrnoise
noise v(outp,outn) vin dec 50 100k 10meg 1
setplot noise2
let noise_uv = sqrt(inoise_total) * 1e6
print noise_uv
print noise_uv > total.txt
setplot noise1
set filetype=ascii
write noise1.raw
.endc
.end
