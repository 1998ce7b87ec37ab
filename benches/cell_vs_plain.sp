* cell against plain pair, 5 MHz 0.6 Vpp

* supplies and bias
vdd vdd 0 {vdd}
vref ref 0 1.1
rvcm ref vcm 10k
cvcm vcm 0 20p
vpd pd 0 0
ibc vdd ibc 2.5u
ibp vdd ibp 2.5u
ibl1 vdd ibl1 2.5u
ibl2 vdd ibl2 2.5u

* differential drive through 200 ohm a side
vsp sp 0 sin(1.1 0.15 5meg)
vsn sn 0 sin(1.1 -0.15 5meg)
rsp sp inp 200
rsn sn inn 200

* devices under test
xcell inp inn cp cn vcm ibc pd vdd 0 gm_cell
xplain inp inn pp pn vcm ibp pd vdd 0 plain_pair

* loads, one gm_cell input and 1/Gm across each output
xlc cp cn lcp lcn vcm ibl1 pd vdd 0 gm_cell
xlp pp pn lpp lpn vcm ibl2 pd vdd 0 gm_cell
vlc lcp lcn 0
rlc lcn vcm 1meg
vlp lpp lpn 0
rlp lpn vcm 1meg
xtc1 cp tc vss sky130_fd_pr__res_high_po w=2 l=11
xtc2 tc cn vss sky130_fd_pr__res_high_po w=2 l=11
xtp1 pp tp vss sky130_fd_pr__res_high_po w=2 l=11
xtp2 tp pn vss sky130_fd_pr__res_high_po w=2 l=11
vss vss 0 0

.control
* linearize resamples at the 0.5 ns step of tran
tran 0.5n 2.2u 0 0.25n
linearize v(cp) v(cn) v(pp) v(pn)
let vcell = v(cp)-v(cn)
let vplain = v(pp)-v(pn)
wrdata cell.txt vcell
wrdata plain.txt vplain
meas tran cell_pp pp vcell from=1.2u to=2.2u
meas tran plain_pp pp vplain from=1.2u to=2.2u
.endc
.end
