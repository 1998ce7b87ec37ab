* biquad
.subckt biquad inp inn outp outn vcm ib1 ib2 ib3 ib4 d0 d1 d2 d3 d4 vdd vss
+ c1fix=2.648p c1unit=101f c2fix=8.534p c2unit=325.7f c1pad=0.3159p c2pad=0.9907p

* input cell into node 1
xgm1 inp inn n1p n1n vcm ib1 vss vdd vss gm_cell

* damping, node 1 onto itself with the outputs crossed
xgm2 n1p n1n n1n n1p vcm ib2 vss vdd vss gm_cell

* forward cell into node 2
xgm3 n1p n1n outp outn vcm ib3 vss vdd vss gm_cell

* feedback from node 2 with the outputs crossed
xgm4 outp outn n1n n1p vcm ib4 vss vdd vss gm_cell

* integrating banks
xc1 n1p n1n d0 d1 d2 d3 d4 vdd vss cap_bank cfix={c1fix} cunit={c1unit}
xc2 outp outn d0 d1 d2 d3 d4 vdd vss cap_bank cfix={c2fix} cunit={c2unit}

* node padding
* The replica integrates a little less than Gm T/C and the cells gain a little above 10 MHz, so
* a die trims fast on the bare banks. These MIMs take that shift out, centred between ss_cold and ff_cold.
xp1p n1p vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(c1pad/2e-15)-0.15} l={sqrt(c1pad/2e-15)-0.15}
xp1n n1n vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(c1pad/2e-15)-0.15} l={sqrt(c1pad/2e-15)-0.15}
xp2p outp vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(c2pad/2e-15)-0.15} l={sqrt(c2pad/2e-15)-0.15}
xp2n outn vss sky130_fd_pr__cap_mim_m3_1 w={sqrt(c2pad/2e-15)-0.15} l={sqrt(c2pad/2e-15)-0.15}

* wire loads, estimated
cw1p n1p vss 15f
cw1n n1n vss 15f
cw2p outp vss 15f
cw2n outn vss 15f
.ends biquad
