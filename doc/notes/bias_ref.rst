bias_ref
========

The reference sources twelve equal currents of 2.5 uA, one for each block that
needs a bias, into that block's diode-connected nfet_01v8_lvt. The current is
the sum of two shares.

* A beta multiplier with an 8 to 1 pair in weak inversion gives
  n UT ln 8 / R on res_high_po (about 0.45 uA into the sum at tt).
* A Vgs/R loop holds the Vgs of a weak-inversion nfet across a second
  res_high_po string (about 2.05 uA into the sum at tt).

The Vgs share rises when cold, and the PTAT share falls, so the sum falls no
faster than 1/R at ss_cold. A beta multiplier in strong inversion would give
about 0.65 of its typical current there. Both shares are summed by nfet copies
into a cascoded pfet diode, and each output is a copy of that diode with its
own cascode. A block's power-down may short its load to vss. The cascode then
absorbs the change and the other outputs move by less than 0.01%.

A long pfet pull-up and a sense nfet on the core's gate line form the
start-up. The injector pulls the core's pfet gate low while the core is off,
and it is off once the core runs.

The netlist is kept by hand, with the reasons for its sizes beside the devices.

Ports
-----

=========== ==================================================
Port        Function
=========== ==================================================
ib1 .. ib12 2.5 uA out of each, into a diode-connected lvt nfet
vdd, vss    supply
=========== ==================================================

Results
-------

Operating point with the twelve loads (w=1 l=1 nfet_01v8_lvt), and the
startup testbench. R is one segment of the resistor strings relative to tt.

========= ========== ============ ======== =========== =========== ==========
Corner    Output     Output to tt R to tt  Supply      start_us    start_us
                                                       (1 us ramp) (1 ms ramp)
========= ========== ============ ======== =========== =========== ==========
tt        2.545 uA   1.000        1.000    39.2 uA     0.72        0
ss_cold   2.439 uA   0.958        1.102    37.1 uA     1.39        0
ss_hot    2.119 uA   0.832        1.163    32.9 uA     0.86        0
ff_cold   3.086 uA   1.213        0.844    47.5 uA     0.58        0
========= ========== ============ ======== =========== =========== ==========

With the 1 ms ramp every output is within 2% of its final value before the
ramp ends, so start_us is 0. Note that at ss_hot the output falls slightly
faster than 1/R (0.832 against 0.860), because the Vgs share falls when hot.

Design notes
------------

No drain headroom in the first sum
   The first cut summed the Vgs/R follower's drain current straight into the
   pfet sum diode. pfet_01v8 needs 1.0 to 1.3 V of Vsg at these currents, so
   the diode sat at 0.51 V, level with the follower's source, and the follower
   carried no current. The Vgs/R current is now turned around by a pfet
   mirror (xpq, xpf), and nfet copies of both shares pull the sum diode.

Too little current at ss_cold
   With the Vgs taken from an lvt nfet at W/L = 1, the Vgs rose only 6% from
   tt to ss_cold while R rose 11%, and the output fell to 0.84 of typical. The
   Vgs now comes from a nfet_01v8 of W/L = 16 in weak inversion, and the Vgs
   share is about 80% of the sum, so the output holds 0.958 of typical.

Ringing at ff_cold
   The Vgs/R loop has a pole near 3 MHz at va (240 kohm) and rang by 3% without
   settling at ff_cold, so the startup testbench found no settling. A zero of
   40 kohm in series with the 1 pF compensation capacitor cancels that pole,
   and the output now settles without overshoot.

A larger PTAT share
   The cells' follower loop lags more at ss_hot, where this reference gives
   0.83 of its typical current, and the in-place excess phase of the gm_cell
   misses its 0.2 degree there (gm_cell note). With the PTAT share raised to
   about 70% of the sum (xnp W = 24 um, xnq W = 1.5 um), the reference gave
   2.544, 2.012, 2.356 and 2.871 uA at tt, ss_cold, ss_hot and ff_cold, and the
   model bench put the in-place excess phase within 0.108 degree at every
   corner. The whole signoff run of that circuit met every row at the four
   corners except noise and f3db_trimmed_mismatch: HD3 at ss_cold fell from
   -54.0 to -50.8 dBc, and the five mismatch samples trimmed to 9.870 to
   10.527 MHz, against 9.863 to 10.505 MHz with the present share and the same
   drawn comparator. A 60% share (xnp W = 20 um, xnq W = 2 um) gave 0.156
   degree and the same five trimmed frequencies. The share was left at 18%,
   because the larger share costs 3 dB of HD3 at ss_cold and does not move
   the trim under mismatch by more than 0.2%.
