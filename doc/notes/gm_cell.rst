gm_cell
=======

The cell is a super-source-follower degenerated transconductor. Each lvt input
follower carries a fixed 62.5 uA from a pfet source, and an lvt feedback device
under the follower source absorbs the signal current, so the follower's Vgs
stays constant and the input appears across the 6 kohm res_high_po
degeneration. The feedback gate is driven from the follower drain through a
level shifter, and an lvt device 1.5 times the feedback device copies the signal
current to the cascoded output, so each follower branch carries only two thirds
of the output signal current. Small cross-coupled copies of the feedback devices
(4.2% of their width) pull each follower's current with the other side's signal.
This positive feedback cancels the residual follower source impedance, so the
degeneration sees the input within 0.5% and Gm is 1.5/R raised by the 4% that
the cross-coupled copies add.

Ports
-----

===== =====================================================
Port  Use
===== =====================================================
inp   input, 1.10 V common mode
inn   input
outp  output, sources Gm*(v(inp)-v(inn))
outn  output, sinks Gm*(v(inp)-v(inn))
vcm   output common-mode reference, gate only
ib    2.5 uA bias sourced into the cell
pd    high powers the cell down
vdd   supply
vss   ground
===== =====================================================

Results
-------

Ideal 2.5 uA bias, outputs held at vcm (1.10 V). Gm and supply current are
from the schematic (operating point and DC sweep of one cell). The excess phase
is the cell_phase bench of the gm_cell configuration on the extracted cell with
the drawn wells' junctions, positive for a lag.

=================== ======== ======== ======== ========
Figure              tt       ss_cold  ss_hot   ff_cold
=================== ======== ======== ======== ========
Gm (uS)             255      230      220      300
Excess phase 10M    +0.038   -0.160   +0.066   +0.130
Idd (uA)            329      321      331      325
vcn (V)             1.033    1.062    1.097    0.978
Copy drain cnp (V)  0.336    0.325    0.386    0.296
=================== ======== ======== ======== ========

The noise factor (input-referred density times Gm over 4kT, at 1 MHz, with a
noiseless 4 kohm load) was 20 at tt before the output copies left triode.
The filter's noise (noise bench, tt, code 12) rose from 364.3 uV to 369.4 uV
with the change. About half of the rise is the trim: a typical die now trims
to code 12, where the bench runs, while the first cut trimmed to code 13 and
gave 366.8 uV there. The rest comes with the lower cascode gate: the nfet
diode at L = 5 um and 6 um gave 367.8 uV and 367.0 uV, at the cost of the
replica's headroom described below. The feedback devices and the follower
sources each give 29% of it, the output copies 16%, the degeneration about
8%. The filter needs about 5.

In place the cell takes its bias from bias_ref, whose PTAT share of about 60%
gives 2.552, 2.089, 2.342 and 2.882 uA at tt, ss_cold, ss_hot and ff_cold
(bias_ref note). The model testbench measures the lone extracted cell at that
bias, with the wells' junctions as capacitors that follow the corner, and its
excess phase at 10 MHz is then +0.006, -0.027, +0.116 and +0.012 degree (row
cell_excess_phase_in_place, CI run), within the plan's 0.2 degree. With the
earlier share of 18%, whose 2.119 uA at ss_hot slowed the follower loop, the
same testbench gave +0.009, -0.160, +0.269 and -0.040 degree, and the cell_phase
deck with its source set to those currents and the junctions as the kit's
diodes, run by hand, gave +0.019, -0.146, +0.293 and -0.035 degree. A lead
capacitor sized for that spread would still have left about 0.22 degree at each
end, so the reference was changed instead.

Power-down with pd high draws 2.2 uA from vdd at tt, including the 2.5 uA
bias source of the testbench, so the cell itself draws under 1 uA.

Loop stability
--------------

