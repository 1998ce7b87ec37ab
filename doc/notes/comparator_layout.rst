Comparator layout
=================

The comparator is drawn by ``layout/comparator.tcl``, a Magic script built like
the gm_cell's on the same device procedures (``layout/devices.tcl``). It places the kit's device generators and draws every wire
itself, and ``make layout`` runs it, extracts the cell with ``signoff extract``
(capacitance only) and merges the fingers with ``layout/merge_fingers.py``.
``signoff/santrimfilter.toml`` names the GDS and the merged netlist, so the
comparator, calibrate and model benches simulate the drawn comparator.
``signoff/comparator.toml`` judges the cell alone.

.. image:: ../figures/comparator_layout.png

The figure is written by ``python3 doc/plot_layout.py comparator`` from
``build/layout/comparator.gds``.

Arrangement
-----------

The cell is two rows of devices facing one routing channel, the nfets below
and the pfets above. The logic (strobe buffer, delay chains, latch clock,
top-plate and tap-select drivers) sits at the left end. The analog part starts
at 140 um in both rows, so the four sampling capacitors line up across the
channel, and the bottom-plate switches, the preamplifier, the top-plate gates
and the latch follow to the right. Inside each device the wiring is the gm_cell's:
a metal1 gate bar, a metal1 source bar, a metal2 drain bar, and a metal2 stub
from every terminal not on the supply to the channel.

======================================== ==============================================
Devices                                  Arrangement
======================================== ==============================================
xcsp, xcsn (sampling capacitors)         two 25.5 um units a side, cross-quad: xcsp1 and
                                         xcsn1 above the channel, xcsn2 and xcsp2 below
xpa1, xpa2 (preamplifier pair, lvt)      common centroid ABBA, dummies at both ends
xpl1, xpl2 (preamplifier loads, lvt)     common centroid ABBA, dummies, then xpc1 xpc2
xinp, xinn (latch input pair, lvt)       common centroid ABBA, dummies at both ends
xlnx, xlny and xlpx, xlpy (latch)        common centroid ABBA, dummies at both ends
xtpp, xtpn and xtqp, xtqn (top plates)   side by side, dummies at both ends
bottom-plate switches                    mirrored about the middle of their group
======================================== ==============================================

The capacitors hang past the far edge of their row, so the transistor rows stay
about 5 um tall and every stub crosses only the channel. lvt devices sit in
groups of their own to keep the lvtn implant away from the others. A device
with L below 0.26 um is drawn one finger a unit (the generator alternates the
gate contacts of such a device), and dummies have every terminal on the row's
supply.

