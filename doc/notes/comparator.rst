Comparator
==========

Design
------

The comparator samples the threshold onto two capacitors and then compares
the replica output against it, so its threshold does not depend on the
common mode of either pair. Each side has a 2.6 pF MIM capacitor whose top
plate drives the gate of one device of a static lvt preamplifier. While
``strobe`` is low, the bottom plates sit on ``refp`` and ``refn`` and the top
plates are tied to the preamplifier drains, so each input device is
diode-connected and the capacitors store the threshold together with the
preamplifier offset. On the rising edge of ``strobe`` the top plates are
released at once and, about 1.8 ns later, the bottom plates move break before
make from the taps to ``inp`` and ``inn``. The preamplifier then sees
(v(inp) - v(refp)) and (v(inn) - v(refn)) on its two gates, so a common-mode
difference between the bank and the taps moves both gates alike and is
rejected by the pair. A StrongARM latch with an lvt input pair fires about
2.5 ns after the bottom plates move and is driven by the preamplifier outputs,
never by the floating gates. Two equal inverters buffer its nodes into an SR
latch that holds the result until the next decision.

The preamplifier uses lvt pfet diode loads with a cross-coupled lvt pair of
half their width, which roughly doubles the gain to about 6 and divides the
latch offset by that much. Its outputs sit at 0.84 V at ss_cold and 1.26 V at
ff_cold, so the latch pair is well on at every corner. The input devices are
kept small (8/0.5 um), because the charge that the bottom plates return to
the taps after a decision is set by the capacitance of the gate node.

When ``strobe`` falls, the latch resets at once, the bottom plates return to
the taps and the top plates are reconnected after a short delay. During the
150 ns that follow, the preamplifier settles on the new tap voltages. The
replica bank sees only the open input switches while it integrates.

When ``pd`` is high the strobe is ignored, the latch stays in reset and the
preamplifier bias is off.

Ports
-----

======== ======================================================
Port     Function
======== ======================================================
inp inn  replica bank (0.90 V to 0.95 V common mode)
refp     threshold tap (1.17 V)
refn     threshold tap (0.63 V)
strobe   logic input, rising edge starts a decision
pd       power-down, high at ``vdd``
outp     high when v(inp) - v(inn) > v(refp) - v(refn)
outn     complement of ``outp``
vdd vss  supply
======== ======================================================

Testbench
---------

The testbench drives ``inp`` and ``inn`` at 0.93 V common mode through
300 ohm onto 8.24 pF a side, and the taps at 0.90 V common mode through
10 kohm onto 8 pF each, with a strobe of 50 ns every 200 ns and 1 ns edges.
It searches for the threshold by successive approximation. After each
decision the held result steps the differential input toward the threshold,
first by 5 mV and then by 0.6 of the previous step, so fifteen decisions cover
12.5 mV on either side and end within 10 uV. The deck writes the waveforms,
and ``benches/threshold.py`` reads them and prints:

* ``offset_mv``, the input at the threshold minus 0.540 V, only when the last
  eight decisions include both results;
* ``tap_error_uv``, v(refp) - v(refn) just before the next strobe, less the
  divider taps behind the 10 kohm;
* ``decide_ns``, from strobe mid-swing to ``outp`` mid-swing for an input
  1 mV above the threshold, after a decision 5 mV below it.

The reader has pytest tests with waveforms of known answer. On two mismatch
samples at tt it gave the same offsets as the control code that it replaced,
to five digits (-0.857 and -0.221 mV).

A run takes about 9 s of CPU time on one thread.

The search starts from the operating point, where the gates sit on the
preamplifier drains, and its late steps all lie within a few mV of the
threshold, so this testbench cannot show a gate that keeps charge from one
decision to the next. The ``comparator_bank`` testbench judges the comparator
on the source that it has in place. Two replica banks, at code 0, then 12,
then 31, are driven from a 300 ohm source at 0.89 V common mode through the
output gates of rep_switch, and those gates open on the edge that strobes the
comparator, so the bank floats while the comparator decides. The strobe is
high for 100 ns and low for 100 ns, as the SAR drives it. At each code, 12
decisions near the threshold, 0.75 mV apart, each follow one 150 mV or 63 mV
away from it. ``benches/bank_threshold.py`` takes the bank 20 ns after each
strobe less the taps just before it and prints ``trip_code0_mv``,
``trip_code12_mv``, ``trip_code31_mv`` and ``trip_worst_mv``. Each trip is
the midpoint between the highest input decided low and the lowest decided
high, and the reader fails when the decisions do not bracket the threshold or
are not monotonic. The opening output gates lift the bank by 2 mV to 3.5 mV,
depending on the decision before, so the inputs land 0.65 mV to 1.13 mV apart instead of on the 0.75 mV grid. A
run takes about 2.5 min of CPU time, so the testbench runs outside the rows::

    signoff sim signoff/santrimfilter.toml comparator_bank --corner CORNER

Results
-------

