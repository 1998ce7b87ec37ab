Replica switches
================

Design
------

The replica switches route the replica cell between its input taps, the
replica bank and a hold state. Every switch is a transmission gate with an
lvt nfet (so that it still conducts near 1.17 V at a 1.62 V supply) and a
pfet, and every control pin drives only inverter or NOR inputs. The gates
of one kind are equal, so the charge they inject is the same on both sides.

=========================== ===========================================================================================================
State                       Connections
=========================== ===========================================================================================================
``rst`` high                ``outp``/``outn`` to ``p``/``n``, ``p`` shorted to ``n``, hold load on ``outp``/``outn``, inputs at ``vcm``
``int`` high, ``chop`` low  ``inp`` to ``vinp``, ``inn`` to ``vinn``, ``outp`` to ``p``, ``outn`` to ``n``
``int`` high, ``chop`` high ``inp`` to ``vinn``, ``inn`` to ``vinp``, ``outp`` to ``n``, ``outn`` to ``p``
``rst`` and ``int`` low     bank open, ``outp`` shorted to ``outn``, hold load on ``outp``/``outn``, inputs at ``vcm``
=========================== ===========================================================================================================

The window is set by the input gates closing on the rising edge of ``int``
and the output gates opening on its falling edge. Both paths pass one
inverter or NOR and then one NOR, so their delays track. The short between
``outp`` and ``outn`` is delayed by three long-channel inverters, because
closing it while the output gates are still on would short the bank.

The replica cell's common-mode loop is compensated only by the capacitance
on its outputs. While the bank is off the cell, a hold load of 1.5 pF of MIM
a side takes its place. Small transmission gates on the same delayed enable
as the short connect it in hold, so it takes no charge from the bank, and a
second pair keeps it on through reset. rst drives that pair's nfets directly,
so they open before the input gates reach ``vinp`` and ``vinn``. The load is
therefore off only during the window, and it always meets the outputs at
their common mode, also at the first hold after the wait. The gates'
resistance in series with the load adds a zero near the loop's crossing.

In hold the replica cell's loop keeps 68.7 degrees of margin or more at every
corner, and the row ``cmfb_replica_hold`` holds it to 45 degrees (gm_cell
note, stability bench of the CI run).

Results
-------

The results below come from a behavioural cell (500 uS, 50 fF gates,
30 fF and 1 Mohm on each output) with the taps behind 10 kohm and the bank
at 8.24 pF a side. The ideal end value is 0.546 V.

======================================== ========== ========== ==========
Figure                                   tt         ss_cold    ss_hot
======================================== ========== ========== ==========
Window error, output off less input on   0.06 ns    0.18 ns    0.13 ns
Bank after the window (V)                0.507      0.489      0.503
Hold droop over 50 ns                    < 0.01 mV  < 0.01 mV  0.0001 mV
======================================== ========== ========== ==========

At tt the bank ends 7% low. About 3% of that is the dip of the taps when
the 10 kohm source charges the cell's gates at the start and at the chop
swap, and 2% is lost at the chop swap itself, where the cell outputs jump
by the bank voltage and their capacitance dumps charge into the wrong
side. The rest is the cell output capacitance integrating with the bank
and the finite output resistance. These terms are common to every die and
must be carried in the model of the calibration.

Design failures
---------------

Common-mode loop unloaded in hold.
  The stability bench broke the replica cell's common-mode loop only while
  the cell integrates onto the bank. In hold, for two clock periods of every
  step, the outputs were joined by the minimum short alone, so the loop
  crossed unity near 75 to 105 MHz with 15.1 (ss_cold) to 19.1 degrees
  (ss_hot) of margin. In ``replica_ramp``, rerun by hand with the cell
  outputs saved, the output common mode rang for about 60 ns after each
  window and swung 29 to 52 mV below its settled value. The bank is off the
  cell then, so the codes were right. The bench now breaks the loop in
  reset and in hold as well, and the hold load was added. Ideal capacitors
  of 0.5, 1 and 2 pF a side gave 45, 57 and 69 degrees worst (the hold
  replica alone at each corner, 2.5 uA of bias). With the
  switched 1.5 pF the common mode settles within 0.8 mV of its final value
  without ringing at every corner, and the calibrate bench gives the same
  codes and trimmed frequencies at every corner, with the replica swing
  0.4 to 1.3 mV lower from the off-state load of the new gates.

Output gates too weak near 1.17 V.
  With a standard nfet the output gates reached about 1.3 kohm near 1 V at
  tt, and the pfet alone carries little more at a 1.62 V supply. The nfet of
  every gate is now an lvt device.
