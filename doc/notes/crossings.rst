Crossings
=========

The signoff corners pair slow transistors with the low supply and high
passives (ss_cold, ss_hot) and fast transistors with the high supply and low
passives (ff_cold). A die can also combine them the other way. The crossings
below cover those combinations inside the specification's supply and
temperature ranges, and each block's shortest testbench is run once at each of
them, outside CI.

=================== ======= ====== ====== ========= ========================================
Crossing            Process Supply Temp   Res, cap  What it stresses
=================== ======= ====== ====== ========= ========================================
ss_cold_typical     ss      1.62 V -20 C  typical   slow and cold without the RC shift
ff_hot_low_supply   ff      1.62 V 85 C   typical   fast and hot at the low supply
ss_passives_low     ss      1.8 V  -20 C  low       fastest RC, top of the trim range
ff_passives_high    ff      1.8 V  85 C   high      slowest RC, bottom of the trim range
=================== ======= ====== ====== ========= ========================================

The two passives crossings are run at the temperature that moves res_high_po
(+0.51e-3/K) the same way as the passive corner, and not at 27 C. The
untrimmed -3 dB frequency then sits nearest to each end of the trim range,
which is what these crossings must show. From the temperature coefficient
alone, 27 C would move each of them about one code away from the rail (an
estimate, not simulated).

Running
-------

You run every crossing with::

    make crossings

The target builds the SAR for d_cosim if needed. It then runs, for each
crossing in turn::

    signoff sim crossings/crossings.toml calibrate bank comparator startup cell_vs_plain stability filter_startup hd3 --corner CROSSING --samples 0 -j 2 --out build/crossings/CROSSING

and writes the figures into the tables of this note. Each crossing's log
stays in ``build/crossings/CROSSING.log``. ``--samples 0`` leaves out the
mismatch samples, so the comparator's offset below is its systematic part
alone. The target took 30 minutes with two simulations at a time, while another
long run shared the machine.

``crossings/crossings.toml`` includes the project's configuration and adds the
four crossings as corners, so the benches, cells and any drawn layout are
the ones that sign-off uses. Note that ``--corner`` replaces each row's own
corners. Rows that the specification sets at typical only (power,
cell_hd3_gain, the stretch rows) are therefore judged at every crossing as
well, and a miss of one of them is recorded but is no failure of the
specification.

The hd3 testbench picks its code from the supply and the die temperature,
which tell the sign-off corners apart. At a crossing it therefore takes the
code of the sign-off corner with the same supply and the same side of 50 C
(ff_hot_low_supply takes ss_hot's, the passives crossings tt's), not the code
that the crossing itself trims to. The tables below were written before hd3
ran at trimmed codes, at code 12 everywhere.

A missed row does not stop the target. A run that gives no figure, or a log
that holds no result for a testbench, fails it after the tables are written.

Results
-------

The tables were written by ``make crossings`` on the committed circuit with
the testbenches of this note. The gm_cell is the drawn cell, extracted with its
fingers merged, and every other block is on its schematic (junction areas and
estimated wire loads). When they were written, the
stability testbench measured five common-mode loops (the three cells on
node 1 of each biquad together, gm3 alone on node 2 of each biquad, and the
replica cell on its bank in the integrate phase) and the follower loop, and
``cmfb_pm_deg`` was the worst of the five.

The testbench now also breaks the replica cell's loop in reset and in hold,
and the replica switches carry a hold load. Only the stability testbench was
rerun at the four crossings for that::

    signoff sim crossings/crossings.toml stability --corner ss_cold_typical,ff_hot_low_supply,ss_passives_low,ff_passives_high -j 3

The hold loop kept 73.7 (ff_passives_high) to
97.6 degrees (ss_cold_typical) of margin and the reset loop 85.8 to 92.9
degrees. ``cmfb_pm_deg`` was 53.2 (ss_passives_low) to 71.0 degrees, set by
node 1 of biquad 1 at every crossing. These figures are not in the tables
below.

.. tables written by crossings/tables.py

Calibration
^^^^^^^^^^^

==================  ===============  =================  ===============  ================
Figure              ss_cold_typical  ff_hot_low_supply  ss_passives_low  ff_passives_high
==================  ===============  =================  ===============  ================
code                13               9                  28               1
done_us             4.2622           4.2622             4.2622           4.2622
f3db_mhz            9.9923           10.472             10.057           10.237
f3db_untrimmed_mhz  9.3456           8.8381             12.622           6.8315
gd_dev_pct          2.664            2.208              1.771            1.853
replica_swing_v     0.5238           0.5378             0.524            0.5321
power_mw            4.8215           3.876              6.5896           3.8522
==================  ===============  =================  ===============  ================