Every loop is broken across a gate stopper inside the cell (about 360 ohm): the
follower loop between the shifter source (sp) and the feedback gate (gp), and
the common-mode loop between the CMFB amplifier (vcmfb) and the output-source
gates (cmg). The stability testbench places a voltage source across the
resistor and a current source at its gate side, and combines the two
injections. Seven common-mode loops are broken: the three cells on node 1 of
each biquad together, gm3 alone on node 2 of each biquad (biquad 2 with the
out_buffer and the ADC's 2 pF), and the replica cell in each state that the
SAR leaves it in (reset, integrate, and hold between windows, where its
outputs are off the bank and on the replica switches' hold load). Each
replica of the testbench has its own references and shares no node with the
filter, so its loop is broken in the same analysis as one of the filter's. cmfb_pm is the
worst of the seven.

======================== ======== ======== ======== ========
Loop (deg)               tt       ss_cold  ss_hot   ff_cold
======================== ======== ======== ======== ========
Biquad 1, node 1         55.2     72.3     59.9     54.6
Biquad 1, node 2 (gm3)   85.0     87.9     86.1     84.7
Biquad 2, node 1         60.2     75.1     64.1     59.6
Biquad 2, node 2 (gm3)   77.1     84.7     79.1     76.7
Replica, reset           85.6     93.7     89.7     84.2
Replica, integrate       83.5     90.5     86.9     82.4
Replica, hold            73.9     100.9    88.4     68.7
Follower                 63.4     65.5     65.7     61.4
======================== ======== ======== ======== ========

The figures come from the stability bench of the whole ``signoff run`` in CI,
on the drawn cell.

Linearity
---------

Against plain_pair at 5 MHz, 0.6 Vpp, tt, on the drawn cell (cell_vs_plain
bench of the same run): HD3 of the cell is -51.5 dBc and of the plain pair
-21.6 dBc, a gain of 29.8 dB.

Start-up
--------

Four cells in a biquad loop (4 pF and 13 pF a side, vcm from a resistive
divider) started from a 1 us supply ramp settle with node common modes of
1.134 V at tt (vcm 1.099 V) and 1.014 V at ss_cold (vcm 0.989 V).

Current budget
--------------

The branch current is the feedback device's current with no input, that is
the follower current less the positive-feedback copy. The peaks are the largest
change of that current for a differential input of 0.5 Vpp and 0.6 Vpp (DC
sweep of one cell, schematic).

======== ================ =============== =============== ============
Corner   Branch current   Peak at 0.5 Vpp Peak at 0.6 Vpp Output copy
======== ================ =============== =============== ============
tt       58.6 uA          42.8 uA         51.3 uA         85.7 uA
ss_cold  56.7 uA          38.1 uA         45.6 uA         83.2 uA
ss_hot   58.3 uA          36.5 uA         43.8 uA         86.2 uA
ff_cold  58.6 uA          50.8 uA         59.4 uA         84.5 uA
======== ================ =============== =============== ============

At ff_cold the low resistor corner raises Gm to 300 uS, and at 0.6 Vpp the
branch peak reaches the whole branch current, so the cell clips there. Every
row of the specification is taken at 0.5 Vpp, where the branch keeps 13% of
its current at ff_cold. A larger follower current would cost about 0.4 mW
over the eight filter cells, which the 5.5 mW budget does not leave.

Design failures
---------------

Follower loop ringing
  The level shifter (1.25 uA) against the feedback gates made a pole near
  16 MHz inside the follower loop, and Gm peaked to 1.5 mS near 300 MHz. The
  shifter current was raised to 5 uA and a 0.5 pF bypass capacitor was placed
  across each shifter.

Excess phase
  The follower loop left about 1 degree of lag at 10 MHz. About 70 fF across
  the degeneration gives the matching lead, within 0.25 degree at every corner.

Second stable state at start-up
  With the next cells' followers off, the follower drain rises to vdd and the
  output copies sink milliamperes, holding every node near 0.2 V. An lvt
  clamp from vdd with its gate on vcm could not lift the nodes far enough.
  The cell now senses both outputs far below vcm through the CMFB sense current
  and then turns on a pfet clamp to vdd, which is off in normal operation.

Common-mode offset
  The fixed output sources first supplied 80 uA against 74 uA of output copy
  current, so the node common mode settled 0.12 V high. The fixed part was
  cut to 22 units, and later set to 26 and then 29 units as the copy current
  changed.

Common-mode loop dead at ss_cold
  The CMFB loads were pfet diodes of L = 1 um, whose Vsg reaches 1.24 V at
  ss_cold, so the sense transistors sat in triode with 50 mV across them. The
  loop gain fell to -12 dB and the node common mode rose to 1.37 V. The loads
  and the controlled output sources were changed to L = 0.5 um, which gains
  about 0.1 V of drain headroom.

Clipping at 0.6 Vpp
  With equal output copies, each follower branch carried 74 uA against a
  75 uA signal peak, and HD3 at 5 MHz was -30 dBc. The output copies are now
  1.5 times the feedback devices with 1.5 times the degeneration, so the
  branch peak falls to 50 uA on 58 uA, and the follower current was cut to
  62.5 uA to hold the total.

Power-down leakage
  With pd high the follower drains floated up, and the level shifters drove
  about 56 uA into the grounded feedback gates. Both follower drains are now
  pulled low in power-down.

Output copies on the triode edge
  With the cascode bias diode xmb6 an lvt device of L = 3 um, vcn sat near
  0.87 V and the output copies had 0.20 V across them against a saturation
  voltage of 0.14 V. Their ratio to the feedback devices fell with signal at
  both ends of the swing, which set the cell's HD3 (-39 dBc for the output
  current of a lone cell at 1 MHz and 0.5 Vpp, tt) and the filter's (-41.5 dBc
  at ss_hot). The same edge made each cell's Gm follow its own cascode diode
  and bias current by 0.33% per mV of vcn. In the filter every cell mirrors its
  own reference current, and the follower currents of the 40 cells of the five
  samples spread by 9.6% (sigma), which moved vcn with them. Measured in place
  (cell_gm bench), the cells' Gm spread by 1.71% (sigma) against 1.11% for 24
  lone cells with an ideal bias. The filter's -3 dB frequency moves by -1.38%
  for each 1% of the damping cell of biquad 1 and by +1.36% for each 1% of its
  forward or feedback cell, so the five samples spread from -3.7% to +5.2% at
  the middle code, which the replica cell could not see. Other suspects were
  ruled out in place: the kit draws MOS, res_high_po and MIM mismatch for each
  instance, and the node capacitance moved by under 0.02%.

  xmb6 is now a regular nfet of L = 4 um, so vcn sits near 1.03 V and the
  copies keep about 0.34 V at tt, close to the feedback devices' own drain
  voltage. L = 6 um (0.44 V on the copies at tt, 0.52 V at ss_hot) was tried
  first, but it leaves the replica's nfet cascodes only about 0.1 V at the
  bottom of the ramp (0.63 V) at ss_hot. With L = 4 um the replica cell's
  output current falls by at most 0.53% at the end of its ramp. With the copies
  saturated the positive feedback over-compensated (the degeneration saw 1.4%
  more than the input), so the cross-coupled copies went from W = 1.5 um to
  0.84 um. The copy current rose to its full 1.5 ratio, so the fixed output
  sources went from 26 to 29 units to keep the common-mode loop near the middle
  of its range. Gm rose from 249.5 to 255 uS at tt, and every bank and padding
  capacitor of the filter and the replica was scaled by 1.071 to keep the trim
  codes centred.

