Replica residue with both inputs on one tap, chopped and unchopped
.include ../spice/replica.spice

.param period=50n
.param tfirst=1u
.param tsecond={tfirst + 4*period}
.param tstop={tsecond + 2*period}

* supply and bench reference
vsup vdd 0 {vdd}
vref vref_source 0 1.2
rref vref_source vref 100

* code 12
rcode0 0 d0 100
rcode1 0 d1 100
rcode2 vdd d2 100
rcode3 vdd d3 100
rcode4 0 d4 100

* calibration powered up
vcalpd calpd_source 0 0
rcalpd calpd_source cal_pd 100

* two windows as the SAR times them, the first chopped at mid-window and the second not
vrst rst_source 0 pwl(0 {vdd} {tfirst - 1n} {vdd} {tfirst} 0 {tfirst + 3*period - 1n} 0 {tfirst + 3*period} {vdd}
+ {tsecond - 1n} {vdd} {tsecond} 0)
rrst rst_source rst 100
vint int_source 0 pwl(0 0 {tfirst} 0 {tfirst + 1n} {vdd} {tfirst + period} {vdd} {tfirst + period + 1n} 0
+ {tsecond} 0 {tsecond + 1n} {vdd} {tsecond + period} {vdd} {tsecond + period + 1n} 0)
rint int_source int 100
vchop chop_source 0 pwl(0 0 {tfirst + period/2} 0 {tfirst + period/2 + 1n} {vdd} {tfirst + 3*period} {vdd}
+ {tfirst + 3*period + 1n} 0)
rchop chop_source chop 100
rhalf 0 half 100
vstrobe strobe_source 0 pwl(0 0 {tfirst + period} 0 {tfirst + period + 1n} {vdd} {tfirst + 2*period} {vdd}
+ {tfirst + 2*period + 1n} 0 {tsecond + period} 0 {tsecond + period + 1n} {vdd})
rstrobe strobe_source strobe 100

* reference, ib9 only, other outputs tied off as in the top level
xbias vdd vdd vdd vdd vdd vdd vdd vdd ib9 vdd vdd vdd vdd 0 bias_ref
xdiv vref vcm vinp vinn vcmr vthp vthn 0 ref_divider

* replica with both inputs on the vinp tap
xrep vinp vinp vcm vcmr rst int chop half cal_pd ib9 rp rn d0 d1 d2 d3 d4 vdd 0 replica

* comparator and its load
xcmp rp rn vthp vthn strobe cal_pd comp compb vdd 0 comparator
cwcmp comp 0 5f

.csparam first_read = {tfirst + period + 2n}
.csparam second_read = {tsecond + period + 2n}
.csparam tstop = {tstop}

.control
save v(rp) v(rn)
echo "replica_offset: two windows with both inputs on one tap"
tran 0.2n $&tstop
let residue = v(rp) - v(rn)
meas tran residue_chopped find residue at=$&first_read
meas tran residue_unchopped find residue at=$&second_read
let residue_chopped_mv = residue_chopped * 1000
let residue_unchopped_mv = residue_unchopped * 1000
print residue_chopped_mv
print residue_unchopped_mv
.endc
.end
