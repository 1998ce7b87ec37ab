Replica integrator
==================

Design
------

The replica is one gm_cell whose common-mode loop holds its output at vcmr,
the replica switches and two C1a banks in parallel on ``p`` and ``n``. During
a calibration step the bank is reset for one clock period, integrates the
0.180 V between vinp and vinn for exactly one period with a chop swap in the
middle, and is compared with vthp - vthn when the window closes. The
calibration sequence is described in the architecture's Calibration section
and in the SAR note.

Half-unit trial capacitor
-------------------------

The replica holds one more C1a unit a side beside its two banks, switched in
by ``half`` (``rep_half`` at the top level) for the SAR's rounding step only.
Because the replica's step is two C1a units a side, one from each bank, this
unit is half a step at every code, whatever the code's own step in percent
(2.2% of the frequency near code 12, 3.0% near code 2). The SAR compares the
replica at the code it found plus this unit, and raises the code by one if
the replica still exceeds the threshold, so the code ends nearest the
crossing. The filter's banks have no such unit, and the divider's threshold
ratio and the nodes' padding are not changed by it.

The unit is drawn exactly as a bit of cap_bank: a cap_mim_m3_1 of the bank
unit a side on ``p`` and ``n``, each with a bottom-plate nfet switch of one
unit finger to vss, both driven by a local buffer of two inverters from
``half``, with the same gate and bottom-plate wire loads. Its side and finger
are taken from the replica's own ``cunit`` parameter, which also sizes both
banks, so a later rescale of the C1a unit carries the half unit with it.
While ``half`` is low the unit hangs on ``p`` and ``n`` through its open
switch, as every off bit of the banks does.

=================== ==================================================
Port                Function
=================== ==================================================
``vinp``, ``vinn``  integrated input from the divider
``vcm``             filter common mode, parks the cell inputs between windows
``vcmr``            replica output common mode, and bank reset level
``rst``             bank reset
``int``             integration window
``chop``            swaps the cell's input and output at mid-window
``half``            adds the half-unit trial capacitor
``pd``              powers the replica cell down
``ib``              bias current from bias_ref
``p``, ``n``        bank, to the comparator
``d0`` to ``d4``    trim code
=================== ==================================================

In the calibrate bench at tt (``signoff sim signoff/santrimfilter.toml
calibrate --corner tt --samples 0``, schematic blocks with the drawn gm_cell
extracted), the transient deck rerun by hand with one more measure gave the
replica swings below at the strobes. The calibration found code 12.

=============================== ========== ==================
Strobe                          Code       Swing (V)
=============================== ========== ==================
3 (bit 2)                       12         0.5343
5 (bit 0)                       13         0.5216
6 (rounding, ``half`` high)     12 + half  0.5273
=============================== ========== ==================

The half unit lowered the swing by 7.0 mV, 55% of the 12.7 mV step from
code 12 to 13, against 51% expected from the capacitance alone. The 0.5 mV
difference has not been traced. Swings read at the strobe's edge move by
about 0.5% with the time step (model note), 2.7 mV here, so this run cannot
separate the two. If the difference is real, it moves the rounding point by
about 0.05 of a step, or 0.1% of the frequency.

Two testbenches check the replica outside the sign-off rows. Both drive the
logic lines through 100 ohm with 1 ns edges, take vref at 1.20 V through
100 ohm, and hold code 12 (``d2`` and ``d3`` high).

========================= ====================================================
Testbench                 What it runs
========================= ====================================================
``replica_ramp``          bias_ref, ref_divider, the replica and the comparator
                          from a 1 us ramp of the supply and of vref, with
                          cal_pd falling on the first clock edge after the ramp,
                          the 64-period wait, the five bit steps of a calibration,
                          and one more step 3 us after the first
``replica_slope``         the same blocks at a steady supply, the bank reset
                          for four periods, then ``int`` held for two periods
                          with ``chop`` low
========================= ====================================================

Every value below was made with the command that follows, where ``BENCH``
is the testbench of the section and ``CORNER`` the column of the table::

    signoff sim signoff/santrimfilter.toml BENCH --corner CORNER

Start-up
--------

``bias_settle_us`` is the time after the end of the ramp when the replica's
current from the supply stays within 1% of its value 3 us later, and
``ib9_settle_us`` the same for the ib9 current. The reference errors are
taken when the first window opens (vthp - vthn when it closes), against their
values at the late step. ``bank_cm_err_mv`` is the bank common mode less vcmr
when the first window opens. The swings are ``p`` - ``n`` 5 ns after a window
closes, and the errors compare the first and the fifth step with the late
one.

======================== ============ ============ ============
Figure                   tt           ss_cold      ff_cold
======================== ============ ============ ============
``bias_settle_us``       1.03         1.60         0.88
``ib9_settle_us``        0.95         1.55         0.81
``vcmr_err_mv``          -0.11        -0.61        -0.08
``vin_err_mv``           0.09         0.50         -0.03
``vth_err_mv``           0.10         0.55         0.01
``bank_cm_err_mv``       1.4          -78          60
``first_swing_v``        0.5419       0.4491       0.7128
``settled_swing_v``      0.5415       0.5296       0.7124
``first_window_err_pct`` 0.06         -15.2        0.06
``fifth_window_err_pct`` -0.13        -2.23        -0.10
======================== ============ ============ ============

