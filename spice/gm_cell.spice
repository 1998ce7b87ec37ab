* gm_cell, degenerated super-source-follower transconductor
.subckt gm_cell inp inn outp outn vcm ib pd vdd vss

* bias diode, 2.5 uA from the reference
* pd pulls every bias rail to its off state
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsbn ib pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xscp vcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xscm vcmfb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xscn vcn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsgp gp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsgn gn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower drains low in power-down
xsdp dp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsdn dn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pfet unit bias, 2.5 uA in W=4 L=2 (Vov near 0.2 V)
xmb1 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gates
* vcp comes from an hvt diode. Its higher threshold allows a wide diode at low overdrive,
* whose smaller rise with temperature leaves the pfet cascodes room at ss_hot.
* vcn is one lvt Vgs above the degeneration's centre tap, so the output copy's drain sits
* at the feedback device's own drain voltage at every corner and the copy ratio holds. The
* 1 uA that xmb6 puts into the centre tap splits evenly and only shifts the common mode.
xmb3 vcp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.1 l=2 ad=0.32 as=0.32 pd=2.78 ps=2.78
xmb5 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78
xmb6 vcn vcn xm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower source bias, 5.9 uA, ten resistor units in series
* The follower sources are degenerated for noise, so their diode carries ten of the same
* resistor unit at a tenth of the current. At ss_cold vbi sits near 0.18 V, so xmbk is
* close to the edge of saturation there.
xmbk vbi ib vss vss sky130_fd_pr__nfet_01v8 w=4.73 l=2 ad=1.37 as=1.37 pd=10.2 ps=10.2
xmbi vbi vbi sib vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrsib_1 vdd rib1 vss sky130_fd_pr__res_high_po_1p41 l=12
xrsib_2 rib1 rib2 vss sky130_fd_pr__res_high_po_1p41 l=12
xrsib_3 rib2 rib3 vss sky130_fd_pr__res_high_po_1p41 l=12
xrsib_4 rib3 rib4 vss sky130_fd_pr__res_high_po_1p41 l=12
xrsib_5 rib4 rib5 vss sky130_fd_pr__res_high_po_1p41 l=12
xrsib_6 rib5 rib6 vss sky130_fd_pr__res_high_po_1p41 l=12
xrsib_7 rib6 rib7 vss sky130_fd_pr__res_high_po_1p41 l=12
xrsib_8 rib7 rib8 vss sky130_fd_pr__res_high_po_1p41 l=12
xrsib_9 rib8 rib9 vss sky130_fd_pr__res_high_po_1p41 l=12
xrsib_10 rib9 sib vss sky130_fd_pr__res_high_po_1p41 l=12
xsbi vbi pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower current sources, ten times the diode, one resistor unit each (0.19 V)
xrsip sip vdd vss sky130_fd_pr__res_high_po_1p41 l=12
xrsin sin vdd vss sky130_fd_pr__res_high_po_1p41 l=12
xipp dp vbi sip vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xipn dn vbi sin vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

* input followers
* Bodies are tied to the sources in a deep n-well, so the follower sources track the inputs without body effect.
* W=48 lowers their Vgs, which gives the degenerated feedback devices below them room.
xm1p dp inp xp xp sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xm1n dn inn xn xn sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* degeneration, 6 x 1 kohm on wide poly for matching
* The output copies are 1.5 times the feedback devices, so each follower branch
* carries only two thirds of the output signal current. A damping resistor of
* four of these units is about 1/Gm.
xrdp1 xp rdp1 vss sky130_fd_pr__res_high_po_2p85 l=7.5
xrdp2 rdp1 rdp2 vss sky130_fd_pr__res_high_po_2p85 l=7.5
xrdp3 rdp2 xm vss sky130_fd_pr__res_high_po_2p85 l=7.5
xrdn3 xm rdn2 vss sky130_fd_pr__res_high_po_2p85 l=7.5
xrdn2 rdn2 rdn1 vss sky130_fd_pr__res_high_po_2p85 l=7.5
xrdn1 rdn1 xn vss sky130_fd_pr__res_high_po_2p85 l=7.5

