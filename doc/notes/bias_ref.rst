bias_ref
========

The reference sources twelve equal currents of 2.5 uA, one for each block that
needs a bias, into that block's diode-connected nfet_01v8_lvt. The current is
the sum of two shares.

* A beta multiplier with an 8 to 1 pair in weak inversion gives
  n UT ln 8 / R on res_high_po (about 0.33 uA into the sum at tt).
* A Vgs/R loop holds the Vgs of a weak-inversion nfet across a second
  res_high_po string (about 2.17 uA into the sum at tt).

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
Every figure comes from `signoff sim signoff/santrimfilter.toml startup
--corner` at each corner, on the schematic. Output is ib1 at the end of the
run with the 1 us ramp, and Supply is the current drawn from vdd there.

========= ========== ============ ======== =========== =========== ==========
Corner    Output     Output to tt R to tt  Supply      start_us    start_us
                                                       (1 us ramp) (1 ms ramp)
========= ========== ============ ======== =========== =========== ==========
tt        2.552 uA   1.000        1.000    39.5 uA     1.12        0
ss_cold   2.089 uA   0.819        1.102    32.6 uA     1.43        0
ss_hot    2.342 uA   0.918        1.163    36.0 uA     1.43        0
ff_cold   2.882 uA   1.129        0.844    44.9 uA     0.85        0
========= ========== ============ ======== =========== =========== ==========

With the 1 ms ramp every output is within 2% of its final value before the
ramp ends, so start_us is 0. With the PTAT share at about 60% (A larger
PTAT share, below) the output falls at ss_cold and rises against 1/R at
ss_hot, so a cell's gm holds closer to its typical value at both corners.

With the PTAT share at 13%, after the resize for mismatch, the same runs gave
2.551, 2.435, 2.119 and 3.105 uA and start times of 0.91, 1.60, 1.40 and
0.59 us. Before the resize for mismatch (next section) they gave 2.545,
2.439, 2.119 and 3.086 uA, 39.2, 37.1, 32.9 and 47.5 uA of supply, and start
times of 0.72, 1.40, 0.86 and 0.58 us at tt, ss_cold, ss_hot and ff_cold.
The resize kept the outputs within 0.6% of those currents with the supply 0.7%
higher at most, and after the 1 us ramp the output overshot by 0.35% at most,
against 11% at ss_cold and 18% at ff_cold before (13% share).

Mismatch
--------

Most devices of the reference run in weak or moderate inversion, so the
threshold mismatch of the kit reaches the output with a large gm/I. The worst
were the copies that carry the Vgs share to the sum (xne to xnq and the pfet
turn-around xpq to xpf) and the output copy (xps to xpo). Each is now longer,
as the netlist gives beside the devices, and the shares and the loop were
retuned so that the corner currents above hold.

The spread was measured on the schematic in copies of the tt deck of the
startup testbench (1 us ramp), outside signoff, with the kit's mismatch on
(MC_MM_SWITCH=1) and fixed seeds. The figure is the sigma of ib1 at the end of
the run, relative to its mean. For one group, every other device is given
mult=1e12, which scales only its mismatch term, so the group's devices keep
the same draws as in the full run.

========================== ========================== ======== ========
Devices with mismatch      Function                   Before   After
========================== ========================== ======== ========
xne, xnq                   Vgs share copy             6.33%    0.84%
xpq, xpf                   Vgs share turn-around      3.32%    1.49%
xpo1, xpoc1                one output copy            2.18%    1.22%
xpa, xpb                   core mirror                1.81%    0.46%
xps, xpsc, xpc, xnc        sum diode, cascode bias    1.38%    0.79%
xna, xnb0 to xnb7          weak-inversion pair        0.78%    0.30%
xnp                        PTAT share copy            0.64%    0.27%
xpv, xnv, both strings     Vgs/R and resistors        0.30%    0.18%
every device, seeds 1-20                              9.92%    2.92%
every device, seeds 1-40                              8.52%    2.42%
========================== ========================== ======== ========

Each group row uses seeds 1 to 20. Before the resize, the start-up devices
and the compensation network gave no spread, and they were not run alone
after it. The twelve lvt loads carry the kit's mismatch in every run.

