comparator threshold on the replica bank

.param vcmb=0.89 vcmr=0.90 vth=0.540
.param period=200n first=200n

* replica cell output, through its output resistance
* Each decision near the threshold follows one 150 mV or 63 mV away from it, as in
* a calibration, so any charge the gates keep from one decision reaches the next.
vdiff dif 0 pwl(0 0 109n 0 110n -150m 309n -150m 310n -6m 509n -6m 510n 150m 709n 150m 710n -5.25m
+ 909n -5.25m 910n -63m 1109n -63m 1110n -4.5m 1309n -4.5m 1310n -150m 1509n -150m 1510n -3.75m 1709n
+ -3.75m 1710n 150m 1909n 150m 1910n -3m 2109n -3m 2110n -63m 2309n -63m 2310n -2.25m 2509n -2.25m
+ 2510n -150m 2709n -150m 2710n -1.5m 2909n -1.5m 2910n 150m 3109n 150m 3110n -0.75m 3309n -0.75m
+ 3310n -63m 3509n -63m 3510n 0 3709n 0 3710n -150m 3909n -150m 3910n 0.75m 4109n 0.75m 4110n 150m
+ 4309n 150m 4310n 1.5m 4509n 1.5m 4510n -63m 4709n -63m 4710n 2.25m 4800n 2.25m) r=0
bsrcp srcp 0 v={vcmb + (vth + v(dif))/2}
bsrcn srcn 0 v={vcmb - (vth + v(dif))/2}
rsrcp srcp outp 300
rsrcn srcn outn 300

* replica switches, output gates straight while int is high
vtapin tapin 0 1.1
rtapin tapin vin 1k
vint int_source 0 pulse(0 {vdd} {first - 120n} 1n 1n {119n} {period})
rint int_source int 100
rrst 0 rst 100
rchop 0 chop 100
xsw vin vin vin rst int chop cellp celln outp outn p n vdd 0 rep_switch
ccellp cellp 0 20f
ccelln celln 0 20f

* two replica banks, code 0, then 12, then 31
vd0 d0s 0 pwl(0 0 9749n 0 9750n {vdd})
vd1 d1s 0 pwl(0 0 9749n 0 9750n {vdd})
vd2 d2s 0 pwl(0 0 4949n 0 4950n {vdd})
vd3 d3s 0 pwl(0 0 4949n 0 4950n {vdd})
vd4 d4s 0 pwl(0 0 9749n 0 9750n {vdd})
rd0 d0s d0 100
rd1 d1s d1 100
rd2 d2s d2 100
rd3 d3s d3 100
rd4 d4s d4 100
xbanka p n d0 d1 d2 d3 d4 vdd 0 cap_bank cfix=2.648p cunit=101f
xbankb p n d0 d1 d2 d3 d4 vdd 0 cap_bank cfix=2.648p cunit=101f
cwp p 0 45f
cwn n 0 45f

* threshold taps of the divider
vtapp tapp 0 {vcmr+vth/2}
vtapn tapn 0 {vcmr-vth/2}
rtapp tapp refp 10k
rtapn tapn refn 10k
cdecp refp 0 8p
cdecn refn 0 8p

* supply and strobe, 100 ns high and 100 ns low as the SAR drives it
vsup vdd 0 {vdd}
vpd pdsrc 0 0
rpd pdsrc pd 100
vstb stbsrc 0 pulse(0 {vdd} {first} 1n 1n 99n {period})
rstb stbsrc strobe 100

xdut p n refp refn strobe pd comp compb vdd 0 comparator
cloadp comp 0 5f
cloadn compb 0 5f

* start the result latch low, its operating point is metastable
.ic v(comp)=0 v(compb)={vdd}

.control
save v(strobe) v(comp) v(p) v(n) v(refp) v(refn)
echo "comparator_bank: three codes, 24 decisions each"
tran 0.5n 14.55u
wrdata comparator_bank.txt v(strobe) v(comp) v(p) v(n) v(refp) v(refn)
.endc
.end
