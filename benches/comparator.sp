comparator offset, decision time and tap error

.param vcmi=0.93 vcmr=0.90 vth=0.540
.param first=5m ratio=0.6 period=200n
.param tau={period/ln(1/ratio)}
.param tsar=3.05u

* replica bank behind the output switches
bsrcp srcp 0 v={vcmi + (vth + v(acc) + v(probe))/2}
bsrcn srcn 0 v={vcmi - (vth + v(acc) + v(probe))/2}
rswp srcp inp 300
rswn srcn inn 300
cbankp inp 0 8.24p
cbankn inn 0 8.24p

* threshold taps of the divider
vtapp tapp 0 {vcmr+vth/2}
vtapn tapn 0 {vcmr-vth/2}
rtapp tapp refp 10k
rtapn tapn refn 10k
cdecp refp 0 8p
cdecn refn 0 8p

* supply and logic drive
vsup vdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 100
vstb stbsrc 0 pulse(0 {vdd} 100n 1n 1n 49n {period})
rstb stbsrc strobe 100

xdut inp inn refp refn strobe pd outp outn vdd 0 comparator
cloadp outp 0 5f
cloadn outn 0 5f

* search the threshold
* Each held decision steps the input toward the threshold 70 ns after its
* strobe, by 5 mV at first and by 0.6 of the previous step after that, so
* fifteen decisions cover 12.5 mV either way and end within 10 uV.
vwin win 0 pulse(0 1 170n 1n 1n 8n {period})
bstep 0 acc i={v(win) * first * 1p/9n * exp((170n - time)/tau) * (v(outp) > vdd/2 ? -1 : 1) * (time < tsar ? 1 : 0)}
cacc acc 0 1p
racc acc 0 1e12

* step below and then 1 mV above the threshold found
vprobe probe 0 pwl(0 0 3.02u 0 3.03u -5m 3.2u -5m 3.21u 1m)

* start the result latch low, its operating point is metastable
.ic v(outp)=0 v(outn)={vdd}

.control
save v(vdd) v(strobe) v(outp) v(acc) v(refp) v(refn)
echo "comparator: threshold search"
tran 1n 3.33u
let midv = 0.5*v(vdd)[0]
set mid = $&midv

* check that the late decisions bracket the threshold
let highs = 0
let lows = 0
let k = 7
while k < 15
  let tk = 100n + k*200n + 60n
  let dk = -1
  meas tran dk find v(outp) at=tk
  if dk > $mid
    let highs = highs + 1
  else
    let lows = lows + 1
  end
  let k = k + 1
end
echo "comparator: late decisions high" $&highs "low" $&lows
let accf = 1
meas tran accf find v(acc) at=3.0u
if highs > 0
  if lows > 0
    let offset_mv = 1000*accf
    print offset_mv
  end
end

* tap error just before the next strobe
let tapp = -1
let tapn = -1
meas tran tapp find v(refp) at=3.0995u
meas tran tapn find v(refn) at=3.0995u
let tap_error_uv = 1e6*(tapp - tapn - 0.540)
print tap_error_uv

* decision time 1 mV above the threshold, after a low decision
echo "comparator: decision time"
let lowfirst = -1
let tstrobe = -1
let tout = -1
meas tran lowfirst find v(outp) at=3.29u
meas tran tstrobe when v(strobe)=$mid rise=17
meas tran tout when v(outp)=$mid rise=1 td=3.3u
if lowfirst > $mid
  echo "comparator: decision below the threshold was not low"
  quit
end
if tout < 0
  echo "comparator: no decision above the threshold"
  quit
end
let decide_ns = 1e9*(tout - tstrobe)
print decide_ns
.endc
.end
