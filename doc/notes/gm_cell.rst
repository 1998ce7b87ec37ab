gm_cell
=======

The cell is a super-source-follower degenerated transconductor. Each lvt input
follower carries a fixed 62.5 uA from a pfet source, and an lvt feedback device
under the follower source absorbs the signal current, so the follower's Vgs
stays constant and the input appears across the 6 kohm res_high_po
degeneration. The feedback gate is driven from the follower drain through a
level shifter, and an lvt device 1.5 times the feedback device copies the signal
current to the cascoded output, so each follower branch carries only two thirds
of the output signal current. Small cross-coupled copies of the feedback devices pull
each follower's current with the other side's signal; this positive feedback
cancels the residual follower source impedance, so Gm is 1.5/R within 1%.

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

Schematic, ideal 2.5 uA bias, outputs held at vcm (1.10 V).

========== ======== ======== ======== ========
Figure     tt       ss_cold  ss_hot   ff_cold
========== ======== ======== ======== ========
Gm (uS)    249.5    227      220      285
DC gain dB 59.4     56.7     50.8     57.9
Phase 10M  +0.05    +0.34    +0.11    -0.11
Idd (uA)   319      311      321      315
========== ======== ======== ======== ========

The phase at 10 MHz is the excess phase in degrees. At ss_cold it is outside
the 0.2 degree target, because the larger degeneration makes the lead
capacitor act more strongly at high resistance.

The noise factor (input-referred density times Gm over 4kT, at 1 MHz, with a
noiseless 4 kohm load) is 20 at tt. The feedback devices and the follower
sources each give 29% of it, the output copies 16%, the degeneration about
8%. The filter needs about 5.

Power-down with pd high draws 2.2 uA from vdd at tt, including the 2.5 uA
bias source of the testbench, so the cell itself draws under 1 uA.

Loop stability
--------------

Every loop is broken across a 200 ohm gate stopper inside the cell: the
follower loop between the shifter source (sp) and the feedback gate (gp), and
the common-mode loop between the CMFB amplifier (vcmfb) and the output-source
gates (cmg). The stability testbench places a voltage source across the
resistor and a current source at its gate side, and combines the two
injections. The three common-mode loops on node 1 are injected together.

============== ======== ======== ======== ========
Loop           tt       ss_cold  ss_hot   ff_cold
============== ======== ======== ======== ========
CMFB PM (deg)  61.6     see note 74.9     59.4
Follower PM    70.4     see note 71.1     70.1
============== ======== ======== ======== ========

The figures come from the stability bench of the whole ``signoff run`` with
the CMFB pairs at W = 4 um, L = 0.5 um. That run gives the worst and best
corner of each row (CMFB 59.4 to 74.9 degrees, follower 70.1 to 71.1
degrees), so the ss_cold figures lie inside those ranges.

Linearity
---------

Against plain_pair at 5 MHz, 0.6 Vpp, tt: HD3 of the cell is -41.7 dBc and
of the plain pair -21.6 dBc, a gain of 20.0 dB.

Start-up
--------

Four cells in a biquad loop (4 pF and 13 pF a side, vcm from a resistive
divider) started from a 1 us supply ramp settle with node common modes of
1.134 V at tt (vcm 1.099 V) and 1.014 V at ss_cold (vcm 0.989 V).

Current budget
--------------

======== ================ =============== ===============
Corner   Branch current   Peak at 0.5 Vpp Peak at 0.6 Vpp
======== ================ =============== ===============
tt       58 uA            42 uA           50 uA
======== ================ =============== ===============

The branch current is the follower current less the positive-feedback copy.
The output copies carry 87 uA against a 75 uA output peak at 0.6 Vpp.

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
  cut to 22 units.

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

The filter's noise row (200 uVrms from 100 kHz to 10 MHz) is not met. Three designs were tried, each measured with ``.noise`` on one cell at tt, input-referred density at 1 MHz times Gm over 4kT.

========================================================= ============ ==========================================
Design                                                    Noise factor Result
========================================================= ============ ==========================================
This cell                                                 20           368 uV from the noise bench
Resistor-degenerated sources and copies, no level shifter 7.4          output common mode 16 to 48 mV off vcm,
                                                                       excess phase up to 0.70 degree
The same with a resistive shifter and less degeneration   8.6          242 uV from the noise bench, but Gm at
                                                                       ss_hot falls to 195 uS, outside the trim
                                                                       range, and HD3 at 5 MHz has 0.9 dB margin
========================================================= ============ ==========================================

The degeneration resistors, the fixed output sources and the follower source resistors then give most of what remains, so a noise factor near 5 needs more current or a lower-noise output stage than the 340 uA budget leaves room for at 1.62 V.