The figures below were made on the schematic with its estimated wire loads,
which it no longer has since the comparator was drawn. The drawn comparator's
figures, against the schematic without them, are in the comparator layout note.

Nominal runs at 0.93 V input common mode, schematic (``signoff sim
signoff/santrimfilter.toml comparator --corner CORNER --samples 0``), with
the lvt top-plate gates described under design failures:

=================== ====== ======= ======= =======
Figure              tt     ss_cold ss_hot  ff_cold
=================== ====== ======= ======= =======
offset_mv           -0.10  -0.03   -0.22   -0.12
decide_ns           5.40   7.63    8.05    3.71
tap_error_uv        101    93      95      81
=================== ====== ======= ======= =======

Trip points on the replica bank, schematic (``comparator_bank``):

=================== ====== ======= ======= =======
Figure              tt     ss_cold ss_hot  ff_cold
=================== ====== ======= ======= =======
trip_code0_mv       -0.68  -0.71   -0.99   -1.78
trip_code12_mv      -0.51  +0.09   -0.76   -0.88
trip_code31_mv      -1.13  -0.32   -0.03   -1.65
=================== ====== ======= ======= =======

Each trip lies within half its bracket of the value above, and the brackets
are 0.65 mV to 1.13 mV wide except at ff_cold, code 0 (1.87 mV). The deck run
by hand at ff_cold with source steps of 0.25 mV instead of 0.75 mV gave
-1.35 mV, -1.50 mV and -1.58 mV at codes 0, 12 and 31, within brackets of
0.49 mV to 0.72 mV. Code 12 differs from the coarse run by more than the
brackets allow, so the trip still depends on the decisions before it by
about 0.5 mV.

The supply current was taken on the circuit before the top-plate gates were
changed, which did not change the bias:

=================== ====== ======= ======= =======
Figure              tt     ss_cold ss_hot  ff_cold
=================== ====== ======= ======= =======
supply current, uA  37.5   23      22      61
=================== ====== ======= ======= =======

The supply current is taken while ``strobe`` is low. At tt its average over
a strobe period is 41 uA.

The common-mode table and the table of other figures below were made on the
circuit with standard top-plate gates and were not rerun.

Threshold against input common mode, taps at 0.90 V:

============ ======== ======== ======== ========
Corner       0.90 V   0.93 V   0.95 V   Movement
============ ======== ======== ======== ========
tt           -0.07 mV -0.02 mV -0.03 mV 0.05 mV
ss_cold      +0.24 mV +0.15 mV +0.04 mV 0.20 mV
============ ======== ======== ======== ========

Over 30 mismatch samples at tt (``--samples 30``) the offset has a sigma of
1.28 mV and a mean of -0.29 mV (from -2.59 to +2.66 mV). In these samples
``decide_ns`` lies between 5.32 and 5.48 and ``tap_error_uv`` between 90 and
111. The standard top-plate gates gave a sigma of 1.35 mV.

Other figures, from separate runs:

================================================= ====================
Figure                                            Value
================================================= ====================
Input capacitance, ``strobe`` low, inp / inn, tt  12.3 fF / 12.0 fF
Input capacitance, ``strobe`` low, ss_hot         13.6 fF / 13.1 fF
``pd`` high, static, tt / ss_hot                  5 nA / 11 nA
``pd`` high, ``strobe`` running, tt / ss_hot      55 nA / 50 nA
Threshold after a decision at +150 mV / -150 mV   +0.47 mV / -0.58 mV
================================================= ====================

Note that after ``pd`` rises the supply current takes a few microseconds to
fall below 1 uA (0.8 uA at tt and 1.0 uA at ss_hot, 0.5 us to 0.9 us after
the edge), while the preamplifier outputs drift up to ``vdd`` through the
diode loads.

Design failures
---------------