The bias, vcmr, the replica input and the threshold settle well inside the
64-period wait at every corner. The bank does not. It is open during the wait
and sits near 8 mV when the first reset starts, and one reset period must
lift it to vcmr. At tt this works and the first step matches the late one to
0.06%. At ff_cold the start-up clamp of the cell overshoots the common mode
by 60 mV, which costs nothing in the swing. At ss_cold the bank is still 78 mV
low when the first window opens, and its common mode needs about five steps
to converge, so the five bit steps of a calibration end 15%, 13%, 9%, 5% and 2%
below the late step. Every trial decision at ss_cold is therefore made on a
swing that is too small.

Slope
-----

The ramp is timed at each 0.1 V of ``p`` - ``n``. ``slope_err_pct`` is the
largest deviation of the segment slopes up to 0.6 V from the slope of the
0 to 0.1 V segment. ``upper_slope_err_pct`` compares the segments above
0.3 V with the 0.2 to 0.3 V segment, so it leaves out the turn-on transient
of the window, which lifts the slope by up to 12% over the first 20 ns at tt.

=========================== ============ ============ ============ ============
Figure                      tt           ss_cold      ss_hot       ff_cold
=========================== ============ ============ ============ ============
``slope_err_pct``           3.91         9.74         8.92         2.07
``upper_slope_err_pct``     0.57         8.35         8.94         1.10
``ramp_ns`` (to 0.6 V)      54.6         67.1         72.0         41.6
``bank_cm_err_mv``          0.7          -11.4        18.8         0.0
=========================== ============ ============ ============ ============

The ramp must stay linear to within 1% up to 0.6 V at ss_cold, and it does
not. At tt the slope beyond 0.2 V is flat to 0.6%, but at both ss corners
it falls by about 9% between 0.2 and 0.45 V. The output transmission gates
of the replica switches have about 5 kohm near 0.85 V at ss_cold (both
devices are close to their threshold there, with the body effect on the lvt
nfet), so the cell output stands up to 0.24 V beyond the bank and leaves its
linear range before the bank reaches 0.54 V. The same resistance slows the
bank reset in the start-up run.

The table above is from the first cut. With the wider lvt output switches and
the gm_cell's copies out of triode (gm_cell note), the replica_slope bench on
the drawn cell gives:

=========================== ============ ============ ============ ============
Figure                      tt           ss_cold      ss_hot       ff_cold
=========================== ============ ============ ============ ============
``slope_err_pct``           0.84         0.69         7.40         2.20
``upper_slope_err_pct``     0.06         0.46         1.01         0.24
``ramp_ns`` (to 0.6 V)      54.2         67.8         71.3         40.4
=========================== ============ ============ ============ ============

Above 0.2 V the ramp is now linear to 1% at every corner, and at ss_cold the
whole ramp is within 0.7%. At ss_hot the first 0.1 V rises 7.4% slower than the
rest, a turn-on transient of the window whose cause has not been traced, so
``slope_err_pct`` stays over 1% there and the item stays on the pending list.
Three changes were made against the slope, each recorded above or in the
gm_cell and rep_switch notes: lvt output switches of twice the width, the bank
held in reset through the SAR's wait, and the cascode bias that keeps the
output copies saturated. The calibration at ss_hot, which carries this
transient, still trims within the specification (f3db_trimmed).

The degenerated gm_cell of the fourth noise design (gm_cell note), which is not
the product cell, was run the same way with the comparator's lvt top-plate
gates. The replica_slope bench gave:

=========================== ============ ============ ============ ============
Figure                      tt           ss_cold      ss_hot       ff_cold
=========================== ============ ============ ============ ============
``slope_err_pct``           4.05         3.98         3.67         4.14
``upper_slope_err_pct``     0.43         0.60         1.36         0.85
``ramp_ns`` (to 0.6 V)      55.2         68.8         73.0         40.9
``bank_cm_err_mv``          -3.1         -9.9         -4.1         -7.9
=========================== ============ ============ ============ ============

At ss_hot the segment slopes from 0.1 V up are 8.357, 8.352, 8.336, 8.300
and 8.239 V/us, so the ramp bends gradually from 0.3 V on rather than at the
bottom of the output range. To test the range, vcmr and the threshold centre
were moved together by one unit of the divider (10 mV) with
``spice/gen_ref_divider.py``, and the divider was regenerated for each run. At ss_hot ``upper_slope_err_pct`` became
1.40 with vcmr at 0.91 V and 1.32 with vcmr at 0.89 V (ss_cold 0.56 and
0.64), so the low side of the ramp is not what bends it, and the divider was
returned to 0.90 V. The cause of the bend has not been traced.

Turn-on at ss_hot
^^^^^^^^^^^^^^^^^

The product cell's replica_slope run at ss_hot was taken apart by hand, with
the deck's vcmr tap replaced by an ideal source and the output sampled every
0.5 ns after the window opens. Two effects make up its 7.4%:

* The output does not move for the first 1.5 ns after ``int`` crosses half
  the supply (1 ns at tt), because the gates of the replica switches open
  later at 1.62 V and 85 C. The first segment therefore carries about 0.9 ns
  of dead time. The bench does not show whether the closing edge has the same
  delay.
* The slope then peaks near 9.5 V/us about 6 ns into the window and falls to
  8.5 V/us by 19 ns and 8.44 V/us at 0.6 V, while the bank common mode, which
  starts 18 mV above vcmr, keeps rising. The inputs settle within 3 ns, so the
  fall comes from the output side.

With vcmr at 0.86, 0.90, 0.94 and 0.98 V, ``upper_slope_err_pct`` at ss_hot
was 0.64, 1.01, 1.45 and 2.01%, so at this cell's output levels the top of the
ramp (p near 1.17 V at 1.62 V supply) is what compresses, while the first
segment stays 7.4% slow at every vcmr. Cutting the swing or lowering vcmr would
therefore help the upper segments but not the turn-on, which needs the switch
timing to change.

