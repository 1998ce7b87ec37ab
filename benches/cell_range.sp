Output range of one gm_cell

xcell inp inn outp outn vcm ib pd vdd 0 gm_cell

* supply and bias
vsup vdd 0 {vdd}
vpd pd 0 0
ibias vdd ib 2.5u

* replica operating point: vcm 0.90 V, input 0.18 V differential about 1.10 V
vcm vcm 0 0.9
vinp inp 0 1.19
vinn inn 0 1.01

* outputs held symmetrically about vcm, spread set by vspread
vspread spread 0 0
vcenter center 0 0.9
eop outp center spread 0 1
eon outn center spread 0 -1

.control
* replica ramp, outputs from 0.90 V to 0.30/1.50 V
dc vspread 0 0.6 0.005
let iout = (i(eop) - i(eon)) / 2
let rel = (iout / iout[0] - 1) * 100
let low = 0.9 - v(spread)
meas dc range_err_replica_pct find rel when v(spread)=0.27
meas dc replica_low_1pct_v find low when rel=-1
print range_err_replica_pct

* filter swing, vcm 1.10 V, outputs from 1.10 V to 0.95/1.25 V
alter vcm dc = 1.1
alter vcenter dc = 1.1
alter vinp dc = 1.25
alter vinn dc = 0.95
dc vspread 0 0.15 0.005
let iout = (i(eop) - i(eon)) / 2
let rel = (iout / iout[0] - 1) * 100
meas dc range_err_filter_pct find rel when v(spread)=0.15
print range_err_filter_pct
.endc
.end
