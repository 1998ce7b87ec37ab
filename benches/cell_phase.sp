Excess phase of one gm_cell at 10 MHz

xcell inp inn outp outn vcm ib pd vdd 0 gm_cell

* follower well junctions of the drawn cell, which Magic leaves out
* The extraction must match spice/gm_cell.spice for LVS, so the junctions join the
* cell's inner nets here, by their hierarchical names.
.subckt follower_wells xp xn sp sn vdd
.include $ROOT/build/layout/gm_cell_wells.spice
.ends follower_wells
xwells xcell.xp xcell.xn xcell.sp xcell.sn vdd follower_wells

* supply, reference and bias
vsup vdd 0 {vdd}
vcm vcm 0 1.1
vpd pd 0 0
ibias vdd ib {ibias}
.param ibias=2.5u

* differential drive at 1.10 V common mode, 200 ohm a side
vinp inp_source 0 dc 1.1 ac 0.5
vinn inn_source 0 dc 1.1 ac -0.5
rinp inp_source inp 200
rinn inn_source inn 200

* outputs held at 1.10 V, current sensed in 0 V sources
vhold hold 0 1.1
vsp outp hold 0
vsn outn hold 0

.control
* short-circuit transconductance, well below and at 10 MHz
ac lin 1 1k 1k
let gm_low = (i(vsp) - i(vsn)) / 2
set low = $curplot
ac lin 1 10meg 10meg
let gm_high = (i(vsp) - i(vsn)) / 2
let gm_us = real({$low}.gm_low) * 1e6
print gm_us

* phase lag past the low-frequency phase, positive for a lag
let excess_phase_deg = -cph(gm_high / {$low}.gm_low) * 180 / pi
let excess_phase_mag_deg = abs(excess_phase_deg)
print excess_phase_deg
print excess_phase_mag_deg
.endc
.end
