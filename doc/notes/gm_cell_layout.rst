gm_cell layout
==============

The gm_cell with its CMFB is drawn by ``layout/gm_cell.tcl``, a Magic script that
places the kit's device generators (the procedures behind Magic's device menu)
and draws every wire itself. The grid, the wire and via procedures and the
transistor units are in ``layout/devices.tcl``, which the comparator's script
sources as well. ``make layout`` runs it and writes
``build/layout/gm_cell.gds``, which ``signoff/santrimfilter.toml`` names as the
cell's layout, so every filter bench simulates the extracted cell.

Magic extracts every gate stripe as a device of its own, 291 in all with the
dummies. ``make layout`` then runs ``signoff extract`` and
``layout/merge_fingers.py``, which writes the fingers of each device back as one
device with the summed width and junctions and nf set to the finger count, drops
the dummies whose terminals all sit on one net, and keeps every extracted
capacitor. The filter benches simulate that netlist (64 devices and resistors,
the same count as the schematic). On the cell_vs_plain bench at tt it gave the
same figures to five digits as Magic's own netlist, in 20 s of CPU against
168 s. The gm_cell configuration itself simulates Magic's netlist.

Arrangement
-----------

The cell is two rows of devices facing one routing channel. The bottom row holds
the nfets, the poly resistors and the deep n-well. The top row holds the pfets,
each run in one n-well, and the MIM capacitors. Symmetric devices are placed as
mirror images about the middle of the cell, with the p side on the left.

Inside each device, the gates are joined by a metal1 bar on the channel side,
the sources by a metal1 bar on the far side and the drains by a metal2 bar
across the middle. A source on the row's supply is tied straight to the row's
tap strip. Every other terminal is brought to the channel by a metal2 stub.
In the channel each net has one metal3 track, and the stubs of the top row
cross the tracks on metal4 so that they never meet those of the bottom row.

===================================== ==============================================
Devices                               Arrangement
===================================== ==============================================
xm1p, xm1n (input followers)          common centroid ABBA, four isolated p-wells
xlsp, xlsn (level shifters)           isolated p-wells in the same deep n-well
xrdp, xrdn (degeneration)             common centroid ABBA, two segments each
xm2, xm9 (feedback and output copy)   interdigitated B A B A B, dummies at both ends
xpfp, xpfn (positive feedback)        side by side, dummies at both ends
===================================== ==============================================

The followers and the level shifters have their bodies on their sources. Each
sits in a p-well of its own, with a tap strip tied to its source bar, and the
wells are separated by n-well walls inside one deep n-well whose ring is on vdd.
Magic extracts these junctions as a flat area capacitance, so the script writes
each well's drawn area and perimeter as the kit's diode for the testbenches.
Dummies have gate, drain and source on the row's supply.

Every port and the inner nets that the stability testbench drives (sp, sn, gp,
gn, vcmfb and cmg) are labelled on their metal3 tracks in the top cell, so they
keep their names after extraction.

Sizes
-----

The script reads W, L and nf of every transistor, the length of every resistor
and the size of every MIM capacitor from ``spice/gm_cell.spice``. To change a
size, you edit the device line there and rerun ``make layout``. The table at the
top of the script only sets the order of the units in each row. A device listed
k times is drawn as k units of nf/k fingers, so nf must stay a multiple of k
(the script stops with an error otherwise).

The kit's generator draws res_high_po only in its fixed widths, so the
schematic's resistors use the width-specific models that Magic extracts.

=============== ======================================= ============================================
Device          Before                                  Drawn
=============== ======================================= ============================================
xrdp            res_high_po w=2 l=17.4 (3.03 kohm)      xrdp1, xrdp2: res_high_po_1p41 l=5.36 in series
xrdn            res_high_po w=2 l=17.4                  xrdn1, xrdn2: res_high_po_1p41 l=5.36 in series
xrgp, xrgn,     res_high_po w=2 l=1 (363 ohm)           res_high_po_2p85 l=1.93
xrcm
=============== ======================================= ============================================