The remaining spread comes mostly from xpq, xpf and the output copies. More
gate area there would lower it, but pq is a pole of the Vgs/R loop and the
output gates load pd, so both slow the start-up. With xpq and xpf at L=6 the
loop needed 2.3 pF for the same phase margin, and ss_cold then started in
2.2 us. A longer pfet also needs more Vsg, which the 1.62 V supply of the ss corners
cannot give without pushing xne and xnq out of saturation. As an example,
W=5.6 L=5.7 output copies (same area as W=8 L=4) gave 2.64% over seeds 1 to
20, with a start time of 1.78 us and an output 0.9% low at ss_cold, so they
were not kept. `make mismatch` has not been rerun with this sizing.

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
   Vgs now comes from a nfet_01v8 of W/L = 13 in weak inversion, and the Vgs
   share is about 87% of the sum, so the output holds 0.955 of typical.

Ringing at ff_cold
   The Vgs/R loop has a pole near 3 MHz at va (240 kohm) and rang by 3% without
   settling at ff_cold, so the startup testbench found no settling. A zero of
   40 kohm in series with the 1 pF compensation capacitor cancels that pole,
   and the output settled without ringing. The longer xpq and xpf of the
   resize for mismatch lower the pole at pq, so the capacitor is now
   1.8 pF with a 20 kohm zero. An AC run of the loop broken at the gates of
   xne and xnq (schematic, outside signoff) gives the phase margins below.

   ======== ================== ==================
   Corner   Before (1 pF)      After (1.8 pF)
   ======== ================== ==================
   tt       32 deg at 26 MHz   46 deg at 6.6 MHz
   ss_cold  28 deg at 28 MHz   46 deg at 6.6 MHz
   ss_hot   42 deg at 18 MHz   53 deg at 4.8 MHz
   ff_cold  23 deg at 36 MHz   39 deg at 8.8 MHz
   ======== ================== ==================

A larger PTAT share
   The cells' follower loop lags more at ss_hot, where a reference of mostly
   Vgs/R current gives 0.83 of its typical current, and the in-place excess
   phase of the gm_cell missed its 0.2 degree there (0.269 degree, gm_cell
   note). Before the resize for mismatch, with the PTAT share raised to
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
   the trim under mismatch by more than 0.2%. The resize for mismatch then
   lowered the share to 13% (xnp W = 9 um at L = 2 um against xna W = 24 um),
   which keeps the four corner currents within 0.6% of their former values.
   The HD3 and trim figures above were not rerun with it.

   On the resized reference the share is now about 60% (xnp W = 41.5 um,
   xnq W = 1.84 um), which holds the in-place excess phase within 0.2 degree
   at every corner. Before the whole signoff run, single runs on the
   schematic reference gave the following (``signoff sim`` of each bench at
   the corner). The sigma of ib1 over seeds 1 to 20 at tt, in the same copies
   of the startup deck as under Mismatch, is 2.93% against 2.92% at 13%.

   ================================= ======== ======== ======== ========
   Figure, 60% share                 tt       ss_cold  ss_hot   ff_cold
   ================================= ======== ======== ======== ========
   In-place excess phase (deg)                -0.027   +0.116   +0.012
   Trim code                         12       3        2        27
   Trimmed -3 dB frequency (MHz)     9.955    10.047   9.966    9.883
   HD3, 1 MHz, 0.5 Vpp (dBc)                  -51.44   -54.74
   ================================= ======== ======== ======== ========

   The excess phase comes from the model bench, the codes and frequencies
   from the calibrate bench and HD3 from the hd3 bench at the corner's code.
   The five mismatch samples at tt trimmed to 9.792 to 10.394 MHz (calibrate
   bench). HD3 at ss_cold is 2.6 dB below its figure at 13% (-54.0 dBc at
   code 4), within the specification's -42 dBc. ss_cold now trims to code 3,
   and the hd3 testbench takes that code there. The lower current at ss_cold also leaves the
   gm_cell less branch current there. Scaled by hand from the current budget
   of the gm_cell note, the branch peak at 0.6 Vpp takes about 96% of it in
   place (not simulated, pending list), while every row is taken at 0.5 Vpp.
