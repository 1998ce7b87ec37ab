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

Results
-------

Nominal runs at 0.93 V input common mode:

=================== ====== ======= ======= =======
Figure              tt     ss_cold ss_hot  ff_cold
=================== ====== ======= ======= =======
offset_mv           -0.02  +0.15   -0.20   +0.07
decide_ns           5.40   7.64    8.04    3.71
tap_error_uv        105    61      97      84
supply current, uA  37.5   23      22      61
=================== ====== ======= ======= =======

The supply current is taken while ``strobe`` is low. At tt its average over
a strobe period is 41 uA.

Threshold against input common mode, taps at 0.90 V:

============ ======== ======== ======== ========
Corner       0.90 V   0.93 V   0.95 V   Movement
============ ======== ======== ======== ========
tt           -0.07 mV -0.02 mV -0.03 mV 0.05 mV
ss_cold      +0.24 mV +0.15 mV +0.04 mV 0.20 mV
============ ======== ======== ======== ========

Over 30 mismatch samples at tt the offset has a sigma of 1.35 mV and a mean
of -0.07 mV (from -3.75 to +2.22 mV). In these samples ``decide_ns`` lies
between 5.30 and 5.45 and ``tap_error_uv`` between 88 and 116.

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