The lengths give the same resistance at tt within 0.05% (a plain ngspice
operating point of both forms), and the two forms stay within 0.8% of each other
at ss_cold, ss_hot and ff_cold. The
degeneration segments have less area than the old strips, so their mismatch is
about 1.5 times larger.

Checking
--------

``signoff run signoff/gm_cell.toml`` judges the cell alone: DRC in KLayout and
Magic, LVS in netgen, extraction with capacitance only, and the excess phase of
the short-circuit transconductance at 10 MHz at every corner. Its testbench
(``benches/cell_phase.sp``) holds both outputs at 1.10 V through 0 V sources,
drives the inputs at 1.10 V common mode through 200 ohm a side and feeds 2.5 uA
into ib. The row judges the magnitude, and the signed value is printed as
``excess_phase_deg`` (positive for a lag).

Two faults are planted, each as a patch that signoff applies to a copy before it
rebuilds the layout. ``tests/faults/layout_missing_source_via.patch`` leaves out
the via from each source bar to its stub, and LVS must fail on it.
``tests/faults/lead_cap_digits_swapped.patch`` enters the phase-lead capacitors
at 8.1 um instead of 1.8 um a side, and the excess-phase row must fail on it.

Results
-------

From ``signoff run signoff/gm_cell.toml`` on the layout as committed, which ends
SIGNOFF PASS with both faults caught.

========================= ============================
Figure                    Value
========================= ============================
DRC errors, KLayout       0
DRC errors, Magic         0
LVS                       match
Area                      13531 um2 (319.6 x 42.2 um)
Wiring capacitance        1217 fF in all
========================= ============================

========= ================================
Corner    Excess phase, extracted (deg)
========= ================================
tt        +0.038
ss_cold   -0.160
ss_hot    +0.066
ff_cold   +0.130
========= ================================

These include the wells' junctions, which the drawing writes to
``build/layout/gm_cell_wells.spice`` from each isolated p-well's area and
perimeter (follower wells 57.4 um2 and 43.4 um a side). Without them the same
cell with its earlier 2.4 um lead capacitors gave +0.084, -0.106, +0.153 and
+0.145 degree.

The first drawing, with the earlier cell (0.5 pF shifter bypass, 50 fF of lead),
missed the row at three corners (-0.221 to +0.249 degree). The wiring adds lag,
because the channel is as long as the cell and each signal net (xp, xn, dp, dn,
gp, gn, sp, sn) carries 50 to 70 fF of track and stub capacitance, and the lag of
the follower loop rose by 0.3 degree from -20 C to 85 C. The smaller bypass and
lead of the present cell (see the gm_cell note) hold every corner.

Mirror-image redraw
-------------------

A second drawing of this cell was made and is kept in the history of the
repository (commit 2895627, ``layout/gm_cell.tcl`` with ``layout/add_wells.py``).
It draws each half once and places it mirrored about the middle, assigns the
tracks by hand a net pair at a time with supply shields beside xp/xn, dp/dn
and gp/gn, puts the cross-coupled copies inside the arrays they copy, rings the
copy arrays and the CMFB halves with taps, straps the supply rails at every
unit, and adds the follower wells' junctions to the simulated netlists as the
kit's p-well to deep n-well diodes sized from the drawn areas (gm_cell
configuration) or as their capacitance at the typical corner (filter netlist).
With the lead capacitors re-centred at 2.15 um it ended SIGNOFF PASS with both
faults caught, cell_excess_phase +0.065, -0.117, +0.098 and +0.155 degree, and
39.9 fF on outp against 39.7 fF on outn (against 31.3 and 76.7 fF here).

It is not the landed layout. Its extracted netlist lists the devices in another
order, so the kit's mismatch draws give the filter's five fixed samples other
dies, and with the rounding search one of them (tt sample 4) trims to code 11
at 10.915 MHz (calibrate bench). That is the trim yield of the present cell
(filter note), which the drawing does not change, but the row
f3db_trimmed_mismatch must hold on the landed circuit, so this drawing stays
where it is until the cell's Gm spread is reduced.
