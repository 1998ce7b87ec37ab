gm_cell layout
==============

The gm_cell with its CMFB is drawn by ``layout/gm_cell.tcl``, a Magic script that
places the kit's device generators (the procedures behind Magic's device menu)
and draws every wire itself. ``make layout`` runs it and writes
``build/layout/gm_cell.gds``, which ``signoff/santrimfilter.toml`` names as the
cell's layout, so every filter testbench simulates the extracted cell.

Magic extracts every gate stripe as a device of its own. ``make layout`` then
runs ``signoff extract`` and ``layout/merge_fingers.py``, which writes the
fingers of each device back as one device with the summed width and junctions
and nf set to the finger count, drops the dummies whose terminals all sit on one
net, and keeps every extracted capacitor. ``layout/add_wells.py`` then adds the
follower wells' junctions (below) and writes ``build/layout/gm_cell_merged.spice``,
which the filter testbenches simulate. The gm_cell configuration itself
simulates Magic's netlist.

.. figure:: ../figures/gm_cell_layout.png

   The drawn degenerated cell with the compact follower loop, from the GDS of
   ``make layout``, drawn by ``doc/plot_layout.py``, p side on the left. Bottom
   row: nfets, poly resistors and the deep n-well. Top row: the metal lead,
   pfets, poly resistors and the MIM bypass. The channel between them holds the
   metal3 tracks.

Arrangement
-----------

The cell is two mirror-image halves about one vertical axis, the p side on the
left and the n side on the right. Each half is drawn once, as one cell for the
bottom row and one for the top row, and placed twice, the p side mirrored. The
script lists the p side's devices from the axis outward and finds each device's
twin in the schematic (same model and sizes, every net swapped to the other
side), so the two halves are exact mirror images by construction. The script
stops if a device has no twin or is in no row. Devices that have no twin (bias,
power-down switches, start-up clamp, CMFB loads and xrcm) are placed beyond the
p side's outer end.

Each row faces the channel. Every group of a row is lifted until its channel
edge meets the channel, so that its stubs stay short, and only its supply
straps run back to the rail. The script draws each row once in a scratch cell
to find the groups' heights. Inside each device the gates are joined by a
metal1 bar on the channel side, the sources by a metal1 bar on the far side and
the drains by a metal2 bar across the middle. Every terminal that is not on the
row's supply is brought to the channel by a metal2 stub.

========================================= ============================ ===========================
Devices (p side, from the axis outward)   Row                          Distance from the axis
========================================= ============================ ===========================
Metal lead (xp to xn)                     top, metal2 and metal3       1.0 to 11.0 um
xpfn, xm2p, xm9p, xsdp, xsgp with dummies bottom, ring                 1.0 to 52.4 um
xipp (follower source)                    top                          13.0 to 31.7 um
xrgp, xlsp, xlkp (gate stopper, shifter)  top, poly                    33.7 to 54.6 um
xm1p (follower)                           bottom, deep n-well          54.4 to 70.2 um
xcbp (shifter bypass)                     top, MIM                     56.6 to 67.9 um
xrdp1, xrdp2, xrdp3 (degeneration)        bottom, poly                 72.2 to 85.3 um
xrsip                                     top, poly                    69.9 to 72.8 um
xrs2p, xrs9p, then xrsfn (12 in series)   bottom, poly                 87.3 to 138.6 um
xcnp, CMFB half (xtca, xca1, xca2)        bottom, CMFB in a ring       140.6 to 170.9 um
xsup, xcpp, xobp, xoap                    top                          74.8 to 170.4 um
========================================= ============================ ===========================

The copy array of each side holds its feedback device (xm2p, two units of five
fingers), its output copy (xm9p, three units of five fingers), the
cross-coupled copy whose gate is on the same net (xpfn, gate gp, one finger)
and the follower drain and gate pull-downs (xsdp, xsgp), with a dummy at each
end. Their source resistors sit in the next group, the
parallel units of one device side by side and the cross-coupled copy's twelve
units in series. The cross-coupled copy sits at the end of the array nearest
the axis, because its drain belongs to the other side and must cross it.

