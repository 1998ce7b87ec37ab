Noise factor of one gm_cell

xcell inp inn outp outn vcm ib pd vdd 0 gm_cell

* supply, reference and bias
vsup vdd 0 {vdd}
vcm vcm 0 1.1
vpd pd 0 0
ibias vdd ib 2.5u

* noiseless differential drive at 1.10 V common mode
vmid mid 0 1.1
vin drive 0 dc 0 ac 1
einp inp mid drive 0 0.5
einn inn mid drive 0 -0.5

* outputs held at 1.10 V, differential current read as a voltage
vhold hold 0 1.1
vsp outp hold 0
vsn outn hold 0
hout iout 0 poly(2) vsp vsn 0 0.5 -0.5

* absolute temperature for 4kT
btemp kelvin 0 v = temper + 273.15

.control
op
let kelvin = v(kelvin)

* input-referred density at 100 kHz and 1 MHz, in V^2/Hz
* The default sparse solver is kept, because KLU breaks .noise.
set sqrnoise
noise v(iout) vin dec 1 100k 1meg
setplot noise1
let density_100k = inoise_spectrum[0]
let density_1m = inoise_spectrum[1]

* transconductance at 1 kHz
ac lin 1 1k 1k
let gm = real(v(iout))
let gm_us = gm * 1e6
print gm_us

* density times Gm over 4kT
let four_kt = 4 * 1.380649e-23 * op1.kelvin
let noise_factor_1m = noise1.density_1m * gm / four_kt
let noise_factor_100k = noise1.density_100k * gm / four_kt
print noise_factor_1m
print noise_factor_100k
.endc
.end
