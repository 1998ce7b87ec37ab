Gm of one gm_cell against a damping resistor

xcell inp inn outp outn vcm ib pd vdd 0 gm_cell

* supply, reference and bias
vsup vdd 0 {vdd}
vcm vcm 0 1.1
vpd pd 0 0
ibias vdd ib 2.5u

* differential drive at 1.10 V common mode
vinp inp 0 dc 1.1 ac 0.5
vinn inn 0 dc 1.1 ac -0.5

* outputs held at 1.10 V
vhold hold 0 1.1
vsp outp hold 0
vsn outn hold 0

* damping resistor, four units of the degeneration string, 0.1 V across it at 1.10 V
vra ra 0 1.15
vrb rb 0 1.05
xrd1 ra rd1 0 sky130_fd_pr__res_high_po_2p85 l=7.5
xrd2 rd1 rd2 0 sky130_fd_pr__res_high_po_2p85 l=7.5
xrd3 rd2 rd3 0 sky130_fd_pr__res_high_po_2p85 l=7.5
xrd4 rd3 rb 0 sky130_fd_pr__res_high_po_2p85 l=7.5

.control
op
let rd_ohm = 0.1 / i(vrb)
print rd_ohm

* transconductance at 1 kHz
ac lin 1 1k 1k
let gm = real(i(vsp) - i(vsn)) / 2
let gm_us = gm * 1e6
print gm_us

* error against the typical product
* Set gm_rd_typical to the gm_us times rd_ohm product of the tt run whenever the cell changes.
let gm_rd_typical = 1.00337
let gm_rd_err_pct = 100 * (gm * op1.rd_ohm / gm_rd_typical - 1)
print gm_rd_err_pct
.endc
.end
