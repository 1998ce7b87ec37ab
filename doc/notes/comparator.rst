Comparator
==========

Design
------

The comparator is a StrongARM latch with four input devices on one tail
node. The devices on ``inp`` and ``refn`` share one drain node and those on
``inn`` and ``refp`` share the other, so at the threshold both drain nodes
see the same pair of gate voltages and the threshold is exact whatever the
curvature of the devices. Both pairs sit at the 0.90 V common mode of the
replica output and the threshold taps.

A track-and-hold stage of four equal transmission gates and 0.29 pF hold
capacitors isolates the four gates from the latch. The gates track while
``strobe`` is low, open about 1.5 ns after ``strobe`` rises (so that the
replica bank is disconnected first), and the latch fires about 0.5 ns later.
When ``strobe`` falls the latch is reset at once and the gates close again
only after the delay chain, when the tail and drain nodes have returned to
their precharge level. An SR latch behind two equal buffers holds the result.

Ports
-----

======== ======================================================
Port     Function
======== ======================================================
inp inn  replica bank (0.90 V common mode)
refp     threshold tap (1.17 V)
refn     threshold tap (0.63 V)
strobe   logic input, rising edge starts a decision
pd       power-down, high at ``vdd``
outp     high when v(inp) - v(inn) > v(refp) - v(refn)
outn     complement of ``outp``
vdd vss  supply
======== ======================================================

Results
-------

The testbench ramps the differential input through the threshold with
20 MHz strobes, once by 1 mV a strobe and once by 0.05 mV a strobe, and
prints ``offset_mv`` (the input at the flip minus 0.540 V) and ``decide_ns``
(strobe mid-swing to ``outp`` mid-swing, 1 mV beyond the flip). Note that
``decide_ns`` includes the 2 ns sampling delay on purpose.

Design failures
---------------

Kickback into the threshold taps.
  With the gates wired straight to the pins, the tail node falls by about
  0.9 V when the latch fires and couples about 44 fC into each gate. On the
  1.5 pF tap decoupling that is a 30 mV step, against 4 mV on the 8 pF bank,
  and the threshold moved by about 15 mV. The track-and-hold stage fixes it,
  because all four held gates now see the same kick.

Held gates losing their drive.
  With no capacitor on the held gates they followed the tail node down by
  0.55 V and the decision took 5 ns. The hold capacitors keep the drop near
  0.15 V.

Hysteresis from the SR latch.
  The NAND SR latch loaded the latch nodes unevenly depending on its state,
  which gave about 2 mV of hysteresis. Equal inverters now buffer both nodes.

Memory from the floating tail node.
  After a decision the tail node crept back up too slowly, the held gates
  were still low when the input gates closed, and the charge they drew from
  the 10 kohm taps shifted the next decision by about 2 mV. The tail node is
  now precharged to ``vdd`` as well.
