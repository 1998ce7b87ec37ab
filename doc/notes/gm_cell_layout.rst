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

   The drawn degenerated cell (schematic from branch cell at 998d5ee), from the
   GDS of ``make layout``, drawn by ``doc/plot_layout.py``, p side on the left. Bottom row: nfets, poly resistors and the deep n-well.
   Top row: pfets and MIM capacitors. The channel between them holds the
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

Each row faces the channel. Inside each device the gates are joined by a
metal1 bar on the channel side, the sources by a metal1 bar on the far side and
the drains by a metal2 bar across the middle. Every terminal that is not on the
row's supply is brought to the channel by a metal2 stub.

========================================= ============================ ===========================
Devices (p side, from the axis outward)   Row                          Distance from the axis
========================================= ============================ ===========================
xclp (lead), xcbp (shifter bypass)        top, MIM                     1.0 to 28.1 um
xrdp3, xrdp2, xrdp1 (degeneration)        bottom, poly                 0.9 to 12.8 um
xm1p (follower)                           bottom, deep n-well          18.5 to 28.6 um
xsdp, xsgp                                bottom                       35.3 to 39.3 um
xpfn, xm2p, xm9p with dummies             bottom, ring                 44.4 to 86.0 um
xipp (follower source)                    top                          33.0 to 49.5 um
xrsip, xrgp                               top, poly                    52.2 to 58.3 um
xrs2p, xrs9p, then xrsfn (12 in series)   bottom, poly                 89.6 to 140.9 um
xlsp, xlkp (level shifter, 9 in series)   top, stack                   61.5 to 126.3 um
xcnp, CMFB half (xtca, xca1, xca2)        bottom, CMFB in a ring       142.9 to 173.2 um
xsup, xcpp, xobp, xoap                    top                          128.3 to 249.8 um
========================================= ============================ ===========================

The copy array of each side holds its feedback device (xm2p, two units of five
fingers), its output copy (xm9p, three units of five fingers) and the
cross-coupled copy whose gate is on the same net (xpfn, gate gp, one finger),
with a dummy at each end. Their source resistors sit in the next group, the
parallel units of one device side by side and the cross-coupled copy's twelve
units in series. The cross-coupled copy sits at the end of the array nearest
the axis, because its drain belongs to the other side and must cross it.

Poly resistors stand across the row, except the level shifter's nine units of
56 um, which are laid along it one above the other (a stack), so that the top
row stays 19 um high. Neighbours in a series string share a net on one end and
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
  xrdn1, xn, mirrored about the axis with its midpoint xm on the axis. Gm
  follows the string's total resistance. The centre tap xm carries only the
  cascode bias diode's 1 uA, which splits evenly between the sides.
- The feedback devices and output copies keep equal unit sizes and dummies at
  both ends of the array.

Tracks
------

In the channel each net has a metal3 track. Stubs from the bottom row reach
their track on metal2, and stubs from the top row land on metal2 above the
tracks and cross them on metal4. The tracks are assigned by hand, one net pair
at a time, in the order of the table at the top of the script. The two nets of
a pair that stays on its own side (sp/sn, cnp/cnn, outp/outn, cpp/cpn) share one
track, the p net left of the axis and the n net right of it. The pairs that
cross the axis (xp/xn to the lead capacitors, dp/dn and gp/gn to the
cross-coupled copies) get a track each. Since the halves are mirror images,
both nets of every pair have the same length. The script stops if two nets on
one track overlap or if a net has no track. A net of the n side is the p net's
name with its last p turned to n (rfp3 and rfn3), except tca and tcb, and vcn
and vcp, which are both shared.

===== ============================= ==================================
Track Nets                          Note
===== ============================= ==================================
0     vss                           shield, whole width
1, 2  xp, xn                        cross the axis
3     vss                           shield
4     dp                            crosses the axis
5     vdd                           shield
6     dn                            crosses the axis
7     vss                           shield
8, 9  gp, gn                        cross the axis
10    vss                           shield
11    sp / sn
12    cnp / cnn
13    outp / outn
14    vss                           shield
15    cpp / cpn
16    s2p / s2n                     feedback device sources
17    s9p / s9n                     output copy sources
18    sfn / sfp                     cross-coupled copy sources
19    sip / sin                     follower source resistors
20    xm                            degeneration centre tap
21    tca / tcb
22    inp / inn
23-35 vcm, sen, vcmfb, cmg, kick,    shared nets
      ib, pd, pdb, vcn, vcp, vbp,
      vbi, sib
36    vdd                           shield
===== ============================= ==================================

The vss tracks are joined on metal4 at the left end of the channel, and the vdd
tracks at the right end. Every port and the inner nets that the stability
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
the shield tracks.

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
``tests/faults/lead_cap_digits_swapped.patch`` enters the phase-lead capacitors
5.4 um wide instead of 4.5 um, and the excess-phase row must fail on it (about
half a degree more lead at tt on the schematic).

Results
-------