Excess phase over temperature
  With the 0.5 pF shifter bypass, the follower loop's lag at 10 MHz was
  0.85 degree at ss_cold and 1.17 degree at ss_hot, while the lead of the
  capacitor across the degeneration follows R and C and moves the other way
  between the resistor corners. No lead capacitor held all four corners within
  0.2 degree, and the drawn cell added up to 0.3 degree of lag at ss_hot. The
  bypass was cut to 0.25 pF, which leaves the lag 0.50 to 0.82 degree over
  the corners and Gm peaking of about 15% near 80 MHz, and the lead capacitors
  were cut from 3.4 um to 2.4 um a side. The drawn cell is then within
  0.16 degree at every corner. Without any bypass the lag falls further, but
  Gm peaks by a factor of 68 near 300 MHz.

Well junctions
  Magic gives the isolated p-wells of the followers and level shifters only a
  flat area capacitance to the deep n-well (about 7 fF a side). The drawing now
  writes each well's area and perimeter, and the junctions enter the simulated
  netlists as the kit's p-well to deep n-well diode (gm_cell configuration) or
  as a capacitor (merged netlist of the filter's testbenches). The capacitor
  takes the diode's value at tt and 1.3 V reverse (26.9 fF on xp and xn,
  11.8 fF on sp and 12.8 fF on sn), scaled by the corner's junction
  capacitance parameter (sw_pw_dnw_cj, 21% up at ss and down at ff) and by the
  kit's temperature coefficients. Its reverse bias stays at the tt value. With
  them the 2.4 um lead capacitors led by 0.04 to 0.46 degree (cell_phase
  bench, -0.455 degree at ss_cold), and they were cut to 1.8 um a side, which
  gives the figures of the table above.

plain_pair
----------

The reference is a split-tail source-degenerated lvt pair with pfet drain
diodes copied to the outputs, with the same CMFB and cascodes. It draws
324 uA at tt against 319 uA for gm_cell, with Gm 250 uS and 4.8 degrees of lag
at 10 MHz from the drain diodes.

Common-mode error in the replica
  With CMFB pairs of W = 1 um, L = 2 um and 27 fixed output units the output
  common mode sat 28 to 48 mV above vcm at every corner. In the replica that
  moved the bank away from the comparator's 0.90 V threshold centre, and the
  comparator, whose threshold is exact only at equal common modes, tripped near
  0.48 V instead of 0.54 V. The pairs are now W = 4 um, L = 0.5 um and the
  fixed part is 26 units, which leaves 1 to 7 mV of error over the four corners
  at vcm = 1.10 V and 0.90 V (operating point of one cell, outputs free).
  Note that the pairs still saturate for a differential output beyond about
  0.1 V, so during the 0.54 V replica ramp the bank common mode drifts by about
  12 mV at tt and by up to 27 mV under mismatch. That drift is the main
  remaining error of the trim.

Noise attempts
--------------

The filter's noise row (200 uVrms from 100 kHz to 10 MHz) is not met by the product. Five designs were tried, each measured with ``.noise`` on one cell at tt, input-referred density at 1 MHz times Gm over 4kT. The fourth, described below, meets the row but not the trim, and the fifth, which tried to make its follower loop faster, oscillates. A compact drawing of the fourth's follower loop then met its excess phase at every corner with a constant-gm bias, but not with bias_ref's own current (Compact follower loop).

========================================================= ============ ==========================================
Design                                                    Noise factor Result
========================================================= ============ ==========================================
This cell                                                 20           368 uV from the noise bench
Resistor-degenerated sources and copies, no level shifter 7.4          output common mode 16 to 48 mV off vcm,
                                                                       excess phase up to 0.70 degree
The same with a resistive shifter and less degeneration   8.6          242 uV from the noise bench, but Gm at
                                                                       ss_hot falls to 195 uS, outside the trim
                                                                       range, and HD3 at 5 MHz has 0.9 dB margin
Degenerated feedback devices, copies and follower sources 8.72         188.3 uV from the noise bench in a filter
on one resistor unit, resistive shifter (below)                        of six cells with resistor damping, but
                                                                       the trimmed -3 dB frequency spreads over
                                                                       9.46 to 10.47 MHz between the corners
