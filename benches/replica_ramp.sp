Replica integrator after a supply ramp
.include ../spice/replica.spice

.param ramp=1u period=50n
.param tcal={ramp + 10n}
.param twin={tcal + 64*period}
.param tlate={twin + 60*period}
.param tstop={tlate + 3*period}

* supply and bench reference, both ramped
vsup supply 0 pwl(0 0 {ramp} {vdd})
rsup supply vdd 1
vref vref_source 0 pwl(0 0 {ramp} 1.2)
rref vref_source vref 100

* code 12, levels follow the supply
rcode0 0 d0 100
rcode1 0 d1 100
rcode2 supply d2 100
rcode3 supply d3 100
rcode4 0 d4 100

* power-up on the first clock edge after rst_n
* The source rides on the supply, so cal_pd follows the ramp until it falls.
vcalpd calpd_source supply pwl(0 0 {tcal} 0 {tcal + 1n} {-vdd})
rcalpd calpd_source cal_pd 100

* five calibration steps, then one step 3 us after the first
* Each line is a train of five pulses in series with a single late pulse.
vrst rst_train 0 pulse(0 {vdd} {twin - period} 1n 1n {period - 1n} {4*period} 5)
vrstlate rst_source rst_train pulse(0 {vdd} {tlate - period} 1n 1n {period - 1n} 1 1)
rrst rst_source rst 100
vint int_train 0 pulse(0 {vdd} {twin} 1n 1n {period - 1n} {4*period} 5)
vintlate int_source int_train pulse(0 {vdd} {tlate} 1n 1n {period - 1n} 1 1)
rint int_source int 100
vchop chop_train 0 pulse(0 {vdd} {twin + period/2} 1n 1n {3*period - 1n} {4*period} 5)
vchoplate chop_source chop_train pulse(0 {vdd} {tlate + period/2} 1n 1n {3*period - 1n} 1 1)
rchop chop_source chop 100
rhalf 0 half 100
vstrobe strobe_train 0 pulse(0 {vdd} {twin + period} 1n 1n {period - 1n} {4*period} 5)
vstrobelate strobe_source strobe_train pulse(0 {vdd} {tlate + period} 1n 1n {period - 1n} 1 1)
rstrobe strobe_source strobe 100

* reference, ib9 only, other outputs tied off as in the top level
xbias vdd vdd vdd vdd vdd vdd vdd vdd ib9 vdd vdd vdd vdd 0 bias_ref
xdiv vref vcm vinp vinn vcmr vthp vthn 0 ref_divider

* replica on its own supply branch
vrepsup vdd vdd_replica 0
vib9 ib9 ib9_replica 0
xrep vinp vinn vcm vcmr rst int chop half cal_pd ib9_replica rp rn d0 d1 d2 d3 d4 vdd_replica 0 replica

* comparator and its load
xcmp rp rn vthp vthn strobe cal_pd comp compb vdd 0 comparator
cwcmp comp 0 5f

.csparam ramp = {ramp}
.csparam twin = {twin}
.csparam tlate = {tlate}
.csparam tstop = {tstop}
.csparam half = {vdd/2}

.control
save i(vrepsup) i(vib9) v(rp) v(rn) v(vcmr) v(vinp) v(vinn) v(vthp) v(vthn) v(int) v(strobe)
echo replica_ramp: supply ramp of $&ramp s, first window at $&twin s
tran 0.2n $&tstop 0 1n

* find the first and the late window
let t_open1 = -1
let t_close1 = -1
let t_close5 = -1
let t_open6 = -1
let t_close6 = -1
meas tran t_open1 when v(int)=$&half rise=1
meas tran t_close1 when v(int)=$&half fall=1
meas tran t_close5 when v(int)=$&half fall=5
meas tran t_open6 when v(int)=$&half rise=6
meas tran t_close6 when v(int)=$&half fall=6
if t_open1 lt 0 or t_close1 lt 0 or t_close5 lt 0 or t_open6 lt 0 or t_close6 lt 0
  echo replica_ramp: window edges not found
  quit