* resistive level shifters, 2 of 9 units, so the follower drain sits at 1.29 times the feedback gate
* A resistor shift leaves the follower drains near 1.0 V, where an nfet shifter held them
* near 1.3 V at ss_cold, so the follower sources gain room for their degeneration. The sink
* is a resistor because a 5 uA nfet sink there gave a quarter of the cell's noise.
xlsp_1 dp lsp vss sky130_fd_pr__res_high_po_0p35 l=56
xlsp_2 lsp sp vss sky130_fd_pr__res_high_po_0p35 l=56
xlsn_1 dn lsn vss sky130_fd_pr__res_high_po_0p35 l=56
xlsn_2 lsn sn vss sky130_fd_pr__res_high_po_0p35 l=56
xlkp_1 sp lkp1 vss sky130_fd_pr__res_high_po_0p35 l=56
xlkp_2 lkp1 lkp2 vss sky130_fd_pr__res_high_po_0p35 l=56
xlkp_3 lkp2 lkp3 vss sky130_fd_pr__res_high_po_0p35 l=56
xlkp_4 lkp3 lkp4 vss sky130_fd_pr__res_high_po_0p35 l=56
xlkp_5 lkp4 lkp5 vss sky130_fd_pr__res_high_po_0p35 l=56
xlkp_6 lkp5 lkp6 vss sky130_fd_pr__res_high_po_0p35 l=56
xlkp_7 lkp6 vss vss sky130_fd_pr__res_high_po_0p35 l=56
xlkn_1 sn lkn1 vss sky130_fd_pr__res_high_po_0p35 l=56
xlkn_2 lkn1 lkn2 vss sky130_fd_pr__res_high_po_0p35 l=56
xlkn_3 lkn2 lkn3 vss sky130_fd_pr__res_high_po_0p35 l=56
xlkn_4 lkn3 lkn4 vss sky130_fd_pr__res_high_po_0p35 l=56
xlkn_5 lkn4 lkn5 vss sky130_fd_pr__res_high_po_0p35 l=56
xlkn_6 lkn5 lkn6 vss sky130_fd_pr__res_high_po_0p35 l=56
xlkn_7 lkn6 vss vss sky130_fd_pr__res_high_po_0p35 l=56

* gate stoppers, about 360 ohm
* The follower loop and the common-mode loop each pass through one of these
* resistors (sp to gp, vcmfb to cmg), so a testbench can break a loop across it.
xrgp sp gp vss sky130_fd_pr__res_high_po_2p85 l=1.93
xrgn sn gn vss sky130_fd_pr__res_high_po_2p85 l=1.93
xrcm vcmfb cmg vss sky130_fd_pr__res_high_po_2p85 l=1.93

* feedback devices, Ip less the signal current, two resistor units in parallel
* Output copies, cross-coupled copies and feedback devices share one resistor unit, so
* their current ratios are set by unit counts: 2 in parallel here, 3 for the copies, 12 in
* series for the cross-coupled copies (1/24). The drop is about 0.13 V at rest and 0.24 V
* at the 0.61 Vpp peak. L=0.35 keeps the gate capacitance, and with it the follower loop's
* lag at 10 MHz, low.
xm2p xp gp s2p vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=10 ad=2.03 as=2.44 pd=16.90 ps=20.28
xm2n xn gn s2n vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=10 ad=2.03 as=2.44 pd=16.90 ps=20.28
xrs2p_1 s2p vss vss sky130_fd_pr__res_high_po_1p41 l=17
xrs2p_2 s2p vss vss sky130_fd_pr__res_high_po_1p41 l=17
xrs2n_1 s2n vss vss sky130_fd_pr__res_high_po_1p41 l=17
xrs2n_2 s2n vss vss sky130_fd_pr__res_high_po_1p41 l=17