The same with a native-follower buffer in the follower    8.85         the follower loop oscillates near 244 MHz
loop instead of the shifter and lead (below)                           (one cell at tt), so no filter was run
========================================================= ============ ==========================================

The degeneration resistors, the fixed output sources and the follower source resistors then give most of what remains, so a noise factor near 5 needs more current or a lower-noise output stage than the 340 uA budget leaves room for at 1.62 V.


Degenerated cell
^^^^^^^^^^^^^^^^

The fourth design degenerates every device that carries the signal's DC. The
feedback devices, the output copies and the cross-coupled copies stand on one
res_high_po_1p41 unit (L = 17 um), two in parallel, three in parallel and twelve
in series, so the 1.5 copy ratio and the 1/24 positive feedback are unit counts.
Each follower current source has one unit from vdd and is biased by a diode on
ten units. The level shifter is a 2-to-7 divider of res_high_po_0p35 units, the
output cascode gate sits one lvt Vgs above the degeneration's centre tap, the
degeneration is six 1 kohm units of res_high_po_2p85, and the pfet cascodes are
biased by an hvt diode. Its netlist, its drawing and the filter built with it
are kept in the history of the repository (commit 4936cec).

The figures come from the schematic cell unless marked. The cell meets its own
targets except its excess phase and its Gm R_d at ss_hot:

=================================================== ======== ======== ======== ========
Figure                                              tt       ss_cold  ss_hot   ff_cold
=================================================== ======== ======== ======== ========
Noise factor at 1 MHz                               8.72     8.90     8.88     8.53
Gm R_d against its typical value (%)                0.00     -0.15    -0.78    +0.20
Branch peak at 0.61 Vpp over branch current         0.80     0.76     0.70     0.89
DC gain (dB)                                        62.1     58.5     54.1     64.2
Excess phase at 10 MHz, drawn and extracted (deg)   +0.453   -0.338   +0.057   +0.945
Same at bias_ref's own current (deg)                +0.391   -0.414   +0.318   +0.505
=================================================== ======== ======== ======== ========

Gm spreads by 0.465% (sigma) over 24 mismatch samples at tt, and the cell
draws 334.7 uA. In a filter of six such cells, with node 1 of each biquad
damped by a resistor of four degeneration units and the high-Q biquad first,
the noise bench gives 188.3 uVrms on the drawn cell, hd3 lies between -45.95
(ss_hot) and -57.4 dBc, and power is 3.89 mW.

It does not replace the product cell because of its excess phase. The
degenerated feedback devices slow the follower loop, which lags 2.87 to
3.55 degree at 10 MHz and moves mostly with temperature, while the lead that
cancels it follows the product of the poly and MIM corners (0.72 to 1.31 of
its typical value). Every lead built from cap_mim_m3_1 and res_high_po,
across the degeneration or across the source resistors in the copy ratio,
follows the same corner, so the best one leaves about +-0.72 degree. Together
with Gm R_d at ss_hot this spreads the trimmed -3 dB frequency over 9.455 MHz
(ss_cold, code 6) to 10.473 MHz (ff_cold, code 28) in the calibrate bench at
the four corners with the comparator fix, about 10%, which no padding can
centre within 9.5 to 10.5 MHz with room for quantisation and mismatch. A loop
about three times faster, or a lead that does not scale with the MIM corner,
is needed.

Limits of the follower loop
^^^^^^^^^^^^^^^^^^^^^^^^^^^

To find what a next cell must change, the lag of the degenerated cell was
taken apart on its drawn and extracted netlist (commit 4936cec). The
cell_phase bench of the gm_cell configuration ran at the four corners with
three kinds of edit to the extracted netlist: the MIM lead across the
degeneration cut to a sliver (w = 0.1 um), the extracted capacitances of the
loop nets (dp, dn, sp, sn, gp, gn) scaled, and the bias current set per corner
in proportion to absolute temperature over the degeneration resistance (1.897,
2.558 and 2.503 uA at ss_cold, ss_hot and ff_cold against 2.5 uA at tt), as a
constant-gm reference would give. An ideal capacitor across the degeneration
stands for a lead drawn in metal beside the loop wiring, whose capacitance
follows the wiring's and not the MIM corner. None of these edits is in a
netlist of the repository.

====================================================== ======== ======== ======== ========
Excess phase at 10 MHz (deg), drawn cell               tt       ss_cold  ss_hot   ff_cold
====================================================== ======== ======== ======== ========
As drawn, MIM lead                                     +0.453   -0.338   +0.057   +0.945
No lead                                                +2.970   +2.753   +3.291   +2.806
No lead, no loop-net wiring                            +0.644   +0.419   +0.631   +0.723
No lead, constant-gm bias                              +2.970   +3.300   +3.241   +2.803
No lead, no loop-net wiring, constant-gm bias          +0.644   +0.687   +0.608   +0.722
Constant-gm bias, 140 fF metal lead                    +0.048   +0.119   -0.079   +0.343
Constant-gm bias, half the loop wiring, 80 fF lead     +0.114   +0.150   +0.001   +0.335
====================================================== ======== ======== ======== ========