Poly resistors stand across the row. The level shifter's nine units of 56 um
stand side by side too, which makes the top row 57 um high but keeps the
shifter 21 um wide. The script can still lay long units along the row, one
above the other (a stack). Neighbours in a series string share a net on one end and
are joined there on metal1, and a net that only the two of them use gets no
stub. An end on the row's supply goes straight down to the rail.

Common centroid was dropped where it conflicts with the mirror halves.

- The followers are placed one a side, near the axis, each in one isolated
  p-well. An ABBA row would give xp one span over the whole quad and xn half of
  it, and a cross quad needs a second row of deep n-well. The followers'
  centroids are 47 um apart, so a gradient of 1 mV/mm would give 0.05 mV,
  against about 0.8 mV of random offset for W L = 24 um2 (AVt near 4 mV um).
  The followers have no dummies, since each sits alone in its well and both
  see the same well edges.
- The degeneration string runs xp, xrdp1, xrdp2, xrdp3, xm, xrdn3, xrdn2,
  xrdn1, xn, mirrored about the axis, with its midpoint xm reached through a
  track. Gm follows the string's total resistance. The centre tap xm carries only the
  cascode bias diode's 1 uA, which splits evenly between the sides.
- The feedback devices and output copies keep equal unit sizes and dummies at
  both ends of the array.

Tracks
------

In the channel each net has a metal3 track. Stubs from the bottom row reach
their track on metal2, and stubs from the top row land on metal2 above the
tracks and cross them on metal4. The tracks are assigned by hand, one net pair
at a time, in the order of the table at the top of the script. The two nets of
a pair that stays on its own side (gp/gn, sp/sn, cnp/cnn) share one track, the
p net left of the axis and the n net right of it, and short nets whose spans
do not overlap share a track too. The pairs that cross the axis (xp/xn to the
lead, dp/dn to the cross-coupled copies) get a track each. The follower loop's
nets have a free track on each side and no shields, because each femtofarad to
a quiet net adds about 0.02 degree of lag at 10 MHz, and sp/sn lie at the top
of the channel, since all their stubs come from the top row. Since the halves
are mirror images, both nets of every pair have the same length. The script
stops if two nets on one track overlap or if a net has no track. A net of the
n side is the p net's name with its last p turned to n (rfp3 and rfn3), except
tca and tcb, and vcn and vcp, which are both shared.

===== ================================= ==================================
Track Nets                              Note
===== ================================= ==================================
0     vss                               whole width
2     gp / gn
4, 6  xp, xn                            cross the axis
8, 10 dp, dn                            cross the axis
12    vss                               whole width
13    cnp / cnn
14    outp / outn, inp / inn
15    vss                               whole width
16    cpp / cpn, sip / sin, pdb
17    s2p / s2n, tca / tcb, sib
18    s9p / s9n                         output copy sources
19    sfn / sfp                         cross-coupled copy sources
20    xm                                degeneration centre tap
21-31 vcm, sen, vcmfb, cmg, kick, ib,   shared nets
      pd, vcn, vcp, vbp, vbi
32    vdd                               whole width
34    sp / sn
===== ================================= ==================================

Tracks 1, 3, 5, 7, 9, 11 and 33 are left free.

The vss tracks are joined on metal4 at the left end of the channel. The single
vdd track needs no join. Every port and the inner nets that the stability
testbench drives (sp, sn, gp, gn, vcmfb and cmg) are labelled on their tracks in
the top cell, so they keep their names after extraction.

Rings and rails
---------------

Each copy array and each CMFB half sits in a ring of substrate taps (p+
diffusion with licon, li and metal1) on vss, 0.7 um clear of its units. The
ring's bottom side is the row's tap strip.

A metal2 rail 2.2 um wide runs along the far edge of each row, vss under the
bottom row and vdd over the top row. Every unit whose source is on the row's
supply has its own strap from its source via to the rail, so each unit of
xoap, the dummies and the bias devices reaches the rail directly, as does every
resistor end on the row's supply (the source resistors of the copies). The
rails are labelled vss and vdd, and the supply stubs of every group also reach
the supply tracks. A lifted group's straps run from its units back across the
row to the rail.

Well junctions
--------------

