* gm_cell, super-source-follower transconductor with positive-feedback boost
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
* A floating follower drain would turn the level shifter on into the grounded feedback gate.
xsdp dp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsdn dn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pfet unit bias, 2.5 uA in W=2 L=1 (Vov near 0.2 V)
xmb1 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gates, 2.5 uA each
* vcp near vdd-1.5 V keeps about 0.2 V across each output source.
* vcn near 1.03 V puts the output copy's drain near 0.35 V, close to the feedback device's
* own drain voltage, so the copy ratio holds over the whole swing. At 0.2 V the copy sat at
* the edge of saturation and its falling ratio set the cell's HD3. Much higher, and the
* replica's cascodes leave saturation at the bottom of its ramp.
xmb3 vcp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb5 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb6 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower current sources, 25 units (62.5 uA)
xipp dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=25 ad=7.54 as=7.54 pd=59.5 ps=59.5
xipn dn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 nf=25 ad=7.54 as=7.54 pd=59.5 ps=59.5

* input followers
* Bodies are tied to the sources in a deep n-well, so the follower sources track the inputs without body effect.
xm1p dp inp xp xp sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xm1n dn inn xn xn sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48

* degeneration, 2 x 3 kohm
* The output copies are 1.5 times the feedback devices, so each follower branch
* carries only two thirds of the output signal current.
xrdp1 xp rdp vss sky130_fd_pr__res_high_po_1p41 l=5.36
xrdp2 rdp xm vss sky130_fd_pr__res_high_po_1p41 l=5.36
xrdn1 xm rdn vss sky130_fd_pr__res_high_po_1p41 l=5.36
xrdn2 rdn xn vss sky130_fd_pr__res_high_po_1p41 l=5.36

* level shifters, 5 uA
* The shift holds the follower drains near 1.2 V, so the followers stay saturated over the full swing.
xlsp vdd dp sp sp sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsn vdd dn sn sn sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlkp sp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlkn sn ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate stoppers, about 360 ohm
* The follower loop and the common-mode loop each pass through one of these
* resistors (sp to gp, vcmfb to cmg), so a testbench can break a loop across it.
xrgp sp gp vss sky130_fd_pr__res_high_po_2p85 l=1.93
xrgn sn gn vss sky130_fd_pr__res_high_po_2p85 l=1.93
xrcm vcmfb cmg vss sky130_fd_pr__res_high_po_2p85 l=1.93

* feedback devices, Ip less the signal current
xm2p xp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=10 ad=1.74 as=2.03 pd=14.03 ps=16.32
xm2n xn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=10 ad=1.74 as=2.03 pd=14.03 ps=16.32

* positive feedback, cross-coupled copies
* W=0.84 against 20 (4.2%) pulls each follower's current by the other side's signal and
* cancels the residual follower source impedance, so the resistor sees the input within 0.5%.
xpfp dp gn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpfn dn gp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output copies, 1.5 times the feedback devices, and cascodes
xm9p cnp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=15 ad=4.64 as=4.64 pd=36.6 ps=36.6
xm9n cnn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=15 ad=4.64 as=4.64 pd=36.6 ps=36.6
xcnp outp vcn cnp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xcnn outn vcn cnn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xcpp outp vcp cpp vdd sky130_fd_pr__pfet_01v8 w=64 l=0.75 nf=12 ad=9.28 as=10.05 pd=74.7 ps=80.3
xcpn outn vcp cpn vdd sky130_fd_pr__pfet_01v8 w=64 l=0.75 nf=12 ad=9.28 as=10.05 pd=74.7 ps=80.3

* output sources, 29 fixed units and 8 under common-mode control
* The fixed part leaves the controlled units near their mid current, so the output common mode sits within a few mV of vcm.
xoap cpp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=58 l=1 nf=29 ad=8.7 as=9.0 pd=70.0 ps=72.0
xoan cpn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=58 l=1 nf=29 ad=8.7 as=9.0 pd=70.0 ps=72.0
xobp cpp cmg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.22 pd=40.32 ps=45.3
xobn cpn cmg vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.22 pd=40.32 ps=45.3

* common-mode feedback, differential-difference pairs, 2 x 5 uA
* W=4 L=0.5 pairs hold the common-mode error near 2 mV with three loops on one node.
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

* phase lead, about 21 fF across the degeneration
xclp xp xn sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xcln xn xp sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8

* shifter bypass, 0.25 pF
* Bypass each shifter so that the feedback gate pole does not ring in the follower loop.
* The bypass also slows the loop, so it is kept to the size that leaves about 15% of Gm
* peaking near 80 MHz. With 0.5 pF the lag at 10 MHz moved 0.3 degree between -20 C and 85 C,
* more than the lead capacitor can follow.
xcbp dp sp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcbn dn sn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends gm_cell
