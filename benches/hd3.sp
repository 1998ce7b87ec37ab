hd3: filter output distortion, 1 MHz 0.5 Vpp, at the corner's trimmed code
.include typical_filter.inc
.option reltol=1e-5

* mixer tone through its source resistance
vinp inp_source 0 sin(1.1 0.125 1meg)
vinn inn_source 0 sin(1.1 -0.125 1meg)
rinp inp_source inp 200
rinn inn_source inn 200

* die temperature, read to tell the corners apart
bcelsius celsius 0 v = temper
rcelsius celsius 0 1meg

.control
* Set the code that a die trims to at this corner. The codes are the calibrate bench's at
* each corner; the corners differ in supply, and ss_cold from ss_hot in temperature.
op
let supply = v(vdd)
let die = v(celsius)
let trim_code = 12
if supply < 1.7
  let trim_code = 3
  if die > 50
    let trim_code = 2
  end
end
if supply > 1.9
  let trim_code = 27
end
let level0 = supply * (trim_code - 2 * floor(trim_code / 2))
let level1 = supply * (floor(trim_code / 2) - 2 * floor(trim_code / 4))
let level2 = supply * (floor(trim_code / 4) - 2 * floor(trim_code / 8))
let level3 = supply * (floor(trim_code / 8) - 2 * floor(trim_code / 16))
let level4 = supply * floor(trim_code / 16)
alter vcode0 dc = level0
alter vcode1 dc = level1
alter vcode2 dc = level2
alter vcode3 dc = level3
alter vcode4 dc = level4
print trim_code

save v(outp) v(outn)
tran 1n 4u 0 1n
linearize
let out = v(outp) - v(outn)
wrdata hd3.txt out
.endc
.end