The loop wiring gives about three quarters of the lag (2.1 to 2.7 degree),
and the devices the rest. With the cell's bias fixed, the devices' part
alone spreads by 0.3 degree between ss_cold and ff_cold, so no lead of any
kind holds the four corners. With a constant-gm bias the devices' part holds
0.61 to 0.72 degree and the wiring's part follows the resistor corner, so a
metal lead holds three corners within 0.2 degree, but ff_cold stays about
0.3 degree behind the others (0.04 degree of that comes from its 1.98 V
supply). A cell whose loop is about three times faster than this one's is
therefore still needed, for example with a gain stage between the follower
drain and the feedback gates. Such a loop would also leave room for the
larger feedback devices and copies that the product cell's Gm matching needs.

A first try of such a stage on the same extracted netlist put an lvt pair
with 2.5 kohm loads and an 80 uA tail between the follower drains and the
shifter taps, coupled through 1 pF, with the shifter bypass removed. The lag
at 10 MHz became a lead of 0.10 to 0.69 degree over the corners, but Gm peaked
5.5 times near 460 MHz, and the coupling corner lifted Gm by 3 to 5% between
1 and 10 MHz at tt. The stage must therefore be coupled at DC and have its
output pole well above the faster loop's crossing.

Buffered follower loop
^^^^^^^^^^^^^^^^^^^^^^

A fifth design took the degenerated cell and replaced its resistive level
shifter and lead capacitors with a buffer between the follower drain and the
feedback gates, to make the follower loop faster. It is kept in
the history of the repository (commits 3b80b8c and cbe7c8b), and its branch
went back to the degenerated cell (commit a1987d2) because the follower loop
oscillates.

Each follower drain drives the gate of a native follower (nfet_03v3_nvt,
W = 8, L = 0.5), whose source sits about 0.1 V above the drain. Its gate takes
no current from the follower drain, so the feedback gates' wiring and gate
capacitance leave the loop's error path. A cross-coupled lvt sink pair (W = 48,
L = 0.5, 60 uA tail, about 0.6 kohm in each source) loads the follower sources
and raises the differential gain to 2.3 to 3.0 at 10 MHz, while the common-mode
gain stays under one. The follower source reaches the feedback gate through
seven res_high_po_1p41 units pulled down by 7.5 uA (0.22 V) and bypassed by
3 pF. The follower sources were widened to W = 56 on units of L = 10 um
(0.16 V), the cross-coupled copies moved to two res_high_po_0p35 units (about
1/42 of the feedback device), and a pfet switch opens the native followers'
drains in power-down. No lead capacitor was needed on the schematic.

The table gives the last state (commit 3b80b8c). Each row is one bench of the
gm_cell configuration on the schematic with ``--schematic`` and an ideal
2.5 uA bias, unless the row says otherwise. The degenerated cell's figures are
under Degenerated cell.

=================================================== ======== ======== ======== ======== ===================
Figure                                              tt       ss_cold  ss_hot   ff_cold  Bench
=================================================== ======== ======== ======== ======== ===================
Excess phase at 10 MHz, estimated wiring (deg)      -0.044   +0.033   -0.075   +0.127   cell_phase_wired
Same at bias_ref's current (deg)                    -0.053   +0.017   -0.046   +0.021   cell_phase_wired
Drawn cell, extracted (deg)                         +0.224   +0.257   +0.173   +0.430   cell_phase
Gm (uS)                                             253.79   227.89   217.82   299.85   cell_gm_rd
Gm R_d against its typical value (%)                0.00     -0.21    +0.09    -0.49    cell_gm_rd
Noise factor at 1 MHz                               8.85     9.03     9.02     8.66     cell_noise
Branch peak at 0.61 Vpp over branch current         0.83     0.76     0.73     0.87     cell_swing
DC gain, Gm/go (dB)                                 62.18    58.57    54.28    64.16    cell_dc
Supply current with CMFB (uA)                       406.6    408.8    403.4    409.3    cell_dc
Output common-mode error, vcm 1.10 V (mV)           -9.4     -16.3    +1.3     -20.7    cell_dc
HD3 of one cell, 5 MHz, 0.6 Vpp (dBc)               -44.74   -47.70   -47.09   -28.09   cell_vs_plain
Same, degenerated cell (dBc)                        -43.08   -48.38   -49.82   -30.51   cell_vs_plain
Largest Gm from 1 MHz to 3 GHz over Gm at 1 kHz     12.2     27.3     14.0     31.5     by hand
Same, degenerated cell                              1.31     1.53     1.43     1.18     by hand
=================================================== ======== ======== ======== ======== ===================

The extracted row is the cell_phase bench on the drawn cell (``signoff sim
signoff/gm_cell.toml cell_phase --corner CORNER``), whose layout passed the
lvs and drc checks of ``signoff run signoff/gm_cell.toml --only lvs,drc``. The
bias_ref row uses ``--at ibias=`` with the currents that bias_ref gives at each
corner (bias_ref note). The
typical Gm R_d product for this cell was 1.01260. The cell_vs_plain rows come
from the santrimfilter configuration, and both designs were run on the
schematic at each corner. The Gm peaking rows come from a copy of the
cell_phase_wired deck with an AC sweep to 3 GHz, run by hand and not kept. Gm
spreads by 0.43% (sigma, 1.09 uS) over 24 mismatch samples at tt (cell_gm_rd,
``--samples 24``), and Gm R_d by 0.67%. With pd high the cell draws 0.3 nA
beyond the bias source at tt. The cell draws 71.9 uA more than the degenerated
cell at tt, which would add about 0.78 mW to the six-cell filter by hand
calculation (not simulated).