Rows
^^^^

===============  ===================  ===================  ====================  ===================
Row              ss_cold_typical      ff_hot_low_supply    ss_passives_low       ff_passives_high
===============  ===================  ===================  ====================  ===================
f3db_trimmed_tt  9.9923 MHz met       10.4718 MHz met      10.0574 MHz met       10.2367 MHz met
f3db_trimmed     9.9923 MHz met       10.4718 MHz met      10.0574 MHz met       10.2367 MHz met
f3db_untrimmed   9.3456 MHz measured  8.8381 MHz measured  12.6223 MHz measured  6.8315 MHz measured
group_delay      2.664 % met          2.208 % met          1.771 % met           1.853 % met
replica_swing    0.5238 V met         0.5378 V met         0.524 V met           0.5321 V met
power            4.8215 mW met        3.876 mW met         6.5896 mW missed      3.8522 mW met
hd3              -55.1 dBc met        -50.38 dBc met       -69.17 dBc met        -50.52 dBc met
hd3_stretch      -55.1 dBc met        -50.38 dBc missed    -69.17 dBc met        -50.52 dBc missed
cell_hd3_gain    27.09 dB met         7.73 dB missed       15.91 dB met          33.12 dB met
cmfb_pm          71.096 deg met       58.041 deg met       53.454 deg met        57.993 deg met
follower_pm      65.117 deg met       65.622 deg met       61.663 deg met        66.828 deg met
ref_startup      1.181 us met         0.5464 us met        0.8464 us met         0.5612 us met
bank_span        33.4966 % met        33.6145 % met        32.7459 % met         34.2503 % met
bank_step_max    2.24065 % met        2.28271 % met        2.19293 % met         2.36535 % met
bank_step_min    2.22175 % met        2.15812 % met        2.18134 % met         2.25379 % met
filter_startup   13.361 mV met        16.205 mV met        not measured          11.499 mV met
===============  ===================  ===================  ====================  ===================

bank
^^^^

============  ===============  =================  ===============  ================
Figure        ss_cold_typical  ff_hot_low_supply  ss_passives_low  ff_passives_high
============  ===============  =================  ===============  ================
span_pct      33.497           33.614             32.746           34.25
step_max_pct  2.2407           2.2827             2.1929           2.3653
step_min_pct  2.2218           2.1581             2.1813           2.2538
============  ===============  =================  ===============  ================

comparator
^^^^^^^^^^

============  =================  =================  ================  ================
Figure        ss_cold_typical    ff_hot_low_supply  ss_passives_low   ff_passives_high
============  =================  =================  ================  ================
accf          0.00014825         -0.00034531        0.00037693        -0.00011596
decide_ns     7.645              6.299              5.784             5.03
dk            -7.3934e-06..1.62  0.00010003..1.62   -3.3362e-06..1.8  0.00013112..1.8
lowfirst      4.4842e-09         0.0001003          6.032e-09         0.00013118
offset_mv     0.14825            -0.34531           0.37693           -0.11596
tap_error_uv  62.4               90.8               89.7              106.2
tapn          0.62998            0.6299             0.62996           0.62989
tapp          1.17               1.17               1.17              1.17
tout          3.3081e-06         3.3068e-06         3.3063e-06        3.3055e-06
tstrobe       3.3005e-06         3.3005e-06         3.3005e-06        3.3005e-06
============  =================  =================  ================  ================

startup
^^^^^^^

=======================  ===============  =================  ===============  ================
Figure                   ss_cold_typical  ff_hot_low_supply  ss_passives_low  ff_passives_high
=======================  ===============  =================  ===============  ================
start_us (ramp_s=0.001)  0                0                  0                0
start_us (ramp_s=1e-06)  1.181            0.5464             0.8464           0.5612
=======================  ===============  =================  ===============  ================

cell_vs_plain
^^^^^^^^^^^^^

=============  ===============  =================  ===============  ================
Figure         ss_cold_typical  ff_hot_low_supply  ss_passives_low  ff_passives_high
=============  ===============  =================  ===============  ================
cell_pp        0.60316          0.59681            0.58929          0.60753
hd3_cell_dbc   -49.45           -47.82             -37.39           -55.29
hd3_gain_db    27.09            7.73               15.91            33.12
hd3_plain_dbc  -22.35           -40.09             -21.49           -22.17
plain_pp       0.19635          0.27444            0.37367          0.46161
=============  ===============  =================  ===============  ================