Two cells were drawn by this script. The present schematic is the degenerated
cell (``spice/gm_cell.spice`` from branch phase at a60ec29, with 4.5 um lead
capacitors and the hvt cascode diode). The previous cell is the one before it,
drawn and signed off at commit 2895627 of branch cell. The old figures are from
the drawing of the script before that (packed tracks, 2.4 um lead capacitors),
extracted the same way, and its excess phase is from that script's own sign-off
run, without the well junctions. Every figure of the degenerated cell below
comes from ``signoff run signoff/gm_cell.toml`` on the present drawing, except
the net capacitances, which are read from the netlist that the same run
extracts.

========================= ======================== ======================== ========================
Figure                    Old drawing              Previous cell            Degenerated cell
========================= ======================== ======================== ========================
Verdict                   SIGNOFF PASS             SIGNOFF PASS             SIGNOFF OPEN
DRC errors, both decks    0                        0                        0
LVS                       match                    match                    match
Area                      13531 um2 (319.6 x 42.2) 17664 um2 (326.9 x 49.9) 39416 um2 (531.5 x 70.1)
Wiring capacitance        1217 fF                  1330 fF                  2001 fF
Source-via fault          caught (LVS)             caught (LVS)             caught (LVS)
Lead capacitor fault      caught                   caught (0.44 to 0.75     open, the row fails
                                                   degree)                  without it
========================= ======================== ======================== ========================

Each net's capacitance below is the sum of its extracted capacitors to every
other net, shields included (Magic, capacitance only).

========= ================= ================= =================
Net (fF)  Old drawing       Previous cell     Degenerated cell
========= ================= ================= =================
outp      31.3              39.9              39.8
outn      76.7              39.7              39.3
xp        54.3              40.0              61.3
xn        51.4              40.1              61.4
dp        56.9              57.9              89.8
dn        60.1              58.2              89.6
gp        53.9              47.9              42.4
gn        63.0              48.2              42.6
sp        44.1              36.2              56.1
sn        42.9              36.2              55.6
cnp       30.0              23.9              32.1
cnn       24.9              23.8              32.1
cpp       44.8              42.8              54.6
cpn       40.4              42.3              53.7
========= ================= ================= =================

================ ==================== ===================== =====================
Excess phase     Old drawing, no      Previous cell,        Degenerated cell,
(deg)            wells                with wells            with wells
================ ==================== ===================== =====================
tt               +0.084               +0.065                +0.453
ss_cold          -0.106               -0.117                -0.338
ss_hot           +0.153               +0.098                +0.057
ff_cold          +0.145               +0.155                +0.945
================ ==================== ===================== =====================

The degenerated cell misses the row (at most 0.2 degree) at three corners, and
the row and the lead capacitor fault stand on the pending list. Its schematic
with the drawn wells, run alone (``signoff sim ... cell_phase --schematic``),
gives -1.321, -2.077, -2.070 and -0.625 degree at tt, ss_cold, ss_hot and
ff_cold. The drawing adds 1.6 to 2.1 degree of lag, mostly from the wiring of
dp, gp and sp to the shields, and narrows the spread from 1.45 to 1.28 degree.
Without the lead capacitors the drawn cell lags 2.87 to 3.55 degree, and the
lead moves with the MIM corner, so no lead capacitor holds all four corners
(the gm_cell note gives the trials). With bias_ref's own current in place of
2.5 uA, the model bench of the santrimfilter configuration gives +0.391,
-0.414, +0.318 and +0.505 degree on the same drawing.

The hvt cascode diode (xmb4) is drawn by the kit's generator like the other
transistors. Its hvtp layer passes DRC and LVS in the run above.

The planted lead capacitor fault now patches line 197 of the schematic, one
line further down than before, because the cascode bias comment grew by a
line.

On the filter configuration, the cell_vs_plain testbench at tt on the merged
netlist with the junction capacitors (``signoff sim`` of that bench alone)
gives an HD3 gain of 30.2 dB for the previous cell and 16.55 dB for the
degenerated cell (at least 10 dB), with HD3 of -38.64 dBc for the cell and
-22.09 dBc for the plain pair. The filter testbenches run on the present
drawing are listed in the gm_cell note (hd3 and stability at every corner,
noise at tt, model at every corner).

Open items
----------

- The degenerated cell misses cell_excess_phase (above).
- The follower loop is not within 30 um. On the degenerated cell the feedback
  device sits 53 to 63 um from the axis and the level shifter's stack 61 to
  126 um, while the follower, the lead and bypass capacitors and the follower
  source lie within 50 um. The copy array is 42 um long because the feedback
  device and its output copy share it, and the shifter is nine resistors of
  56 um.
- The cross-coupled copies (xpfp, xpfn) have one finger of 0.583 um against the
  1.4 um fingers of the devices they copy (0.84 against 2 um on the previous
  cell). Equal fingers need the feedback devices and output copies in fingers
  of the copy's width, which is a change of the schematic.
- dp and dn carry 90 fF on the degenerated cell, because each runs from its
  follower across the axis to the other side's copy and out to the level
  shifter's stack.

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