The followers have their bodies on their sources. Each sits in an isolated
p-well of its own, inside one deep n-well on vdd for each side. Magic gives the
p-well only a flat area capacitance of 120 aF/um2 to the deep n-well and no
perimeter term, about a third of the kit's diode
``sky130_fd_pr__model__parasitic__diode_pw2dn`` at the operating bias. The
script therefore computes each well's area and perimeter from the drawing and
writes them to ``build/layout/gm_cell_wells.spice`` as instances of that diode
(anode on the well, cathode on vdd).

============ =========== ============== ============================
Well         Area        Perimeter      Junction at 1.3 V, tt
============ =========== ============== ============================
xp, xn       81.5 um2    38.5 um        31.8 fF
============ =========== ============== ============================

The previous cell also had its nfet level shifters in wells (sp and sn,
26.9 um2 and 21.1 um, 12.8 fF), and its followers' wells were 38.6 um2 and
24.9 um (16.9 fF).

The junction cannot be in ``spice/gm_cell.spice``, because Magic extracts no
such diode and LVS would then fail. The diodes reach the simulations in two ways.

- The gm_cell configuration: ``benches/cell_phase.sp`` includes the wells file
  inside a small subcircuit and joins it to the cell's inner nets by their
  hierarchical names (``xcell.xp`` and so on). The diode follows the corner's
  process, temperature and bias.
- The filter configuration: ``layout/add_wells.py`` writes each junction into
  the merged netlist as a fixed capacitor, from the kit's tt junction
  parameters at 1.3 V of reverse bias (the follower source sits near 0.55 V at
  tt, which changes the junction by 1%). signoff turns a kit diode in a cell
  netlist into the combined library's subcircuit, whose series resistance comes
  out near 2e-11 ohm at these areas, and the cell_vs_plain transient then
  stopped at tt with a too small timestep. The capacitor does not follow the
  corner (the kit moves it by about 21% at ff and ss).

Magic's flat term stays in both netlists (9.8 fF on xp), so the wells are
counted about a quarter high. The filter configuration still matches the
merged netlist against ``spice/gm_cell.spice``, since it only adds capacitors.

Sizes
-----

The script reads W, L and nf of every transistor, the length of every resistor
and the size of every MIM capacitor from ``spice/gm_cell.spice``. To change a
size, you edit the device line there and rerun ``make layout``. The tables at
the top of the script only set the order of the units in each row. A device
listed k times is drawn as k units of nf/k fingers, so nf must stay a multiple
of k (the script stops with an error otherwise). The script prints the finger
widths of every ring array, and each group's extent from the axis.

The kit's generator draws res_high_po only in its fixed widths, so the
schematic's resistors use the width-specific models that Magic extracts
(res_high_po_0p35, _1p41 and _2p85).

Checking
--------

``signoff run signoff/gm_cell.toml`` judges the cell alone: DRC in KLayout and
Magic, LVS in netgen, extraction with capacitance only, and the excess phase of
the short-circuit transconductance at 10 MHz at every corner, with the well
junctions counted. Its testbench (``benches/cell_phase.sp``) holds both outputs
at 1.10 V through 0 V sources, drives the inputs at 1.10 V common mode through
200 ohm a side and feeds 2.5 uA into ib. The row judges the magnitude, and the
signed value is printed as ``excess_phase_deg`` (positive for a lag).

Two faults are planted, each as a patch that signoff applies to a copy before it
rebuilds the layout. ``tests/faults/layout_missing_source_via.patch`` leaves out
the via from each source bar to its stub, and LVS must fail on it.
``tests/faults/lead_cap_digits_swapped.patch`` enters the metal lead with 31
fingers instead of 13, and the excess-phase row must fail on it.

Results
-------

Two cells were drawn by this script. The present schematic is the degenerated
cell (``spice/gm_cell.spice`` from branch phase at a60ec29, with the hvt
cascode diode). Its first drawing, with 4.5 um MIM lead capacitors, is kept at
commit cff4bd9, and the present drawing is its compact follower loop with the
metal lead (gm_cell note). The previous cell is the one before it, drawn and
signed off at commit 2895627 of branch cell. The old figures are from the
drawing of the script before that (packed tracks, 2.4 um lead capacitors),
extracted the same way, and its excess phase is from that script's own sign-off
run, without the well junctions. Every figure of the degenerated cell below
comes from ``signoff run signoff/gm_cell.toml`` on its drawing, except the net
capacitances, which are read from the netlist that ``make layout`` extracts.