The loop oscillates, so the small-signal rows above do not describe a working
cell. The stability bench of the santrimfilter configuration at tt on the
schematic gives a follower phase margin of 325 degree, which is the phase
wrapped past -180 degree at the crossing (about -35 degree). A transient copy
of the cell_phase_wired deck with a 20 mV input step, run by hand at tt, grows
into a 244 MHz oscillation of 0.15 Vpp on the feedback gate. The hd3 bench of
the santrimfilter configuration at ss_hot on the schematic gives -39.01 dBc,
against -48.2 dBc for the degenerated cell in the same bench. The common-mode
loops had at least 57.0 degree of margin in the same stability run.

The failures met on the way, in order:

Second stable state with an lvt buffer
  An lvt follower sits about 0.5 V below the follower drain, so the first
  buffer lifted the feedback gate with a pfet current source into the shifter.
  With the follower off, that source held the feedback gates high and the
  follower drains near 0.2 V. The native follower needs a shift down, which a
  sink pulls towards ground, so an idle follower leaves the feedback gate low.

Gain of the sink pair over the corners
  Without source resistors the sink pair's gain reached 6.7 at ss_hot. About
  0.6 kohm in each source holds it at 2.3 to 3.0.

Lead of the cross-coupled copies' chain
  The twelve wide units of the cross-coupled copies led by 0.1 to 0.2 degree
  at 10 MHz through their own capacitance, most at the high resistor corner.
  Two narrow units of about the same resistance replaced them.

Power-down current
  A native follower conducts with its gate at ground, and the cell drew 12 to
  24 uA with pd high. A pfet switch in the followers' drain line cut it to 0.3 nA.

Output common mode
  Without the shifter's current the output copies carried 5 uA more, and the
  output common mode sat 29 to 37 mV below vcm. Two more fixed output units
  cost 1.1 dB of DC gain, so the follower source bias was cut by about 8% instead.

HD3 at the signal peak
  The native follower's threshold spread moved the follower drains by 0.32 V
  between ss_cold and ff_cold. With a 0.16 V shift the input followers left
  saturation at the peak at tt and ff_cold, and HD3 of one cell at tt was
  -32.8 dBc. A 0.22 V shift, with follower sources on a 0.16 V drop and
  W = 56 to keep them saturated at ss_cold, gave -44.74 dBc and cost 0.2 of
  noise factor.

Gm R_d at ff_cold
  With the lower shift Gm R_d at ff_cold was 0.58 to 0.65% low, as the input
  followers' drain-to-source voltage there fell to about 0.3 V. The higher shift leaves
  -0.49%.

Extracted excess phase
  The drawn cell lags 0.22 to 0.30 degree more than the schematic. The
  estimated wiring puts 50 fF from each follower source to ground, while the
  drawn follower source has 40.6 fF, part of it to the follower drain and the
  input, so the drawn cell has less of that lead. With every extracted
  wiring capacitance removed the drawn cell gives +0.122 degree at tt, and the
  schematic with only the well junction +0.130 degree. Not fixed.

Oscillation of the follower loop
  The buffer leaves only the follower drain's capacitance, about 60 fF
  extracted, in the loop, so with a gain of 2.3 to 3.0 the loop crosses near
  1 GHz. The native follower's output pole, a few hundred MHz and lowered by
  the sink pair's positive feedback, lies below that crossing. Weaker sink
  pairs still peaked Gm by 1.5 to 2.3 times. With a weak pair, 150 fF on the
  follower drain in place of the estimated 50 fF removed the peaking (at most
  1.12) but left 1.95 to 2.70 degree of lag, and
  a buffer without the sink pair at 50 uA a follower peaked by 1.08 to 1.20
  with 1.23 to 1.89 degree of lag (copies of the cell_phase_wired deck, by
  hand, no lead capacitor). A stable loop three times faster needs a buffer
  pole near 2 GHz, which a native follower reaches only at about 150 uA a side,
  beyond the current budget. This is not fixed, and the cell went back to the
  degenerated cell.

Compact follower loop
^^^^^^^^^^^^^^^^^^^^^

A sixth design keeps the degenerated cell's circuit and redraws its follower
loop, so that the loop nets carry less wiring, with the MIM lead capacitors
replaced by a lead drawn in metal. Only the drawing, the lead and the shape of
the shifter bypass changed. The drawing is kept in the history of the
repository (commit edfe58d) and is not the product's.

The drawing differs from the degenerated cell's in four ways:

- Every group of a row is lifted until its channel edge meets the channel, and
  only its supply straps run back to the rail. Before, a short device stood on
  the rail and reached its track through the height of the tallest group.