end

* take final values just before the late reset
let t_final = t_open6 - 60n
let t_final_end = t_final + 5n
let i_final = -1
let ib9_final = -1
let vcmr_final = -1
let vin_final = -1
let vth_final = -1
meas tran i_final avg i(vrepsup) from=$&t_final to=$&t_final_end
meas tran ib9_final avg i(vib9) from=$&t_final to=$&t_final_end
meas tran vcmr_final find v(vcmr) at=$&t_open6
let vin = v(vinp) - v(vinn)
meas tran vin_final find vin at=$&t_open6
let vth = v(vthp) - v(vthn)
meas tran vth_final find vth at=$&t_close6
echo replica_ramp: replica supply $&i_final A, ib9 $&ib9_final A
if i_final lt 10u or ib9_final lt 1u
  echo replica_ramp: bias did not start
  quit
end

* settling of the replica bias before the first reset
* The error is masked from 2 ns before the first reset edge on, so the last
* crossing of the 1% band is the last exit before the switches start to move.
let t_quiet = t_open1 - 52n
let before = time lt t_quiet
let cell_error = abs(i(vrepsup) / i_final - 1) * before
let ib9_error = abs(i(vib9) / ib9_final - 1) * before
let t_cell = -1
let t_ib9 = -1
meas tran t_cell when cell_error=0.01 cross=last
meas tran t_ib9 when ib9_error=0.01 cross=last
if t_cell gt 0 and t_cell lt t_quiet - 0.5n
  let bias_settle_us = (t_cell - ramp) * 1e6
  print bias_settle_us
else
  echo replica_ramp: replica bias not within 1% before the first reset
end
if t_ib9 gt 0 and t_ib9 lt t_quiet - 0.5n
  let ib9_settle_us = (t_ib9 - ramp) * 1e6
  print ib9_settle_us
else
  echo replica_ramp: ib9 not within 1% before the first reset
end

* references and bank at the start of the first window
let vcmr_first = -1
let vin_first = -1
let cm_first = -1
let vth_first = -1
let bank_cm = (v(rp) + v(rn)) / 2 - v(vcmr)
meas tran vcmr_first find v(vcmr) at=$&t_open1
meas tran vin_first find vin at=$&t_open1
meas tran cm_first find bank_cm at=$&t_open1
meas tran vth_first find vth at=$&t_close1
if vcmr_first gt 0 and vin_first gt 0 and vth_first gt 0
  let vcmr_err_mv = (vcmr_first - vcmr_final) * 1000
  let bank_cm_err_mv = cm_first * 1000
  let vin_err_mv = (vin_first - vin_final) * 1000
  let vth_err_mv = (vth_first - vth_final) * 1000
  print vcmr_err_mv bank_cm_err_mv vin_err_mv vth_err_mv
end

* bank swing 5 ns after each window closes, once held
let swing = v(rp) - v(rn)
let t_held1 = t_close1 + 5n
let t_held5 = t_close5 + 5n
let t_held6 = t_close6 + 5n
let first_swing_v = -1
let fifth_swing_v = -1
let settled_swing_v = -1
meas tran first_swing_v find swing at=$&t_held1
meas tran fifth_swing_v find swing at=$&t_held5
meas tran settled_swing_v find swing at=$&t_held6
if first_swing_v gt 0.1 and fifth_swing_v gt 0.1 and settled_swing_v gt 0.1
  let first_window_err_pct = 100 * (first_swing_v / settled_swing_v - 1)
  let fifth_window_err_pct = 100 * (fifth_swing_v / settled_swing_v - 1)
  print first_swing_v settled_swing_v first_window_err_pct fifth_window_err_pct
else
  echo replica_ramp: no swing after a window
end
.endc
.end