Offset storage open at ss_cold.
  The top plates were first tied to the preamplifier drains by minimum
  standard transmission gates (0.42 um nfet and pfet). The drains sit near
  0.82 V at ss_cold, where at 1.62 V both devices are close to threshold, so
  the top plates never reached the drains and each decision left part of its
  gate charge behind. The calibrate transient at ss_cold, rerun by hand with
  the comparator's nodes saved (schematic blocks, drawn gm_cell extracted),
  showed the gates 4.4 mV, 8.5 mV, 10.8 mV, 13.6 mV and 15.5 mV apart before
  strobes 2 to 6, while the drains stood 47 mV apart. The comparator kept a
  bit with the bank 8.2 mV and 16.2 mV below the threshold and dropped one
  23.5 mV below. At tt the gates reached the drains with a time constant of
  about 30 ns. The comparator testbench could not show it, because its gates
  start on the drains and its late steps are too small to move them.

  Both devices of each top-plate gate are now lvt (1 um nfet, 2 um pfet).
  The time constant at ss_cold is about 22 ns, together with the tap
  switches and the preamplifier, and in the same transient the gates stand
  0.24 mV to 0.31 mV apart before every strobe. On the earlier circuit,
  ``comparator_bank`` gave -0.70 mV, -0.61 mV and -1.23 mV at tt (codes 0,
  12 and 31), and at ss_cold it decided high 4.2 mV to 5.1 mV below the
  threshold and low at inputs up to 3 mV higher, so its reader failed. The
  calibrate bench, run with the degenerated cell that the gm_cell note
  records as its fourth noise design, gave:

  ======== ============ ================ ============ ================
  Corner   Code before  f3db before      Code after   f3db after
  ======== ============ ================ ============ ================
  tt       11           10.280 MHz       11           10.280 MHz
  ss_cold  5            9.185 MHz        3            9.715 MHz
  ss_hot   1            10.006 MHz       1            10.006 MHz
  ff_cold  26           10.454 MHz       26           10.454 MHz
  ======== ============ ================ ============ ================

  In the transients rerun after the change, each corner's trip point lies
  between the decisions nearest the threshold: -1.46 mV and +4.80 mV at tt,
  -0.76 mV and +7.41 mV at ss_cold, -1.37 mV and +6.99 mV at ss_hot, and
  -6.04 mV and -1.40 mV at ff_cold.

  On the present cell, with the rounding search, the fix and the re-centred
  padding, the calibrate bench trims to codes 12, 4, 2 and 27 (filter note).

  The remaining trip of up to -1.8 mV on the bank (results), which the
  earlier circuit had at tt as well, does not follow the bank's common mode.
  At ff_cold, code 31 moved from -1.65 mV to -0.70 mV with the source at
  0.90 V instead of 0.89 V, and codes 0 and 12 by less than 0.05 mV. In the
  ff_cold transient the preamplifier outputs are still settling when the
  latch fires. They swing 29 mV apart as the bottom plates move and recover
  with a time constant of about 1 ns, so 1.8 ns later, at an input of
  -1.40 mV, they stand at -1.0 mV against about +7.5 mV when settled. A
  later firing point would reduce this but would add about twice as much
  delay at ss_hot, where ``decide_ns`` is already 8.05 ns. It was not tried.

Threshold moving with the common mode.
  The first circuit had four input devices on one StrongARM tail, with
  ``inp`` and ``refn`` on one drain node and ``inn`` and ``refp`` on the
  other. Its threshold was exact only when both pairs shared a common mode
  and moved about 1.2 mV per mV of difference. The bank's common mode drifts
  10 mV to 27 mV above the taps during the integration, so the trim moved by
  several percent. The charge-redistribution input replaced it.

Kickback into the threshold taps.
  With the taps wired straight to the latch gates, the tail node fell by
  about 0.9 V when the latch fired and moved the threshold by about 15 mV.
  The latch is now driven only by the preamplifier outputs, and the floating
  gates never feed a dynamic device.

Slow decisions at ss_cold.
  With standard pfet diode loads the preamplifier outputs sat at 0.51 V at
  ss_cold, the lvt latch pair was barely on, and a decision took 48.8 ns.
  lvt pfet loads raise the outputs to 0.84 V and the decision takes 7.6 ns.

Offset from unequal bottom-plate settling.
  The bottom plates move at 1.2 V on one side and at 0.66 V on the other,
  where the same transmission gate is mostly pfet or mostly nfet, so they
  settle at different rates. The preamplifier turned that skew into a
  differential transient that was still present when the latch fired. The
  threshold moved by -1.4 mV, and by -8 mV once the loads were changed.
  Wider input switches with stronger drivers, a faster preamplifier and a
  later firing point reduce it below 0.3 mV.

Residual offset set by the tap switches.
  The tap switches release unequal charge as they open, because they too sit
  at different voltages. Their width moved the threshold from -0.55 mV
  (4 um nfet, 8 um pfet) to +1.1 mV (1 um, 2 um). With 3 um and 6 um the
  threshold stays within 0.2 mV of zero at every corner.

Low preamplifier gain.
  With plain diode loads the preamplifier gain was about 3, and the latch
  offset gave a sigma of 2.35 mV over 30 samples. The cross-coupled load and
  the later firing point bring it to 1.35 mV.

Memory through the taps.
  When the bottom plates return to the taps, they bring back the charge of
  the gate node times the input difference. After a decision 150 mV from the
  threshold, the taps had not recovered by the next strobe and the threshold
  moved by 1.3 mV. Smaller preamplifier input devices reduce it to about
  0.5 mV. Delaying the top-plate reconnection by about 10 ns reduced it by
  only a third and moved the offset by 0.8 mV, so it was not kept.

Tap and bank shorted when the strobe fell.
  The pull-up of the input-select gate was weak, so when ``strobe`` fell the
  tap switches began to close about 0.1 ns before the input switches had
  opened. Wider pull-ups open the inputs first at every corner.

Hysteresis from the SR latch.
  A NAND SR latch on the latch nodes loaded them unequally depending on its
  state, which gave about 2 mV of hysteresis. Equal inverters now buffer
  both nodes.

Memory from the floating tail node.
  A floating tail returned to a different level after every decision, and
  the step reached the next decision. The tail node is precharged to
  ``vdd`` with the drain nodes.
