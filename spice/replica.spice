* replica integrator
.subckt replica vinp vinn vcm vcmr rst int chop pd ib p n d0 d1 d2 d3 d4 vdd vss

* replica cell, output common mode at vcmr
xgm inp inn outp outn vcmr ib pd vdd vss gm_cell

* window, reset and chopping switches
xsw vinp vinn vcm rst int chop inp inn outp outn p n vdd vss rep_switch

* two C1a banks in parallel
xca p n d0 d1 d2 d3 d4 vdd vss cap_bank cfix=2.648p cunit=101f
xcb p n d0 d1 d2 d3 d4 vdd vss cap_bank cfix=2.648p cunit=101f

* wire loads, estimated
cwp p vss 20f
cwn n vss 20f
cwip inp vss 5f
cwin inn vss 5f
.ends replica
