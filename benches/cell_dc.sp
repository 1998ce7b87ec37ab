Gain, common mode and supply current of one gm_cell

* held cell for Gm and output conductance
xcell inp inn outp outn vcm ib pd vdd 0 gm_cell
vsup vdd 0 {vdd}
vcm vcm 0 1.1
vpd pd 0 0
ibias vdd ib 2.5u
vinp inp 0 dc 1.1 ac 0.5
vinn inn 0 dc 1.1 ac -0.5
vhold hold 0 1.1
vsp outp hold 0 ac 0
vsn outn hold 0 ac 0

* free cell on its own supply, outputs set by its common-mode loop
xfree inp inn freep freen vcmfree ibfree pdfree vddfree 0 gm_cell
vsupfree vddfree 0 {vdd}
vcmfree vcmfree 0 1.1
vpdfree pdfree 0 0
ibfree vddfree ibfree 2.5u

.control
* supply current and common-mode error at vcm = 1.10 V
op
let idd_ua = -i(vsupfree) * 1e6
let cm_err_110_mv = ((v(freep) + v(freen)) / 2 - 1.1) * 1000
print idd_ua
print cm_err_110_mv

* common-mode error at vcm = 0.90 V
alter vcmfree dc = 0.9
op
let cm_err_090_mv = ((v(freep) + v(freen)) / 2 - 0.9) * 1000
print cm_err_090_mv

* power-down current, less the 2.5 uA that the bias source sinks through the cell
alter vcmfree dc = 1.1
alter vpdfree dc = {vdd}
op
let pd_current_ua = -i(vsupfree) * 1e6 - 2.5
print pd_current_ua

* DC gain, Gm over differential output conductance at 1 kHz
ac lin 1 1k 1k
let gm = real(i(vsp) - i(vsn)) / 2
set gmplot = $curplot
alter vinp acmag = 0
alter vinn acmag = 0
alter vsp acmag = 0.5
alter vsn acmag = 0.5
alter @vsn[acphase] = 180
ac lin 1 1k 1k
let go = abs(real(i(vsp) - i(vsn)) / 2)
let dc_gain_db = db({$gmplot}.gm / go)
print dc_gain_db
.endc
.end
