comparator offset and decision time

.param vcmo=0.9 vth=0.540
.param lo=-0.020 hi=0.020 thold=1p tramp=2.02u

* replica bank behind the output switches
vsrcp srcp 0 pwl(0 {vcmo+(vth+lo)/2} {thold} {vcmo+(vth+lo)/2} {tramp} {vcmo+(vth+hi)/2})
vsrcn srcn 0 pwl(0 {vcmo-(vth+lo)/2} {thold} {vcmo-(vth+lo)/2} {tramp} {vcmo-(vth+hi)/2})
rswp srcp inp 300
rswn srcn inn 300
cbankp inp 0 8.24p
cbankn inn 0 8.24p

* threshold taps of the divider
vtapp tapp 0 {vcmo+vth/2}
vtapn tapn 0 {vcmo-vth/2}
rtapp tapp refp 10k
rtapn tapn refn 10k
cdecp refp 0 1.5p
cdecn refn 0 1.5p

* supply and logic drive
vsup vdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 100
vstb stbsrc 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
rstb stbsrc strobe 100

xdut inp inn refp refn strobe pd outp outn vdd 0 comparator
cloadp outp 0 5f
cloadn outn 0 5f

.control
save v(inp) v(inn) v(strobe) v(outp) v(vdd)

* coarse ramp, 1 mV per strobe from -20 mV to +20 mV about the threshold
echo "comparator: coarse ramp"
tran 1n 2.05u
let midv = 0.5*v(vdd)[0]
set mid = $&midv
let tflip = -1
meas tran tflip when v(outp)=$mid rise=1 td=30n
if tflip < 0
  echo "comparator: no flip in the coarse ramp"
  quit
end
let nstrobe = floor((tflip - 20n)/50n)
let vflip = 0.040*(20.5n + nstrobe*50n)/2.02u - 0.020
if nstrobe < 2
  echo "comparator: coarse ramp started above the threshold"
  quit
end
echo "comparator: coarse flip near" $&vflip

* fine ramp, three settling strobes 1.5 mV below the coarse flip, then
* 0.05 mV per strobe up to 0.3 mV above it
let lofine = vflip - 0.0015
let hifine = vflip + 0.0003
set lofine = $&lofine
set hifine = $&hifine
alterparam lo = $lofine
alterparam hi = $hifine
alterparam thold = 150n
alterparam tramp = 1.95u
reset
echo "comparator: fine ramp"
tran 1n 2.05u
let tflip2 = -1
meas tran tflip2 when v(outp)=$mid rise=1 td=30n
if tflip2 < 0
  echo "comparator: no flip in the fine ramp"
  quit
end
let nstrobe2 = floor((tflip2 - 20n)/50n)
if nstrobe2 < 3
  echo "comparator: fine ramp started above the threshold"
  quit
end
let vflip2 = $lofine + ($hifine - $lofine)*(20.5n + nstrobe2*50n - 150n)/1.8u
let offset_mv = 1000*vflip2
print offset_mv

* decision 1 mV beyond the measured threshold, after a low decision
let lodec = vflip2 - 0.005
let hidec = vflip2 + 0.001
set lodec = $&lodec
set hidec = $&hidec
alterparam lo = $lodec
alterparam hi = $hidec
alterparam thold = 40n
alterparam tramp = 45n
reset
echo "comparator: decision time"
tran 0.1n 100n
let tstrobe = -1
let tout = -1
let lowfirst = -1
meas tran lowfirst find v(outp) at=68n
meas tran tstrobe when v(strobe)=$mid rise=2
meas tran tout when v(outp)=$mid rise=1 td=50n
if lowfirst > $mid
  echo "comparator: first decision was not low"
  quit
end
if tstrobe < 0
  quit
end
if tout < 0
  echo "comparator: no decision after the second strobe"
  quit
end
let decide_ns = 1e9*(tout - tstrobe)
print decide_ns
.endc
.end