- The bottom half row starts at the axis with the copy array, which now also
  holds the follower drain and gate pull-downs (xsdp, xsgp), followed by the
  follower's deep n-well and the degeneration from xrdp1 outward. The
  cross-coupled copy is the array's second unit, so dp and dn cross the axis
  by only 13 um.
- The top half row starts at the axis with the lead, followed by the follower
  source (xipp), the gate stopper and the level shifter standing side by side
  (21 um wide in place of the 65 um stack) and the shifter bypass, drawn 8 by
  32 um in place of 16 by 16 um (the same 0.5 pF).
- The tracks of gp/gn, xp, xn, dp and dn lie at the bottom of the channel with
  a free track on each side and no shields, and sp/sn lie at its top, where all
  their stubs arrive. Short nets whose spans do not overlap share a track, so
  the channel has 35 tracks in place of 37.

Each side's lead is 13 interleaved fingers on metal2 and metal3, 25 um long at
a pitch of 0.64 um. The other side's net enters from the channel side and the
own net from the far side, so that each side's own net stays at the axis.
Magic extracts 115.9 fF between xp and xn for both sides together. The lead is
wiring, so it does not follow the MIM corner, and xclp and xcln are gone from
the schematic.

The loop-net capacitances below are the sums of the extracted capacitors of
each p-side net (``make layout``, Magic, capacitance only). The n side is the
same within 1 fF. The dp-to-sp coupling lies across the shifter bypass and
the xp-to-xn coupling is the lead, so both are also listed apart.

============================================= =============== ==============
Extracted net capacitance (fF)                Degenerated     Compact loop
                                              cell
============================================= =============== ==============
xp                                            61.3            166.1
of which to xn                                11.8            115.9
dp                                            89.8            64.6
of which to sp                                27.8            25.3
sp                                            56.1            44.4
gp                                            42.4            27.4
Shifter's inner nets (lsp, lkp1 to lkp6)      7.1             7.6
dp, sp and gp less dp to sp                   132.7           85.8
============================================= =============== ==============

The loop nets' load thus fell to 65%, not to a quarter. Most of what is left
lies in the devices and the bypass. The bypass's bottom plate gives sp 15.5 fF
to vss, the follower's and the follower source's drain bars couple dp to xp
(7.7 fF) and sip (5.7 fF), and the copy array's gate bars, poly and stubs give
gp 14.5 fF. About 0.02 degree of lag at tt comes from each femtofarad to vss
on dp, sp or gp (from single capacitors removed from the extracted netlist).

Each excess-phase figure below is the cell_phase bench of the gm_cell
configuration on the extracted cell with the well junctions, run as ``signoff
sim signoff/gm_cell.toml cell_phase --corner CORNER --at ibias=CURRENT``. On
that branch the bench takes its bias as the parameter ibias (2.5 uA unless
set). The
constant-gm currents are 2.5, 1.897, 2.558 and 2.503 uA at tt, ss_cold, ss_hot
and ff_cold, and bias_ref's own are 2.545, 2.439, 2.119 and 3.086 uA. The
2.5 uA row is from ``signoff run signoff/gm_cell.toml``.

=========================================== ======== ======== ======== ========
Excess phase at 10 MHz (deg), extracted     tt       ss_cold  ss_hot   ff_cold
=========================================== ======== ======== ======== ========
Constant-gm bias                            -0.035   +0.084   -0.078   +0.167
bias_ref's own current                      -0.062   -0.321   +0.293   -0.098
2.5 uA at every corner                      -0.035   -0.350   -0.040   +0.169
=========================================== ======== ======== ======== ========

With the constant-gm bias the cell meets 0.2 degree at all four corners. With
bias_ref's own current it misses at ss_cold and ss_hot, and with a fixed
2.5 uA at ss_cold, so cell_excess_phase still fails in the sign-off run. The
finger length is the best compromise. At 25.5 um the constant-gm row spans
-0.134 to +0.125 degree, but bias_ref's row worsens to -0.375 and +0.236, and
24.5 um would take ff_cold over 0.2 degree with the constant-gm bias.

The split of the lag below comes from edits by hand to the netlists of the
runs above, run in ngspice with the bench's own deck (no lead means every
xp-to-xn capacitor removed, no loop wiring means every extracted capacitor of
dp, dn, sp, sn, gp and gn removed). None of these edits is in a netlist of the
repository.

=============================================== ======== ======== ======== ========
Excess phase at 10 MHz (deg)                    tt       ss_cold  ss_hot   ff_cold
=============================================== ======== ======== ======== ========
Degenerated cell, no lead, constant-gm bias     +3.359   +3.810   +3.777   +3.075
Same, no loop wiring                            +1.034   +1.199   +1.144   +0.993
No lead, constant-gm bias                       +2.388   +2.723   +2.679   +2.206
No lead, bias_ref's current                     +2.360   +2.313   +3.053   +1.939
No lead, no loop wiring, constant-gm bias       +1.001   +1.164   +1.107   +0.964
Loop wiring a quarter, 66 fF lead, constant-gm  -0.038   +0.044   -0.076   +0.109
Same, bias_ref's current                        -0.057   -0.244   +0.187   -0.078
No loop wiring, 50 fF lead, constant-gm         -0.045   +0.024   -0.083   +0.084
Same, bias_ref's current                        -0.061   -0.225   +0.146   -0.076
=============================================== ======== ======== ======== ========

