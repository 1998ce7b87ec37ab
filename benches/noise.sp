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
noise v(outp,outn) vin dec 50 100k 10meg
setplot noise2
let noise_uv = inoise_total * 1e6
print noise_uv
.endc
.end