stability
^^^^^^^^^

=========================  ===============  =================  ===============  ================
Figure                     ss_cold_typical  ff_hot_low_supply  ss_passives_low  ff_passives_high
=========================  ===============  =================  ===============  ================
cmfb_biquad1_node1_pm_deg  71.096           58.041             53.454           57.993
cmfb_biquad1_node2_pm_deg  87.709           85.489             84.504           85.564
cmfb_biquad2_node1_pm_deg  74.054           62.489             58.465           62.733
cmfb_biquad2_node2_pm_deg  84.154           78.072             75.994           78.408
cmfb_pm_deg                71.096           58.041             53.454           57.993
cmfb_replica_pm_deg        89.654           84.06              83.726           84.061
follower_pm_deg            65.117           65.622             61.663           66.828
=========================  ===============  =================  ===============  ================

filter_startup
^^^^^^^^^^^^^^

=============================  ===============  =================  ===============  ================
Figure                         ss_cold_typical  ff_hot_low_supply  ss_passives_low  ff_passives_high
=============================  ===============  =================  ===============  ================
cm1a (ramp_s=0.001)            1.1118           1.115              1.1001           1.1105
cm1b (ramp_s=0.001)            1.1124           1.1153             1.1001           1.1107
cm2a (ramp_s=0.001)            1.1123           1.1153             1.1001           1.1107
cm2b (ramp_s=0.001)            1.1124           1.1153             1.1001           1.1107
node_cm_err_mv (ramp_s=0.001)  13.245           16.188             1.136            11.475
vcm_end (ramp_s=0.001)         1.0991           1.0992             1.099            1.0993
cm1a (ramp_s=1e-06)            1.1121           1.1152             1.1002           1.1108
cm1b (ramp_s=1e-06)            1.1127           1.1156             1.1002           1.1111
cm2a (ramp_s=1e-06)            1.1127           1.1155             1.1002           1.111
cm2b (ramp_s=1e-06)            1.1127           1.1156             1.1002           1.1111
node_cm_err_mv (ramp_s=1e-06)  13.361           16.205             1.149            11.499
vcm_end (ramp_s=1e-06)         1.0994           1.0994             1.0991           1.0996
=============================  ===============  =================  ===============  ================

hd3
^^^

=======  ===============  =================  ===============  ================
Figure   ss_cold_typical  ff_hot_low_supply  ss_passives_low  ff_passives_high
=======  ===============  =================  ===============  ================
hd3_dbc  -55.1            -50.38             -69.17           -50.52
=======  ===============  =================  ===============  ================

.. end of the written tables

Misses
------

Every block works at every crossing, and every die calibrates inside the
specification with a code off both rails: code 1 at ff_passives_high
(10.24 MHz) and code 28 at ss_passives_low (10.06 MHz). The SAR finishes at
4.26 us, the comparator decides within 7.7 ns, the reference starts within
1.2 us and every filter node settles within 17 mV of vcm after a supply ramp.
The lowest common-mode margin is 53.5 degrees (node 1 of biquad 1 at
ss_passives_low). The rows below are missed.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 56

   * - Row
     - Crossing
     - Figure
     - Cause
   * - cell_hd3_gain
     - ff_hot_low_supply
     - 7.73 dB
     - The cell's own HD3 is -47.8 dBc, but the plain pair, which sits on a
       1.62 V supply at 85 C with fast transistors, comes out at -40.1 dBc
       against -22 dBc at the other crossings, so the comparison loses its
       meaning there. The row is set at typical only.
   * - power
     - ss_passives_low
     - 6.59 mW
     - The reference current rises with the low resistors. The row is set at
       typical only.
   * - hd3_stretch
     - ff_hot_low_supply, ff_passives_high
     - -50.38, -50.52 dBc
     - Stretch row, gates nothing. The hd3 row itself is met at every
       crossing.
   * - filter_startup
     - ss_passives_low
     - 1.149 mV, not judged
     - signoff took the small figure for one printed without its unit prefix.
       The deck prints it in mV, and the bench now says so (as_printed). A
       rerun of that bench at the crossing
       (``signoff sim crossings/crossings.toml filter_startup --corner
       ss_passives_low --samples 0``) gives 1.149 mV, met.

The first run of the crossings, on the first cut, found dies at ff_passives_high
ending on code 0 at 10.72 MHz and hd3 of -37 dBc at the fast and hot crossings.
The cause was the gm_cell's output copies at the edge of triode (gm_cell note),
and the fix of that note cleared both.