========================= ======================== ======================== ======================== ========================
Figure                    Old drawing              Previous cell            Degenerated cell         Compact loop
========================= ======================== ======================== ======================== ========================
Verdict                   SIGNOFF PASS             SIGNOFF PASS             SIGNOFF OPEN             SIGNOFF FAIL
DRC errors, both decks    0                        0                        0                        0
LVS                       match                    match                    match                    match
Area                      13531 um2 (319.6 x 42.2) 17664 um2 (326.9 x 49.9) 39416 um2 (531.5 x 70.1) 49030 um2 (428.6 wide)
Wiring capacitance        1217 fF                  1330 fF                  2001 fF                  1989 fF
Source-via fault          caught (LVS)             caught (LVS)             caught (LVS)             caught (LVS)
Lead fault                caught                   caught (0.44 to 0.75     open, the row fails      open, the row fails
                                                   degree)                  without it               without it
========================= ======================== ======================== ======================== ========================

The compact loop's run fails on cell_gm_rd at ss_hot (-0.792%), which the
degenerated cell's first drawing gives exactly too, and on cell_excess_phase.

Each net's capacitance below is the sum of its extracted capacitors to every
other net, shields included (Magic, capacitance only). The compact loop's xp
and xn include the metal lead (115.9 fF).

========= ================= ================= ================= =================
Net (fF)  Old drawing       Previous cell     Degenerated cell  Compact loop
========= ================= ================= ================= =================
outp      31.3              39.9              39.8              43.1
outn      76.7              39.7              39.3              42.9
xp        54.3              40.0              61.3              166.1
xn        51.4              40.1              61.4              165.9
dp        56.9              57.9              89.8              64.6
dn        60.1              58.2              89.6              65.5
gp        53.9              47.9              42.4              27.4
gn        63.0              48.2              42.6              26.7
sp        44.1              36.2              56.1              44.4
sn        42.9              36.2              55.6              44.4
cnp       30.0              23.9              32.1              36.9
cnn       24.9              23.8              32.1              36.9
cpp       44.8              42.8              54.6              51.8
cpn       40.4              42.3              53.7              51.2
========= ================= ================= ================= =================

================ ==================== ===================== ===================== =====================
Excess phase     Old drawing, no      Previous cell,        Degenerated cell,     Compact loop,
(deg)            wells                with wells            with wells            with wells
================ ==================== ===================== ===================== =====================
tt               +0.084               +0.065                +0.453                -0.035
ss_cold          -0.106               -0.117                -0.338                -0.350
ss_hot           +0.153               +0.098                +0.057                -0.040
ff_cold          +0.145               +0.155                +0.945                +0.169
================ ==================== ===================== ===================== =====================

On its first drawing the degenerated cell misses the row (at most 0.2 degree)
at three corners, and the row and the lead fault stand on the pending list. Its schematic
with the drawn wells, run alone (``signoff sim ... cell_phase --schematic``),
gives -1.321, -2.077, -2.070 and -0.625 degree at tt, ss_cold, ss_hot and
ff_cold. The drawing adds 1.6 to 2.1 degree of lag, mostly from the wiring of
dp, gp and sp to the shields, and narrows the spread from 1.45 to 1.28 degree.
Without the lead capacitors the drawn cell lags 2.87 to 3.55 degree, and the
lead moves with the MIM corner, so no lead capacitor holds all four corners
(the gm_cell note gives the trials). With bias_ref's own current in place of
2.5 uA, the model bench of the santrimfilter configuration gives +0.391,
-0.414, +0.318 and +0.505 degree on the same drawing.

The compact loop misses the row at ss_cold only, with 2.5 uA at every corner.
With a constant-gm bias it meets 0.2 degree at all four corners, and with
bias_ref's own current it misses at ss_cold and ss_hot (gm_cell note, Compact
follower loop).

The hvt cascode diode (xmb4) is drawn by the kit's generator like the other
transistors. Its hvtp layer passes DRC and LVS in the run above.