The loop wiring now gives 1.39 degree of lag at tt with the constant-gm bias,
against 2.33 degree on the degenerated cell's drawing. Its rows come from the same edits to the netlists of the same bench on that drawing
(commit cff4bd9), with the bias source's value edited in the deck.

bias_ref's current moves the lag by -0.41 degree at ss_cold and +0.37 degree
at ss_hot against the constant-gm bias, and by -0.25 and +0.23 degree even
with no loop wiring, because the devices' own part follows the bias too. With
no loop wiring and a 50 fF lead the bias_ref row still spans -0.225 to +0.146
degree, so it needs a bias that keeps gm constant, or devices whose lag
follows the bias less.

The other rows of the cell, on the extracted cell of this drawing:

=============================================== ======== ======== ======== ======== ===================
Figure                                          tt       ss_cold  ss_hot   ff_cold  Bench
=============================================== ======== ======== ======== ======== ===================
Noise factor at 1 MHz                           8.72                                cell_noise
Branch peak at 0.61 Vpp over branch current     0.800    0.760    0.705    0.885    cell_swing
Gm R_d against its typical value (%)            -0.004   -0.174   -0.792   +0.176   cell_gm_rd
=============================================== ======== ======== ======== ======== ===================

``signoff run signoff/gm_cell.toml`` on this drawing passes pex, lvs (match)
and drc (zero errors in KLayout and Magic), and fails on its spec rows. Two
rows are missed: cell_excess_phase at ss_cold (0.350 degree, above) and
cell_gm_rd at ss_hot (-0.792%), which the degenerated cell's drawing gives
exactly too (the same bench run there). The cell's Gm spreads by 0.381%
(sigma over 24 samples at tt), against 0.465% before, but the draws are not
the same dies, since the extracted netlist lists its devices in another
order. The cell is 49030 um2. The source-via fault is caught by LVS. On that branch the lead
fault enters the metal lead with 31 fingers in place of 13 (a digit swap
in ``layout/gm_cell.tcl``). It still applies, but it stays open, since
cell_excess_phase fails without it.

The failures met on the way, in order:

Long stubs in a tall top row
  The level shifter's units first stood across the top row beside the other
  devices, which made the row 57 um high. Every other device of the row then
  reached the channel through up to 55 um of stub, and xp and dp rose to 68
  and 93 fF. The groups are now lifted to the channel edge (above), which took
  dp to 79 fF and the excess phase at tt from +0.430 to +0.065 degree with the
  old MIM lead.

Supply join with one track
  Without the shields vdd kept a single track, and the metal4 join of its
  tracks at the channel's end shrank to one via pad, which Magic's DRC,
  run by hand on the GDS, found under met4.4a. The join is now drawn only for
  a supply with two or more tracks.

dp and dn side by side
  With the copy array 41 um from the axis, the dp and dn tracks ran side by
  side over 100 um and coupled by 5.5 fF, which alone gave 0.22 degree of lag
  at tt. The copy array now starts at the axis, and dp and dn overlap only
  within 13 um of it, at 1.5 fF.

First metal lead
  Fingers of 40 um gave 186 fF and a lead of 1.2 degree at tt. The length was
  scaled down by the lead's share of the excess phase, to 29 um and then 25 um.

Lead for bias_ref's current (not fixed)
  No lead holds both biases, because the devices' part of the lag follows the
  bias current (above). The finger length meets the constant-gm bias with the
  smallest miss under bias_ref's current.

With a larger PTAT share in bias_ref
""""""""""""""""""""""""""""""""""""

The bias_ref note records a PTAT share of about 70% (xnp W = 24 um, xnq
W = 1.5 um), which gave 2.544, 2.012, 2.356 and 2.871 uA at tt, ss_cold,
ss_hot and ff_cold. Those currents sit close to the constant-gm ones except at
ff_cold, so the compact drawing (commit edfe58d) was run with them as its bias.
The excess phase comes from ``signoff sim signoff/gm_cell.toml cell_phase
--corner CORNER --at ibias=CURRENT`` and the branch peak from the cell_swing
bench with its bias made a parameter (commit 6b4946d), both on the extracted
cell with the well junctions.

=============================================== ======== ======== ======== ========
Figure, bias of the 70% PTAT share              tt       ss_cold  ss_hot   ff_cold
=============================================== ======== ======== ======== ========
Bias current (uA)                               2.544    2.012    2.356    2.871
Excess phase at 10 MHz (deg)                    -0.062   -0.027   +0.069   -0.014
Branch peak at 0.61 Vpp over branch current     0.793    0.920    0.735    0.833
=============================================== ======== ======== ======== ========

The excess phase then holds within 0.07 degree at every corner, with room
against the 0.2 degree target. The branch peak at ss_cold reaches 0.920
against the 0.9 that the plan allows, because the lower bias there cuts the
branch current while the peak follows Gm. A share between 18% and 70%, or a
few percent more branch current, is the next step to try there. bias_ref was
not rebuilt with that share for these runs, and no filter testbench was run
with this cell, so this is a result for the cell alone.
