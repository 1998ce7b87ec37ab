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

* follower source bias, 5.5 uA, ten resistor units in series
* The follower sources are degenerated for noise, so their diode carries ten of the same
* resistor unit at a tenth of the current. At ss_cold vbi sits near 0.25 V, so xmbk is
* close to the edge of saturation there.
xmbk vbi ib vss vss sky130_fd_pr__nfet_01v8 w=4.37 l=2 ad=1.27 as=1.27 pd=9.48 ps=9.48
xmbi vbi vbi sib vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.5 nf=2 ad=0.81 as=1.62 pd=6.18 ps=12.36
xrsib_1 vdd rib1 vss sky130_fd_pr__res_high_po_1p41 l=10
xrsib_2 rib1 rib2 vss sky130_fd_pr__res_high_po_1p41 l=10
xrsib_3 rib2 rib3 vss sky130_fd_pr__res_high_po_1p41 l=10
xrsib_4 rib3 rib4 vss sky130_fd_pr__res_high_po_1p41 l=10
xrsib_5 rib4 rib5 vss sky130_fd_pr__res_high_po_1p41 l=10
xrsib_6 rib5 rib6 vss sky130_fd_pr__res_high_po_1p41 l=10
xrsib_7 rib6 rib7 vss sky130_fd_pr__res_high_po_1p41 l=10
xrsib_8 rib7 rib8 vss sky130_fd_pr__res_high_po_1p41 l=10
xrsib_9 rib8 rib9 vss sky130_fd_pr__res_high_po_1p41 l=10
xrsib_10 rib9 sib vss sky130_fd_pr__res_high_po_1p41 l=10
xsbi vbi pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower current sources, ten times the diode, one resistor unit each (0.16 V)
* The buffered follower drains sit higher at ss_cold, so the units are L=10 and the sources
* W=56 to keep them saturated there. This costs 0.2 of noise factor.
xrsip sip vdd vss sky130_fd_pr__res_high_po_1p41 l=10
xrsin sin vdd vss sky130_fd_pr__res_high_po_1p41 l=10
xipp dp vbi sip vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=28 ad=8.12 as=8.41 pd=64.12 ps=66.41
xipn dn vbi sin vdd sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=28 ad=8.12 as=8.41 pd=64.12 ps=66.41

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

* follower drain buffer, native followers and a cross-coupled sink pair
* The gate of a native follower draws no current from the follower drain and its source
* sits about 0.1 V above it, so the feedback gates no longer load the follower loop. Each
* sink is gated from the other side's follower, which lifts the differential gain to 2.3
* to 3.0 at 10 MHz and leaves the common-mode gain under one. The follower is narrow so
* that its gm stays low against the sinks'. The sinks' source resistors (about 0.6 kohm)
* hold the gain nearly flat over the corners. Without them it reached 6.7 at ss_hot.
xbfp vfd dp bp vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbfn vfd dn bn vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbsp bp bn tsp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xbsn bn bp tsn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* A native follower still conducts with its gate at ground, so its drains are switched off
* in power-down.
xsfd vfd pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrsdp tsp bt vss sky130_fd_pr__res_high_po_1p41 l=1.3
xrsdn tsn bt vss sky130_fd_pr__res_high_po_1p41 l=1.3
xbt bt ib vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* buffer level shift, 7.5 uA through seven resistor units (0.22 V), 3 pF bypass
* The sinks pull the shifter towards ground, so a follower that is off leaves the feedback
* gate low and the follower drain rises out of it. A current source into the feedback gate
* instead held the cell with the follower drains near 0.2 V. The bypass keeps the feedback
* gates on the follower's low impedance above about 1 MHz. With five units the follower
* drains sat 0.1 V lower at tt, the input followers left saturation at the signal peak and
* HD3 at 5 MHz rose by 11 dB.
xbyp sp ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xbyn sn ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xrbp_1 bp rbp1 vss sky130_fd_pr__res_high_po_1p41 l=17
xrbp_2 rbp1 rbp2 vss sky130_fd_pr__res_high_po_1p41 l=17
xrbp_3 rbp2 rbp3 vss sky130_fd_pr__res_high_po_1p41 l=17
xrbp_4 rbp3 rbp4 vss sky130_fd_pr__res_high_po_1p41 l=17
xrbp_5 rbp4 rbp5 vss sky130_fd_pr__res_high_po_1p41 l=17
xrbp_6 rbp5 rbp6 vss sky130_fd_pr__res_high_po_1p41 l=17
xrbp_7 rbp6 sp vss sky130_fd_pr__res_high_po_1p41 l=17
xrbn_1 bn rbn1 vss sky130_fd_pr__res_high_po_1p41 l=17
xrbn_2 rbn1 rbn2 vss sky130_fd_pr__res_high_po_1p41 l=17
xrbn_3 rbn2 rbn3 vss sky130_fd_pr__res_high_po_1p41 l=17
xrbn_4 rbn3 rbn4 vss sky130_fd_pr__res_high_po_1p41 l=17
xrbn_5 rbn4 rbn5 vss sky130_fd_pr__res_high_po_1p41 l=17
xrbn_6 rbn5 rbn6 vss sky130_fd_pr__res_high_po_1p41 l=17
xrbn_7 rbn6 sn vss sky130_fd_pr__res_high_po_1p41 l=17
xcbp bp sp sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xcbn bn sn sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

