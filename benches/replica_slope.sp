Replica integrator output slope
.include ../spice/replica.spice

.param period=50n
.param trst=300n
.param tstop={trst + 6*period + 20n}

* supply and bench reference
vsup supply 0 {vdd}
rsup supply vdd 1
vref vref_source 0 1.2
rref vref_source vref 100

* code 12, calibration powered up
rcode0 0 d0 100
rcode1 0 d1 100
rcode2 supply d2 100
rcode3 supply d3 100
rcode4 0 d4 100
rcalpd 0 cal_pd 100

* reset for four periods, then int held for two
* The long reset brings the bank common mode to vcmr from the operating point,
* where the open bank sits wherever its leakage left it. chop stays low, so the
* ramp has no swap step in it.
vrst rst_source 0 pulse(0 {vdd} {trst} 1n 1n {4*period - 1n} 1 1)
rrst rst_source rst 100
vint int_source 0 pulse(0 {vdd} {trst + 4*period} 1n 1n {2*period - 1n} 1 1)
rint int_source int 100
rchop 0 chop 100
rhalf 0 half 100
rstrobe 0 strobe 100

* reference, ib9 only, other outputs tied off as in the top level
xbias vdd vdd vdd vdd vdd vdd vdd vdd ib9 vdd vdd vdd vdd 0 bias_ref
xdiv vref vcm vinp vinn vcmr vthp vthn 0 ref_divider

* replica with the comparator as its load
vib9 ib9 ib9_replica 0
xrep vinp vinn vcm vcmr rst int chop half cal_pd ib9_replica rp rn d0 d1 d2 d3 d4 vdd 0 replica
xcmp rp rn vthp vthn strobe cal_pd comp compb vdd 0 comparator
cwcmp comp 0 5f

.csparam tstop = {tstop}
.csparam half = {vdd/2}

.control
save i(vib9) v(rp) v(rn) v(int) v(vcmr)
echo replica_slope: reset, then integrate with chop low
tran 0.05n $&tstop 0 0.2n

* check the operating point is the running one
let ib9_start = i(vib9)[0]
echo replica_slope: ib9 at the start $&ib9_start A
if ib9_start lt 2u
  echo replica_slope: bias reference not running at the operating point
  quit
end

* find the window edge
let t_open = -1
meas tran t_open when v(int)=$&half rise=1
if t_open lt 0
  echo replica_slope: no window edge
  quit
end
let out = v(rp) - v(rn)
let bank_cm = (v(rp) + v(rn)) / 2 - v(vcmr)
let start = -1
let cm_open = -1
meas tran start find out at=$&t_open
meas tran cm_open find bank_cm at=$&t_open
echo replica_slope: output $&start V when the window opens
if cm_open gt -1
  let bank_cm_err_mv = cm_open * 1000
  print bank_cm_err_mv
end

* time each 0.1 V level of the differential output
let crossing = vector(7)
let found = 0
let level = 0
dowhile level lt 7
  let at_level = -1
  let threshold = 0.1 * level
  meas tran at_level when out=$&threshold rise=1 td=$&t_open
  if at_level gt 0
    let crossing[level] = at_level
    let found = found + 1
  end
  let level = level + 1
end
if found lt 7
  echo replica_slope: output did not pass every level up to 0.6 V
  quit
end

* compare each segment with the first
let slope = vector(6)
let segment = 0
dowhile segment lt 6
  let slope[segment] = 0.1 / (crossing[segment + 1] - crossing[segment])
  let this_slope = slope[segment]
  echo replica_slope: segment $&segment, $&this_slope V/s
  let segment = segment + 1
end
let deviation = abs(slope / slope[0] - 1)
let slope_err_pct = 100 * vecmax(deviation)

* compare the upper segments with 0.2 to 0.3 V
* The first 20 ns carry the turn-on transient of the window, so this figure
* shows the compression at large swing on its own.
let upper = vector(3)
let upper[0] = slope[3]
let upper[1] = slope[4]
let upper[2] = slope[5]
let upper_slope_err_pct = 100 * vecmax(abs(upper / slope[2] - 1))
let ramp_ns = (crossing[6] - t_open) * 1e9
let first_slope_v_per_ns = slope[0] * 1e-9
print slope_err_pct upper_slope_err_pct ramp_ns first_slope_v_per_ns
.endc
.end
