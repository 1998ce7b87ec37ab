* replica integrator
.subckt replica vinp vinn vcm vcmr rst int chop half pd ib p n d0 d1 d2 d3 d4 vdd vss cfix=2.648p cunit=101f

* MIM side and switch finger of one bank unit, as cap_bank sizes them
.param side_unit = {sqrt(cunit/2e-15)-0.15}
.param finger = {3.0*cunit/9.43e-14}

* replica cell, output common mode at vcmr
xgm inp inn outp outn vcmr ib pd vdd vss gm_cell

* window, reset and chopping switches
xsw vinp vinn vcm rst int chop inp inn outp outn p n vdd vss rep_switch

* two C1a banks in parallel
xca p n d0 d1 d2 d3 d4 vdd vss cap_bank cfix={cfix} cunit={cunit}
xcb p n d0 d1 d2 d3 d4 vdd vss cap_bank cfix={cfix} cunit={cunit}

* half-unit trial capacitor for the rounding step
* One C1a unit a side is half a step of the two banks at every code. It is built
* as a bank bit, so its off-state load and switch resistance match a bank unit.
xdihn dbh half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdihp dbh half vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdohn gh dbh vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xdohp gh dbh vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cwgh gh vss 3f
xchp p bph sky130_fd_pr__cap_mim_m3_1 w={side_unit} l={side_unit}
xshp bph gh vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w={finger} ad={0.145*finger} as={2*0.145*finger} pd={finger/2+0.58} ps={2*(finger/2+0.58)}
cwbph bph vss {0.02*cunit}
xchn n bnh sky130_fd_pr__cap_mim_m3_1 w={side_unit} l={side_unit}
xshn bnh gh vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w={finger} ad={0.145*finger} as={2*0.145*finger} pd={finger/2+0.58} ps={2*(finger/2+0.58)}
cwbnh bnh vss {0.02*cunit}

* wire loads, estimated
cwp p vss 20f
cwn n vss 20f
cwip inp vss 5f
cwin inn vss 5f
.ends replica