* gate stoppers, about 360 ohm
* The follower loop and the common-mode loop each pass through one of these
* resistors (sp to gp, vcmfb to cmg), so a testbench can break a loop across it.
xrgp sp gp vss sky130_fd_pr__res_high_po_2p85 l=1.93
xrgn sn gn vss sky130_fd_pr__res_high_po_2p85 l=1.93
xrcm vcmfb cmg vss sky130_fd_pr__res_high_po_2p85 l=1.93

* feedback devices, Ip less the signal current, two resistor units in parallel
* Output copies and feedback devices share one resistor unit, so their current ratio is
* set by unit counts, 2 in parallel here and 3 for the copies. The drop is about 0.13 V at
* rest and 0.24 V at the 0.61 Vpp peak. L=0.35 keeps the gate capacitance low.
xm2p xp gp s2p vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=10 ad=2.03 as=2.44 pd=16.90 ps=20.28
xm2n xn gn s2n vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=10 ad=2.03 as=2.44 pd=16.90 ps=20.28
xrs2p_1 s2p vss vss sky130_fd_pr__res_high_po_1p41 l=17
xrs2p_2 s2p vss vss sky130_fd_pr__res_high_po_1p41 l=17
xrs2n_1 s2n vss vss sky130_fd_pr__res_high_po_1p41 l=17
xrs2n_2 s2n vss vss sky130_fd_pr__res_high_po_1p41 l=17

* positive feedback, cross-coupled copies
* The buffered loop leaves less residual follower source impedance than the resistive
* shifter did, so each copy has about 90 kohm of narrow poly in place of twelve units
* (about 1/42 of the feedback device). The chain of wide units also led by 0.1 to
* 0.2 degree at 10 MHz through its own capacitance, and more at the high resistor corner.
xpfp dp gn sfp vss sky130_fd_pr__nfet_01v8_lvt w=0.583 l=0.35 ad=0.17 as=0.17 pd=1.75 ps=1.75
xpfn dn gp sfn vss sky130_fd_pr__nfet_01v8_lvt w=0.583 l=0.35 ad=0.17 as=0.17 pd=1.75 ps=1.75
xrsfp_1 sfp rfp1 vss sky130_fd_pr__res_high_po_0p35 l=56
xrsfp_2 rfp1 vss vss sky130_fd_pr__res_high_po_0p35 l=56
xrsfn_1 sfn rfn1 vss sky130_fd_pr__res_high_po_0p35 l=56
xrsfn_2 rfn1 vss vss sky130_fd_pr__res_high_po_0p35 l=56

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

.ends gm_cell
