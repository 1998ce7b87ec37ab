Headroom of one gm_cell at the 0.61 Vpp peak

xcell inp inn outp outn vcm ib pd vdd 0 gm_cell

* supply, reference and bias
vsup vdd 0 {vdd}
vcm vcm 0 1.1
vpd pd 0 0
ibias vdd ib 2.5u

* input at its peak, 0.305 V differential about 1.10 V
* The n side then carries the peak branch current, and the p follower sees the highest input.
vpeak peak 0 0.305
einp inp mid peak 0 0.5
einn inn mid peak 0 -0.5
vmid mid 0 1.1

* outputs held at 1.10 V
vhold hold 0 1.1
vsp outp hold 0
vsn outn hold 0

.control
* Device figures are read by instance name, so this deck needs the schematic.
op

* follower on the high input, and its own source
let follower_vds = v(xcell.dp) - v(xcell.xp)
let follower_vdsat = @m.xcell.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* feedback device and its source resistors
let feedback_id_ua = @m.xcell.xm2n.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let feedback_vds = v(xcell.xn) - v(xcell.s2n)
let feedback_vdsat = @m.xcell.xm2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let feedback_drop = v(xcell.s2n)

* output copy and its source resistors
let copy_vds = v(xcell.cnn) - v(xcell.s9n)
let copy_vdsat = @m.xcell.xm9n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let copy_drop = v(xcell.s9n)

* cross-coupled copy on the other side's follower drain
let cross_vds = v(xcell.dp) - v(xcell.sfp)
let cross_vdsat = @m.xcell.xpfp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let cross_drop = v(xcell.sfp)

* follower current source and its resistor
let source_vsd = v(xcell.sin) - v(xcell.dn)
let source_vdsat = abs(@m.xcell.xipn.msky130_fd_pr__pfet_01v8[vdsat])
let source_drop = v(vdd) - v(xcell.sin)

* output cascodes and sources
let ncascode_vds = v(outn) - v(xcell.cnn)
let ncascode_vdsat = @m.xcell.xcnn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pcascode_vsd = v(xcell.cpn) - v(outn)
let pcascode_vdsat = abs(@m.xcell.xcpn.msky130_fd_pr__pfet_01v8[vdsat])
let output_source_vsd = v(vdd) - v(xcell.cpn)
let output_source_vdsat = abs(@m.xcell.xoan.msky130_fd_pr__pfet_01v8[vdsat])

print follower_vds follower_vdsat
print feedback_id_ua feedback_vds feedback_vdsat feedback_drop
print copy_vds copy_vdsat copy_drop
print cross_vds cross_vdsat cross_drop
print source_vsd source_vdsat source_drop
print ncascode_vds ncascode_vdsat pcascode_vsd pcascode_vdsat
print output_source_vsd output_source_vdsat
.endc
.end