* positive feedback, cross-coupled copies
* One twenty-fourth of the feedback device pulls each follower's current by the other side's
* signal and cancels the residual follower source impedance.
xpfp dp gn sfp vss sky130_fd_pr__nfet_01v8_lvt w=0.583 l=0.35 ad=0.17 as=0.17 pd=1.75 ps=1.75
xpfn dn gp sfn vss sky130_fd_pr__nfet_01v8_lvt w=0.583 l=0.35 ad=0.17 as=0.17 pd=1.75 ps=1.75
xrsfp_1 sfp rfp1 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfp_2 rfp1 rfp2 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfp_3 rfp2 rfp3 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfp_4 rfp3 rfp4 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfp_5 rfp4 rfp5 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfp_6 rfp5 rfp6 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfp_7 rfp6 rfp7 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfp_8 rfp7 rfp8 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfp_9 rfp8 rfp9 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfp_10 rfp9 rfp10 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfp_11 rfp10 rfp11 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfp_12 rfp11 vss vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfn_1 sfn rfn1 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfn_2 rfn1 rfn2 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfn_3 rfn2 rfn3 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfn_4 rfn3 rfn4 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfn_5 rfn4 rfn5 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfn_6 rfn5 rfn6 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfn_7 rfn6 rfn7 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfn_8 rfn7 rfn8 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfn_9 rfn8 rfn9 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfn_10 rfn9 rfn10 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfn_11 rfn10 rfn11 vss sky130_fd_pr__res_high_po_1p41 l=17
xrsfn_12 rfn11 vss vss sky130_fd_pr__res_high_po_1p41 l=17

* output copies, 1.5 times the feedback devices, three units in parallel, and cascodes
xm9p cnp gp s9p vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.35 nf=15 ad=3.25 as=3.25 pd=27.04 ps=27.04
xm9n cnn gn s9n vss sky130_fd_pr__nfet_01v8_lvt w=21 l=0.35 nf=15 ad=3.25 as=3.25 pd=27.04 ps=27.04
xrs9p_1 s9p vss vss sky130_fd_pr__res_high_po_1p41 l=17
xrs9p_2 s9p vss vss sky130_fd_pr__res_high_po_1p41 l=17
xrs9p_3 s9p vss vss sky130_fd_pr__res_high_po_1p41 l=17
xrs9n_1 s9n vss vss sky130_fd_pr__res_high_po_1p41 l=17
xrs9n_2 s9n vss vss sky130_fd_pr__res_high_po_1p41 l=17
xrs9n_3 s9n vss vss sky130_fd_pr__res_high_po_1p41 l=17
xcnp outp vcn cnp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xcnn outn vcn cnn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xcpp outp vcp cpp vdd sky130_fd_pr__pfet_01v8 w=64 l=0.75 nf=12 ad=9.28 as=10.05 pd=74.7 ps=80.3
xcpn outn vcp cpn vdd sky130_fd_pr__pfet_01v8 w=64 l=0.75 nf=12 ad=9.28 as=10.05 pd=74.7 ps=80.3

* output sources, 26 fixed units and 12 under common-mode control
* The follower sources and the output sources take their bias from different mirrors. At
* L=1 the fixed units drifted 4% against the output copies over the corners, which moved
* the output common mode by up to 15 mV. At L=3 their larger Vdsat cost 1.7 dB of the
* filter's HD3 at ss_hot, so they and their diode are L=2.
xoap cpp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=104 l=2 nf=26 ad=15.66 as=16.24 pd=116.6 ps=120.9
xoan cpn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=104 l=2 nf=26 ad=15.66 as=16.24 pd=116.6 ps=120.9
xobp cpp cmg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=7.54 pd=60.48 ps=65.46
xobn cpn cmg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=7.54 pd=60.48 ps=65.46

* common-mode feedback, differential-difference pairs, 2 x 5 uA
* W=4 L=0.5 pairs, sized for three loops on one node
xtca tca ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xtcb tcb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xca1 sen outp tca vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xca2 vcmfb vcm tca vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb1 sen outn tcb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb2 vcmfb vcm tcb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcls sen sen vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87
xclf vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87

* start-up clamp
* kick falls only when both outputs sit far below vcm (sense current under the 2.5 uA sink),
* and the clamp then lifts the outputs until the next cells' followers conduct.
xksp kick sen vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87
xksn kick ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xskk kick pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsup outp kick vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=12.9 ps=25.8
xsun outn kick vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=12.9 ps=25.8

* shifter bypass, 0.5 pF
* The bypass makes the resistive shift a compensated divider, so the feedback gates see
* the follower drain without the pole of the 90 kohm shift against their capacitance.
xcbp dp sp sky130_fd_pr__cap_mim_m3_1 w=8 l=32
xcbn dn sn sky130_fd_pr__cap_mim_m3_1 w=8 l=32
.ends gm_cell
