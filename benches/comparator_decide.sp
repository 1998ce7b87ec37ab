comparator decision time at 10 mV overdrive

.param vcmi=0.93 vcmr=0.90 vth=0.540 overdrive=10m

* replica bank behind the output switches, stepped between strobes
bsrcp srcp 0 v={vcmi + (vth + v(step))/2}
bsrcn srcn 0 v={vcmi - (vth + v(step))/2}
vstep step 0 pwl(0 {-overdrive} 200n {-overdrive} 201n {overdrive} 400n {overdrive} 401n {-overdrive})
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
vstb stbsrc 0 pulse(0 {vdd} 100n 1n 1n 49n 200n)
rstb stbsrc strobe 100

xdut inp inn refp refn strobe pd outp outn vdd 0 comparator
cloadp outp 0 5f
cloadn outn 0 5f

* start the result latch low, its operating point is metastable
.ic v(outp)=0 v(outn)={vdd}

.control
save v(vdd) v(strobe) v(outp)
echo "comparator_decide: below, above, then below the threshold"
tran 0.1n 620n
let half = v(vdd)[0] / 2

* Time each edge from its own strobe. A wrong decision leaves no edge to find, and the measure then fails.
meas tran rise_s trig v(strobe) val=$&half td=250n rise=1 targ v(outp) val=$&half td=250n rise=1
meas tran fall_s trig v(strobe) val=$&half td=450n rise=1 targ v(outp) val=$&half td=450n fall=1
let decide_rise_ns = rise_s * 1e9
let decide_fall_ns = fall_s * 1e9
let decide_ns = max(decide_rise_ns, decide_fall_ns)
print decide_rise_ns
print decide_fall_ns
print decide_ns
.endc
.end
