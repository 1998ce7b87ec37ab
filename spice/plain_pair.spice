* plain_pair, source-degenerated reference pair
.subckt plain_pair inp inn outp outn vcm ib pd vdd vss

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
xsgp vtl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pfet unit bias, 2.5 uA in W=2 L=1 (Vov near 0.2 V)
xmb1 vbp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gates, 2.5 uA each
* Long weak diodes give vcp near vdd-1.5 V and vcn near 0.87 V, so each cascode keeps about 0.2 V across its source device.
xmb3 vcp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb5 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb6 vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail bias, 2.5 uA
xmb7 vtl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb8 vtl vtl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.63 l=1 ad=0.18 as=0.18 pd=1.86 ps=1.86

* input pair, body tied to source as in gm_cell
xm1p dp inp xp xp sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xm1n dn inn xn xn sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48

* degeneration, 2 x 1.1 kohm, sized for Gm 250 uS with the pair's 1/gm and the 1.25 output ratio
xrdp xp xm vss sky130_fd_pr__res_high_po w=2 l=2.55
xrdn xm xn vss sky130_fd_pr__res_high_po w=2 l=2.55

* split tails, 67 uA each
xtlp xp vtl vss vss sky130_fd_pr__nfet_01v8_lvt w=16.8 l=1 nf=8 ad=2.44 as=3.05 pd=21.4 ps=26.8
xtln xn vtl vss vss sky130_fd_pr__nfet_01v8_lvt w=16.8 l=1 nf=8 ad=2.44 as=3.05 pd=21.4 ps=26.8

* drain diodes
xldp dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=32 ad=9.28 as=9.57 pd=96.64 ps=99.63
xldn dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=32 ad=9.28 as=9.57 pd=96.64 ps=99.63

* output sinks and cascodes, 84 uA each
xm9p cnp vtl vss vss sky130_fd_pr__nfet_01v8_lvt w=21 l=1 nf=10 ad=3.05 as=3.65 pd=24.2 ps=29.0
xm9n cnn vtl vss vss sky130_fd_pr__nfet_01v8_lvt w=21 l=1 nf=10 ad=3.05 as=3.65 pd=24.2 ps=29.0
xcnp outp vcn cnp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xcnn outn vcn cnn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
xcpp outp vcp cpp vdd sky130_fd_pr__pfet_01v8 w=64 l=0.75 nf=12 ad=9.28 as=10.05 pd=74.7 ps=80.3
xcpn outn vcp cpn vdd sky130_fd_pr__pfet_01v8 w=64 l=0.75 nf=12 ad=9.28 as=10.05 pd=74.7 ps=80.3

* output sources, 15/16 of the drain current copied and 8 units under common-mode control
xoap cpp dp vdd vdd sky130_fd_pr__pfet_01v8 w=63 l=1 nf=30 ad=9.14 as=9.44 pd=72.3 ps=76.8
xoan cpn dn vdd vdd sky130_fd_pr__pfet_01v8 w=63 l=1 nf=30 ad=9.14 as=9.44 pd=72.3 ps=76.8
xobp cpp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.22 pd=40.32 ps=45.3
xobn cpn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=4.64 as=5.22 pd=40.32 ps=45.3

* common-mode feedback, differential-difference pairs, 2 x 5 uA
* Long, narrow lvt pairs keep the loop gain low enough for three loops on one node.
xtca tca ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xtcb tcb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.87 pd=4.58 ps=6.87
xca1 sen outp tca vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xca2 vcmfb vcm tca vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb1 sen outn tcb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcb2 vcmfb vcm tcb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcls sen sen vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87
xclf vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87

* wire loads, estimated
cwxp xp vss 5f
cwxn xn vss 5f
cwdp dp vss 5f
cwdn dn vss 5f
cwtl vtl vss 5f
cwop outp vss 5f
cwon outn vss 5f
cwcm vcmfb vss 3f
.ends plain_pair