The planted lead fault patches the metal lead's finger count in the script,
since the schematic no longer has a lead capacitor.

On the filter configuration, the cell_vs_plain testbench at tt on the merged
netlist with the junction capacitors (``signoff sim`` of that bench alone)
gives an HD3 gain of 30.2 dB for the previous cell and 16.55 dB for the
degenerated cell (at least 10 dB), with HD3 of -38.64 dBc for the cell and
-22.09 dBc for the plain pair. The filter testbenches run on the first drawing
of the degenerated cell are listed in the gm_cell note (hd3 and stability at every corner,
noise at tt, model at every corner).

Open items
----------

- The degenerated cell misses cell_excess_phase (above).
- The follower loop is not within 30 um. On the compact loop the lead, the
  follower source, the shifter and the copy array lie within 55 um of the axis,
  the follower 54 to 70 um and the shifter bypass 57 to 68 um. The copy array
  is 51 um long because the feedback device, its output copy and the
  pull-downs share it.
- The cross-coupled copies (xpfp, xpfn) have one finger of 0.583 um against the
  1.4 um fingers of the devices they copy (0.84 against 2 um on the previous
  cell). Equal fingers need the feedback devices and output copies in fingers
  of the copy's width, which is a change of the schematic.
- dp and dn carry 65 fF on the compact loop (90 fF on the first drawing), of
  which 25 fF lie across the shifter bypass. The rest is mostly the drain bars
  of the follower and the follower source and the track from the follower to
  the other side's copy.

Design failures
---------------

First drawing of the mirrored cell
  The supply rails ended 5 nm short of the supply stubs, and each unit's rail
  via sat 0.1 um from its source via, so KLayout and Magic found metal2 spacing
  errors along the top row. The rails now end on the via centre line, and each
  unit's rail strap joins its own source via. That drawing also left 6.4 um
  between the halves for the spacing of the two deep n-wells, and its xp and dp
  tracks ran 10 um further out. The degeneration resistors now sit on the axis
  and the deep n-wells beside them.

Lead capacitor with the wells counted (previous cell)
  With 2.4 um lead capacitors and the junctions counted, the shorter xp wiring
  left the cell leading by 0.255 degree at ss_cold (tt -0.045, ff_cold +0.075).
  The lead capacitors were re-centred to 2.15 um a side, 2.2 um gave -0.144 to
  +0.140 degree, and 2.15 um was kept so that the planted fault stays a digit
  swap.

Arrangement trials (previous cell)
  Moving xsgp and xlkp beyond the copy array put the feedback device 8 um nearer
  the axis, but sp grew from 36 to 50 fF and ff_cold lagged 0.207 degree. Placing
  the cross-coupled copy between the two feedback units lengthened dp and gave
  0.170 degree at ff_cold. Both were undone.

Kit diode in a transient
  With the kit's diode subcircuit in the merged netlist, the cell_vs_plain
  transient stopped at tt with a too small timestep near 99 ns. The same
  diode without its series resistance ran, so the filter's netlist carries the
  junctions as capacitors (above).

Generated cell read at half size (degenerated cell)
  Magic saves a generated cell with no half-lambda edge in whole lambda and
  leaves out its magscale line. The script read xmbk's cell (W = 4.73 um) at
  half size and placed it across its tap strip, so DRC failed on 20 rules and
  LVS found ib shorted to vss. The reader now scales by the magscale line.

Level shifter standing across the row (degenerated cell)
  The nine 56 um units of the level shifter first stood across the top row like
  the other resistors, which made the row 57 um high and the cell 112 um. Every
  other device of that row then reached the channel through 40 um of stub, and
  the cell lagged +0.53 degree at tt and +1.01 degree at ff_cold with the
  cell's own 5.5 um lead capacitors. The units are now stacked along the row.
  The first stack put its lanes 0.5 um apart, which left the metal4 crossings
  0.17 um apart, and the lanes are now 0.8 um apart. Moving xipp in front of the
  stack cut dp from 100 to 90 fF.

The first drawing of the previous script, with the earlier cell (0.5 pF shifter
bypass, 50 fF of lead), missed the excess-phase row at three corners (-0.221 to
+0.249 degree), because its channel was as long as the cell.