The kit draws cap_mim_m3_1 at most 30 um on a side, so the schematic's
36 um capacitors became two 25.5 um units in parallel, 2.64 pF a side against
2.62 pF before (the kit's 2 fF/um2 and 0.19 fF/um).

Tracks
------

Each net has one metal3 track in the channel. The tracks of the matched nets
are assigned by hand in the script, the other nets are packed above them
leftmost first (20 tracks in all). The sampling and latch nets are mirrored
between the two supply tracks, so each side has the same neighbours:

===== ========================
Track Nets
===== ========================
0     vss
1     bp, o1, xs
2     inp, x, sp
3     gp, p, outp
4     gn, q, outn
5     inn, y, sn
6     bn, o2, ys
7     vdd
8     refp, refn
9     pt, tail
===== ========================

In a first drawing, with each pair on neighbouring tracks (x beside vdd, y
beside clk, bn beside gp) and the capacitors inside the rows, the extracted
offset at tt was -12 mV (comparator bench, no mismatch). The mirrored order,
the capacitors past the rows and the logic moved next to the switches it drives
gave +0.28 mV.

Extracted capacitance
---------------------

From ``make layout`` (``build/extracted/comparator.spice``), total wiring
capacitance 1236 fF. Each figure is the sum of every extracted capacitor on the
net, to ground and to other nets.

=========== ========= ========= ==================
Pair        Side p    Side n    Between the two
=========== ========= ========= ==================
gp / gn     157.1 fF  158.1 fF  14.4 fF
bp / bn     190.2 fF  192.5 fF  2.9 fF
o1 / o2     35.8 fF   34.4 fF   4.5 fF
p / q       16.0 fF   14.4 fF   2.8 fF
x / y       30.5 fF   27.8 fF   9.1 fF
outp / outn 11.7 fF   11.1 fF   4.7 fF
=========== ========= ========= ==================

About 120 fF of each gate node is the top plate's fringe to the bottom-plate
metal beyond the MIM layer, in parallel with its own sampling capacitor. The
delay-chain nodes carry about 9 fF each, and s1, s2 and en about 40 fF (first
drawing, before the chains were resized).

The schematic has lost its estimated wire loads (15 capacitors, 3 fF to
25 fF), so a ``--schematic`` run now has none.

Results
-------

========================================== ================ ================ ==================
Figure                                     Schematic        Drawn            Run
========================================== ================ ================ ==================
comparator_offset, sigma of 30, tt         2.230 mV         1.877 mV         comparator bench
offset mean of the 30 samples              -4.847 mV        +0.517 mV        comparator bench
decide_ns, 1 mV overdrive, 30 samples      2.47 to 2.62     6.45 to 6.84     comparator bench
comparator_decide, 10 mV, tt               1.98 ns          5.86 ns          comparator_decide
comparator_decide, 10 mV, ss_hot           2.96 ns          8.64 ns          comparator_decide
comparator_decide, 10 mV, ff_cold          1.37 ns          4.09 ns          comparator_decide
calibrate, tt, code and f3db               12, 10.058 MHz   12, 10.038 MHz   calibrate bench
replica_swing, tt                          0.5224 V         0.5195 V         calibrate bench
========================================== ================ ================ ==================

The comparator rows come from ``signoff sim signoff/santrimfilter.toml
comparator --corner tt --samples 30`` with and without ``--schematic``, and
the comparator_decide rows from ``signoff run signoff/comparator.toml``
(drawn) and ``signoff sim signoff/comparator.toml comparator_decide
--schematic`` (schematic). The schematic column has no wiring at all, so its
delay chains run about three times faster than drawn and it fires before the
bottom plates settle, which shows in its offset mean. It is no longer a
stand-in for the comparator. The calibrate rows come from ``signoff sim
signoff/santrimfilter.toml calibrate --corner tt --samples 0``; the schematic
column is the earlier run with the schematic comparator and its estimated wire
loads, before the well junctions of the gm_cell were counted, and the drawn
column has both. With the drawn comparator the four corners trim to codes 12,
4, 2 and 27 and 10.038, 9.807, 10.194 and 9.934 MHz, with replica_swing 0.5195
to 0.5448 V (calibrate bench at the four corners).

The delay chains were first sized for wire loads of 3 fF, with l = 1 um
inverters. Drawn, each chain node carries about 9 fF, and the first drawing
decided in 12.40 ns at tt and 18.42 ns at ss_hot, against the plan's 10 ns.
The bottom-plate chain is now twice as wide at minimum length (s2 about 1.4 ns
after strobe at tt and 1.0 ns at ff_cold, still after the replica's output
switches open at 0.5 ns), and the firing chain is l = 0.5 um and 0.3 um, which
fires about 3.1 ns after the bottom plates move at tt and 4.6 ns at ss_hot.
Firing 2.8 ns after them at tt, with the bottom-plate chain at its first width,
left up to 3.1 mV of threshold error on the replica bank at ff_cold. Firing
later costs decision time at ss_hot (9.7 ns at 3.7 ns after the plates), and
the slower first drawing had given 1.140 mV of offset sigma against 1.877 mV
now.

The comparator_bank testbench (outside the rows) trips on the replica bank
within 0.78 mV at tt, 0.70 mV at ss_hot and 1.99 mV at ff_cold over codes 0,
12 and 31. At ss_cold one pair of its decisions is out of order by 0.01 mV
(low at +1.56 mV, high at +1.55 mV), so its script stops there. The first
drawing had the same kind of reversal at tt, ss_cold and ss_hot (0.02 to
0.18 mV). A decision therefore still keeps about 0.01 to 0.2 mV of the one
before it, far below the offset sigma, and the item is on the pending list.

Checking
--------

``signoff run signoff/comparator.toml`` runs DRC in KLayout and Magic, LVS
in netgen, extraction with capacitance only, and the row comparator_decide
at tt, ss_hot and ff_cold. On the layout as committed it gave zero DRC errors
in both tools, an LVS match, 27699 um2 and the planted fault caught, and ends
SIGNOFF PASS. Its testbench (``benches/comparator_decide.sp``) drives the
comparator as the comparator testbench does, with inputs 10 mV below, above
and again below the 0.540 V threshold on three strobes, and prints the slower
of the rising and falling decisions. A wrong decision leaves no edge, so the
measure fails and the row with it.

``tests/faults/layout_open_mim_top_plate.patch`` leaves out the via3 that
joins each MIM's top plate to its pad, so gp, gn and vbx are open at the
capacitors, and LVS must fail on it.
