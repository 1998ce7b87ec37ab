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
save v(vdd) v(strobe) v(outp) v(acc) v(refp) v(refn) v(tapp) v(tapn)
echo "comparator: threshold search and decision"
tran 1n 3.33u
wrdata comparator.txt v(vdd) v(strobe) v(outp) v(acc) v(refp) v(refn) v(tapp) v(tapn)
.endc
.end
