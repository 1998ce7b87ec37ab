Replica integrator
==================

Design
------

The replica is one gm_cell whose common-mode loop holds its output at vcmr,
the replica switches and two C1a banks in parallel on ``p`` and ``n``. During
a calibration step the bank is reset for one clock period, integrates the
0.180 V between vinp and vinn for exactly one period with a chop swap in the
middle, and is compared with vthp - vthn when the window closes. The
calibration sequence is described in the architecture's Calibration section.

Two testbenches check the replica outside the sign-off rows. Both drive the
logic lines through 100 ohm with 1 ns edges, take vref at 1.20 V through
100 ohm, and hold code 12 (``d2`` and ``d3`` high).

========================= ====================================================
Testbench                 What it runs
========================= ====================================================
``replica_ramp``          bias_ref, ref_divider, the replica and the comparator
                          from a 1 us ramp of the supply and of vref, with
                          cal_pd falling on the first clock edge after the ramp,
                          the 64-period wait, the five steps of a calibration,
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
to converge, so the five steps of a calibration end 15%, 13%, 9%, 5% and 2%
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
