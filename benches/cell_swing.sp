Branch current swing of one gm_cell at 0.61 Vpp

xcell inp inn outp outn vcm ib pd vdd 0 gm_cell

* supply, reference and bias
vsup vdd 0 {vdd}
vcm vcm 0 1.1
vpd pd 0 0
ibias vdd ib {ibias}
.param ibias=2.5u

* differential input about 1.10 V
vdif dif 0 0
einp inp mid dif 0 0.5
einn inn mid dif 0 -0.5
vmid mid 0 1.1

* outputs held at 1.10 V
vhold hold 0 1.1
vsp outp hold 0
vsn outn hold 0

.control
* feedback branch current read across its source resistors
op
let rest_p = v(xcell.s2p)
let rest_n = v(xcell.s2n)
dc vdif -0.305 0.305 0.005
let change_p = abs(v(xcell.s2p) - op1.rest_p) / op1.rest_p
let change_n = abs(v(xcell.s2n) - op1.rest_n) / op1.rest_n
let peak_p = vecmax(change_p)
let peak_n = vecmax(change_n)
let branch_peak_ratio = max(peak_p, peak_n)
print peak_p
print peak_n
print branch_peak_ratio
.endc
.end
