Filter model
============

The model is a Python package (``model/``, numpy and scipy) that rebuilds the
filter from its blocks. The ``model`` testbench measures each block at a corner
on transistors, writes the figures to a parameter file, and the package then
solves the filter's node equations at any code, runs the replica and the SAR
search, and gives the trimmed -3 dB frequency, the group delay, HD3, IM3 and
the input noise. It is fast enough to trim thousands of mismatched dies, which
the transistor circuit cannot do in CI.

Every admittance in the model is differential, (i_p - i_n)/2 for one volt of
v_p - v_n. A capacitor of C from each side to ground therefore counts as C/2,
and the node values below are half the per-side values of the filter note.

Equations
---------

Each gm_cell is a transconductor with its input and output admittances::

    Y21(s) = Gm (1 - s tau) / (1 + s/(Q_f w_f) + s^2/w_f^2)
    Y22(s) = go + s Cout
    Y11(s) = gin + s Cin
    i_out  = Y21 v_in + g3 v_in^3 + g5 v_in^5      (for distortion)

The pole pair is the follower loop, which lifts the cell's Gm by 1.2% at
10 MHz and by 3% at 16 MHz at tt. ``tau`` is the parasitic zero. It is set so
that the phase of Y21 at 10 MHz equals the cell's measured excess phase, and
it comes out as a lead (tau < 0, the phase-lead capacitor) at every corner.
With Gm at 100 kHz and the zero alone, the model put code 0 3.2% low at tt
and 3.6% low at ff_cold, where the filter sits near 14 and 19 MHz. The finite
DC gain is Gm/go.

Each node holds its bank at the code, a fixed extra part (padding MIM, wire
loads and, on the last node, the buffer's input) and the cells that touch it::

    Y_node(s, code) = s (C_bank(code) + C_extra) + (G_bank(code) + G_extra) (f / 10 MHz)^2

The conductance is the switch loss at 10 MHz, scaled as a series RC. A
fractional code interpolates the bank between its two neighbours.

The filter is the nodal matrix of the five nodes (the input and the four
integrating nodes) with every cell stamped between its input and output node.
The source is 200 ohm a side, and the output buffer is a gain with one pole::

    H(s) = v_c2b(s) / v_source(s) * a_b / (1 + s / w_b)

======== ========== =========== ============================
Cell     Input node Output node Connection
======== ========== =========== ============================
gm1      input      node 1      straight
gm2      node 1     node 1      outputs crossed (damping)
gm3      node 1     node 2      straight
gm4      node 2     node 1      outputs crossed (feedback)
======== ========== =========== ============================

Node 2 of biquad 1 is the input of biquad 2. The -3 dB frequency is found by a
root search on ``|H|``, and the group delay from the phase of H about each
frequency. With ideal cells at the prototype's node values the model gives
10.00 MHz and 36.0 ns, as the tests check.

The replica integrates vin = vinp - vinn into two C1a banks for one window
T = 50 ns::

    swing(code) = Gm (T - t_loss) vin / C_rep(code) * (1 - exp(-x)) / x,   x = go T / C_rep
    C_rep(code) = 2 C1a_bank(code) + C_x

``t_loss`` (the switches' share of the window, with the tap dips and the
charge at the swap) and ``C_x`` (wires, switch junctions, the comparator's
input) are fitted to the replica's simulated swings. Only swings within 1.5
times the threshold are fitted, because the cell compresses beyond its linear
range (by 3% at code 0 at ff_cold). The SAR tries each bit from the MSB and
keeps it while swing(trial) > vthp - vthn + offset, so the bit steps stop on
the last code whose swing still exceeds the threshold. It then rounds, as the
circuit does. The swing is taken once more at the code found with the half
unit added::

    C_rep(code, half) = 2 C1a_bank(code) + C_x + C_half,   C_half = (C1a_bank(31) - C1a_bank(0)) / 31

and the code is raised by one, up to 31, if that swing still exceeds the
threshold. C_half is one mean C1a unit, half a mean step of the two banks, and
it scales with the replica bank's mismatch. The model bench prints
``model_trim_code``, the code of this search at the corner, and
``model_crossing_code``, the fractional code where the swing meets the
threshold, to be set beside the calibrate bench's code.

For distortion, each cell's input phasor V, and for two tones V1 and V2, give
the currents::

    i(3w)       = g3 V^3 / 4 + (5/16) g5 |V|^2 V^3
    i(2w1 - w2) = (3/4) g3 V1^2 conj(V2) + g5 (5/4 |V1|^2 + 15/8 |V2|^2) V1^2 conj(V2)

These currents are injected at the cells' outputs and carried through the
linear network at the product's frequency. The fifth-order term is there
because at the 0.25 V peak of the hd3 testbench it adds 4.5 dB to a cell's
HD3 (-63.4 dBc from the whole DC curve, -67.9 dBc from g3 alone).

Common-mode path
^^^^^^^^^^^^^^^^

The odd terms alone leave HD3 7.5 dB and IM3 4.0 dB below the transistor
testbenches, because the CMFB of each cell turns the differential swing on its
output node into common mode at 2f and DC, and the cells that read the node
convert that common mode back into differential current. Each node therefore
has a common-mode half-circuit, per side, beside its differential one::

    Y_cm,node(s) = 2 (Y_node(s, code) - G_damping) + sum of the cells' Ycm_out, Ycm_in, Ycm_21
    i_push(t)    = G(vo(t)) * L(vi(t), vo(t))                 (each cell into its output node)
    i_cm(t)      = i_push(t) - G(vo(t)) v_cm(t) - (Ycm_out(s) - G(0)) v_cm

L(vi, vo) is the common mode of a lone cell's free outputs, less its value at
rest, at a differential input vi and output vo. It is 15.5 mV at vo = 0.25 V
at tt and rises much faster than vo^2, because the CMFB's sense pairs steer
beyond about 0.15 V. G(vo) is the CMFB loop's conductance at the outputs,
186.5 uS at rest and 45 uS at vo = 0.25 V at tt, so the loop is weaker over
most of each period than at rest. A node's passives count twice their
differential value, because every bank unit, padding MIM and wire sits from
each side to ground. The input's common mode is held by the source resistance.

The node common modes are found over one common period of the tones. L and G
are taken at every sample, and the node equations are solved for all harmonics
at once, since G varies over the period. Each cell then adds::

    i_mix(t) = (g1' vi + g3' vi^3 + g5' vi^5) v_cm,in(t) + g1,out' vi v_cm,out(t)

to its differential current, where g1' is dGm/dVcm of the inputs and g3', g5'
the same slopes of its odd terms. The product's harmonic of i_mix joins the odd
terms' current at the cell's output. At the hd3 testbench's 0.5 Vpp and 1 MHz,
the model puts 1.26, 3.21, 1.05 and 5.91 mV of common mode at 2 MHz on nodes
c1a, c2a, c1b and c2b. A copy of the hd3 deck at tt that saved the four nodes
(run once by hand, outside every target) gave 1.25, 3.43, 1.03 and 6.18 mV, and
the phases relative to the square of each node's swing agree within 10
degrees. With G held at its rest value the model put 5.7 mV on c2a.

For noise, each cell's input density e_n(f) gives a current Y21 e_n at its
output, and the source resistance adds 4kT 400 ohm. The output noise is
referred to the input by ``|H|^2`` and integrated from 100 kHz to 10 MHz, as
``.noise`` does.

Parameters
----------

The testbench writes ``params.json`` into its run folder. The model reads it
through ``model.load``, which fails on a missing file, bad JSON, a missing key,
a value that is not a number, and a value that is not physical (a negative Gm
or capacitance, a bank that does not rise with the code, inverted divider taps).

============================ ===================================================== ===============
Key                          Meaning                                               Deck
============================ ===================================================== ===============
``cell.gm_s``                Gm at 100 kHz                                         cell
``cell.go_s``                output conductance at 100 kHz                         cell
``cell.excess_phase_deg``    phase lag of Gm at 10 MHz, positive for a lag         cell
``cell.follower_hz``, ``_q`` follower loop pole pair, fitted to Gm up to 30 MHz    cell
``cell.cin_f``, ``gin_s``    input capacitance and conductance at 10 MHz           cell
``cell.cout_f``              output capacitance at 10 MHz                          cell
``cell.g3_a_per_v3``         cubic term of a fifth-order fit within +-0.3 V        cell (DC sweep)
``cell.g5_a_per_v5``         fifth-order term of the same fit                      cell (DC sweep)
``cell.noise``               input-referred density, 10 kHz to 100 MHz             cell_noise
``cell.common_mode.*``       Ycm_out, Ycm_in and Ycm_21 from 100 kHz to 100 MHz    cell_common_mode
                             (real and imaginary lists)
``..gm_slope_input_s_per_v`` dGm/dVcm of the inputs, Gm at 100 kHz at five common   cell_common_mode
                             modes within +-40 mV, and ``gm_slope_output``
                             likewise
``..g3_slope_input_*``       slopes of g3 and of g5 (``g5_slope_input_*``)         cell_common_mode
                             against the input common mode, from fifth-order fits  (DC sweeps)
                             within +-0.3 V at each common mode
``..loop_conductance_s``     G(vo) at 100 kHz at each differential output          cell_common_mode
``..free_level_v``           L(vi, vo) on a 0.05 V grid within +-0.45 V            free_outputs
``nodes.*.bank_f``           bank alone at each of the 32 codes, 10 MHz            passive
``nodes.*.bank_loss_s``      bank conductance at each code, 10 MHz                 passive
``nodes.*.extra_f``, ``_s``  node in place less its bank alone                     passive
``buffer.gain``, ``pole_hz`` out_buffer into 2 pF a side                           buffer
``replica.swing_v``          replica swing 5 ns after each window closes           replica
``replica.offset_swing_v``   swing of a second replica with both inputs on vcm     replica
``divider.*``                the six taps of ref_divider                           divider
``source_ohm``               mixer's source resistance a side                      (fixture)
============================ ===================================================== ===============

The testbench
-------------

``benches/model.py`` is the command testbench ``model``. It builds every deck
from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the gm_cell is the drawn
cell, extracted, and the corner and mismatch are signoff's. Each cell and the
buffer take their 2.5 uA bias from bias_ref, as in the filter. With an ideal
2.5 uA source instead, the cell at ss_hot ran at 2.5 uA against the 2.12 uA of
bias_ref, its Cout rose from 64 to 74 fF, and the model missed code 0 there by
1.25%.

================ ==========================================================================
Deck             What it runs
================ ==========================================================================
divider          ref_divider from 1.20 V through 100 ohm, operating point
cell             lone gm_cell with inputs and outputs at vcm, AC sweeps of Y21, Y11, Y22
                 and Y12 from 100 kHz to 100 MHz, DC sweep of the input to +-0.4 V
cell_noise       the same cell into a noiseless 4 kohm load, ``.noise`` referred to the input
cell_common_mode the same cell with outputs held: AC sweeps of the outputs' and the inputs'
                 common mode, Gm at input and output common-mode offsets, the loop
                 conductance at each held output difference, DC sweeps of the input at
                 each input common mode
free_outputs     the same cell with a floating source across its outputs, so the CMFB alone
                 sets their common mode, swept over input and output difference
buffer           out_buffer into 2 pF a side, AC sweep
passive          the whole core with the cells taken out of both biquads and a probe on each
                 node, beside one bank of each node alone, at all 32 codes
replica          bias_ref, ref_divider, the replica with its comparator, and a second replica
                 with both inputs on vcm, through five SAR steps at codes 0, 8, 16, 24 and 31
filter           the whole filter on transistors, AC sweeps at codes 0, 12 and 31 from the
                 calibrate testbench's fixture
================ ==========================================================================

The replica steps are the SAR's (one period of reset with the trial code set,
one period of window with the chop at its middle), but the hold after each
strobe is cut to half a period. The swing is read 5 ns after the window
closes, when the bank holds. Read at the strobe's edge instead, it moved by
0.5% with the time step, and it lies about 1% below the held value.

You run it at one corner with::

    signoff sim signoff/santrimfilter.toml model --corner tt --out build/model-tt

It prints the block figures, the model's trim at that corner, for each code
the model's and the transistors' -3 dB frequency and DC group delay, and the
design figures below. The row ``model_f3db`` holds ``f3db_err_pct``, the
largest error of the model in percent of the transistor figure, to 3% at every
corner.

Model against transistors
-------------------------

The figures below come from
``signoff sim signoff/santrimfilter.toml model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2``,
the first step of ``make yield``, on the drawn gm_cell, with the rounding
search and the replica's half unit in place. Each corner used between 71 and
88 s of ngspice CPU time (94 to 167 s in earlier runs while the machine was
busier), about 2 minutes of wall time.

================================ ======== ======== ======== ========
Figure                           tt       ss_cold  ss_hot   ff_cold
================================ ======== ======== ======== ========
Code 0, model (MHz)              14.077   11.100   10.895   18.675
Code 0, transistors (MHz)        14.086   11.082   10.872   18.704
Code 12, model (MHz)             10.034   7.949    7.696    13.396
Code 12, transistors (MHz)       10.031   7.932    7.674    13.405
Code 31, model (MHz)             6.938    5.501    5.290    9.303
Code 31, transistors (MHz)       6.933    5.487    5.272    9.305
``f3db_err_pct``                 0.078    0.247    0.348    0.152
DC delay at code 12, model (ns)  38.68    47.63    50.89    28.98
DC delay, transistors (ns)       38.71    47.75    51.08    28.98
ngspice CPU time (s)             75       85       71       88
================================ ======== ======== ======== ========

The row is met at every corner, with at most 0.35% of its 3% used. The
block figures of the same runs:

================================ ======== ======== ======== ========
Figure                           tt       ss_cold  ss_hot   ff_cold
================================ ======== ======== ======== ========
Bias from bias_ref (uA)          2.545    2.439    2.119    3.086
Gm at 100 kHz (uS)               255.5    229.6    218.8    302.7
Excess phase at 10 MHz (deg)     0.054    -0.111   0.362    -0.031
Follower loop (MHz)              90       96       68       120
Follower loop Q                  0.59     0.54     0.55     0.65
DC gain Gm/go (dB)               64.0     59.1     56.2     64.2
Cin (fF)                         7.3      7.0      7.4      7.2
Cout (fF)                        46.6     52.1     64.1     44.1
g3 (uA/V^3)                      -6.6     -4.9     -5.9     -8.0
g5 (uA/V^5)                      -58      -18      -84      -52
Noise density at 1 MHz (nV/rtHz) 36.5     36.2     42.2     31.5
Buffer gain                      0.876    0.868    0.869    0.883
Buffer pole (MHz)                93       109      72       117
Node C1a at code 12 (pF)         2.293    2.579    2.617    2.031
Threshold ratio                  3.000    3.000    3.000    3.000
Replica t_loss (ns)              0.34     1.14     0.69     0.25
Replica C_x (fF)                 275      217      253      288
Replica fit error (%)            0.17     0.05     0.11     0.04
Crossing code, model             12.028   3.661    1.988    26.946
Trimmed code, model              12       4        2        27
Trimmed -3 dB, model (MHz)       10.035   9.799    10.180   9.941
Trimmed code, calibrate          12       5        2        27
Trimmed -3 dB, calibrate (MHz)   10.032   9.503    10.157   9.943
================================ ======== ======== ======== ========

Every figure but the replica's matches the run on the five-step search to
the last digit shown. The half unit hangs on the bank through its open switch
while it is not used, which adds about 2 fF to C_x, and the crossings moved by
up to 0.03 of a code (26.97 to 26.95 at ff_cold, 3.68 to 3.66 at ss_cold). The
calibrate figures come from ``signoff sim`` of the calibrate bench alone with
the rounding search (sar_cal note). With the five-step search the model
trimmed to codes 12, 3, 2 and 26 and the calibrate bench to 12, 4, 2 and 27.
Both now round, and they agree at tt, ss_hot and ff_cold. At ss_cold the
transistor circuit ends on code 5, so its crossing lies above 4.5, about one
code above the model's 3.66, and that difference is not explained by the
model. Note that the model's trim is no row. The row compares the filter at
fixed codes.

Design figures
--------------

The model testbench also prints design figures of the filter at the model's
trimmed code (``model/design_figures.py``). They are no rows.

============================  ===============================================================
Figure                        Meaning
============================  ===============================================================
``bq1_w0_mhz``, ``bq2_...``   w0/2pi of each biquad's pole pair
``bq1_w0_norm``, ``bq2_...``  w0 over the model's -3 dB frequency (prototype 1.0752, 1.5865)
``bq1_q``, ``bq2_q``          Q of each pole pair (prototype 0.5573, 1.0652)
``f3db_sens_NAME``            change of the -3 dB frequency in percent for 1% more of one
                              element: a cell's Gm (``bq1_1`` to ``bq2_4``), a node's
                              capacitance (``c1a`` to ``c2b``), a damping resistor
                              (``rd_c1a``, ``rd_c1b``, where a biquad has one) or the
                              source resistor (``source``)
``cell_noise_factor``         e_n^2 Gm / 4kT of the lone cell at 1 MHz (cell_noise deck),
                              at the corner's temperature
``ktc_output_uv``             output noise from 1 kHz to 1 GHz of this filter with every
                              cell at noise factor 1, the source left out
``ktc_input_uv``              the same filter's input-referred noise from 100 kHz to 10 MHz,
                              source included, as the noise row takes it
``ktc_fixed_uv``              the part of ``ktc_input_uv`` that no cell makes (the source
                              and any damping resistor)
``noise_factor_allowed``      the cells' noise factor at which the input-referred noise
                              reaches the noise row's 200 uVrms
============================  ===============================================================

The poles of a biquad are the roots of the determinant of its two nodes'
admittance matrix, with everything that sits on those nodes. No cell feeds
biquad 2 back into biquad 1, so the whole filter's determinant is the product
of the two. The switch losses, which rise as the square of frequency on the
axis, are continued off it as -(s/w_ref)^2, as for a series RC, so the
determinant is analytic. The root search starts from a quadratic in s matched
to the determinant on the axis at w0, which is already the root for ideal cells
and for cells with the zero alone. The sensitivities come from the derivatives
of the nodal equations. Only the slope of the response in frequency is taken by
a difference, and the -3 dB frequency is referred to the gain at 10 kHz, as in
the model's own search.

The figures below come from
``signoff sim signoff/santrimfilter.toml model --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2``
on the committed circuit with the drawn gm_cell (model, 2.7 minutes of wall
time). Every other figure of that run equals the yield run's first step.

==================================  ========  ========  ========  ========
Figure                              tt        ss_cold   ss_hot    ff_cold
==================================  ========  ========  ========  ========
Trimmed code, model                 12        4         2         27
Trimmed -3 dB, model (MHz)          10.062    9.825     10.209    9.967
Biquad 1 w0 (MHz)                   10.149    9.879     9.840     10.298
Biquad 1 w0 over the -3 dB          1.009     1.006     0.964     1.033
Biquad 1 Q                          0.570     0.574     0.575     0.567
Biquad 2 w0 (MHz)                   15.415    14.928    15.332    15.455
Biquad 2 w0 over the -3 dB          1.532     1.519     1.502     1.551
Biquad 2 Q                          1.029     1.029     1.018     1.043
Sensitivity to gm1 of each biquad   0.000     0.000     0.000     0.000
Sensitivity to bq1 gm2              -1.292    -1.254    -1.272    -1.307
Sensitivity to bq1 gm3 and gm4      +1.269    +1.239    +1.278    +1.273
Sensitivity to bq2 gm2              -0.699    -0.687    -0.741    -0.680
Sensitivity to bq2 gm3 and gm4      +0.241    +0.244    +0.270    +0.226
Sensitivity to C1a                  +0.023    +0.018    -0.001    +0.035
Sensitivity to C2a                  -1.258    -1.226    -1.262    -1.264
Sensitivity to C1b                  +0.436    +0.418    +0.437    +0.436
Sensitivity to C2b                  -0.235    -0.237    -0.261    -0.221
Sensitivity to the source resistor  0.000     0.000     0.000     0.000
Cell noise factor at 1 MHz          20.58     21.54     19.72     21.44
Output noise at factor 1 (uV)       94.64     89.43     111.46    80.09
Input noise at factor 1 (uV)        82.39     80.42     97.33     69.66
of which source (uV)                8.10      7.44      8.85      7.44
Noise factor the row allows         5.94      6.23      4.25      8.33
Input noise of the cell (uV)        365.27    399.07    479.55    292.93
==================================  ========  ========  ========  ========

The sensitivities are percent per percent. The input cells set only the gain,
and the cells' Gm add up to +1 and the nodes to -1, as they must. The
sensitivity of the product filter is highest to gm2 of biquad 1 and to gm3 and
gm4 of biquad 1 (1.24 to 1.31), so the root sum square over the eight cells is
2.34 at tt (2.29 to 2.36 over the corners). No biquad of the product is damped
by a resistor, so no ``rd_`` figure is printed. Where one is, its sensitivity is
that of the damping cell with the sign turned (-1.36 for biquad 1 of the
prototype).

The poles sit lower than the prototype's relative to the -3 dB frequency, at tt
by 6.2% in biquad 1 and 3.4% in biquad 2. The follower loop lifts every cell's
Gm near the band edge (1.2% at 10 MHz, 3% at 16 MHz), and gm1 and gm3 of both
biquads carry that lift into the numerator of the response. At 10 MHz the gain
lies 5.7% above that of the poles and the buffer alone, and 0.7% above it once
the four cells' lift is divided out. Q stays within 4.4% of the prototype's.

With cells of noise factor 1 the filter's capacitors give 82.4 uVrms at the
input at tt, 8.1 uVrms of it from the source, so the noise row allows a cell
noise factor of 5.9. The cell has 20.6, which gives the model's 365 uVrms
(pending noise). At ss_hot the capacitors allow 4.3, because Gm is lower and
the die hotter.

Yield
-----

``make yield`` trims 1000 model dies at each corner. It runs, JOBS at a time
(two by default), the model testbench at the four corners, the model testbench
with ``MODEL_SAMPLES`` mismatch samples at tt (10 by default), the cell_gm
testbench with ``GM_SAMPLES`` samples (10) and the comparator testbench with
``COMPARATOR_SAMPLES`` samples (30), all into ``build/yield``. The spreads are
taken from those samples and from nothing else:

* cell Gm, the pooled sigma of the in-place Gm of the eight filter cells and the
  replica cell (cell_gm), each about its own mean over the samples;
* each node's capacitance at code 12 in place, and the C1a bank alone, whose
  sigma over the square root of 2 is the replica's two banks (model);
* the divider's threshold ratio (model);
* the comparator offset, its sigma and mean (comparator);
* the swing of the replica with both inputs on vcm, the cell offset left after
  chopping (model).

Each die draws every filter cell's Gm, every node, the replica cell's Gm, the
replica bank, the divider ratio and both offsets, with seed 1 at every corner.
The SAR then picks its code, with the rounding step, and the filter gives its
-3 dB frequency. The residual error is split into the terms below. Each
mismatch term trims the nominal die with that one term changed, at the
unquantised code, as a share of the nominal die's unquantised figure.

=============== ================================================================
Term            What is changed
=============== ================================================================
Filter cells    the die's filter cells' Gm and node capacitances, with the
                nominal replica, so the replica cannot follow them
Replica cell    the die's replica Gm, replica bank and offset after chopping
Divider         the die's threshold ratio
Comparator      the die's comparator offset (sigma and mean)
Quantisation    the die's own figure at its code against its unquantised code
Systematic      the nominal die, unquantised, against 10 MHz
=============== ================================================================

Each correction is counted once. The threshold ratio and the padding move
only the systematic term, and the rounding only the quantisation term, which
now lies within plus or minus half a step and is centred.

.. yield tables written by doc/model_tables.py

Mismatch spreads
^^^^^^^^^^^^^^^^

==========================================================  ======================  ======================
Term                                                        Sigma                   Source at tt
==========================================================  ======================  ======================
Cell Gm in place (eight filter cells and the replica cell)  1.181 %                 cell_gm, 10 samples
Replica bank (two C1a banks)                                0.003 %                 model, 10 samples
Node c1a at code 12                                         0.007 %                 model, 10 samples
Node c2a at code 12                                         0.003 %                 model, 10 samples
Node c1b at code 12                                         0.005 %                 model, 10 samples
Node c2b at code 12                                         0.006 %                 model, 10 samples
Divider ratio                                               0.3828 %                model, 10 samples
Comparator offset                                           1.877 mV (mean +0.517)  comparator, 30 samples
Replica offset after chopping                               0.104 mV                model, 10 samples
==========================================================  ======================  ======================

Trimmed -3 dB frequency
^^^^^^^^^^^^^^^^^^^^^^^

1000 dies a corner, seed 1.

==========================  ======  =======  ======  =======
Figure                      tt      ss_cold  ss_hot  ff_cold
==========================  ======  =======  ======  =======
Nominal code                12      3        2       26
Nominal -3 dB (MHz)         9.958   10.063   9.997   10.053
Mean (MHz)                  10.003  9.987    9.977   9.991
Sigma (%)                   3.14    3.16     3.16    3.12
Lowest (MHz)                8.894   8.868    8.869   8.823
Highest (MHz)               11.133  11.048   10.984  10.905
Within 9.5 to 10.5 MHz (%)  89.5    89.0     89.0    89.3
Dies on code 0              0       0        0       0
Dies on code 31             0       0        0       0
==========================  ======  =======  ======  =======

Residual error
^^^^^^^^^^^^^^

Each entry is the mean and the sigma of the term in percent of the -3 dB frequency.

==================================================  ============  ============  ============  ============
Term                                                tt            ss_cold       ss_hot        ff_cold
==================================================  ============  ============  ============  ============
Systematic (nominal die, unquantised)               -0.16         -0.35         -0.43         -0.27
Filter cells (Gm and node capacitance)              +0.02 / 2.74  +0.02 / 2.72  +0.02 / 2.70  +0.02 / 2.76
Replica cell (Gm, banks and offset after chopping)  +0.08 / 1.21  +0.08 / 1.18  +0.08 / 1.22  +0.08 / 1.22
Divider ratio                                       -0.02 / 0.39  -0.02 / 0.38  -0.02 / 0.39  -0.02 / 0.39
Comparator offset                                   +0.12 / 0.35  +0.11 / 0.34  +0.12 / 0.36  +0.12 / 0.36
Quantisation (nearest code)                         -0.00 / 0.68  +0.04 / 0.87  +0.00 / 0.90  -0.01 / 0.51
Total, from 10 MHz                                  +0.03 / 3.14  -0.13 / 3.16  -0.23 / 3.16  -0.09 / 3.12
==================================================  ============  ============  ============  ============

.. end of the yield tables

.. image:: ../figures/trim_histogram.png

The histogram is written by ``doc/plot_trim_histogram.py`` from the same run.

The tables and the histogram come from one ``make yield`` run (JOBS=4) on
2026-12-25 on a clean clone of the tree with the drawn gm_cell and comparator,
the rounding search, the re-centred padding and bias_ref resized for mismatch
with a PTAT share of about 60%. It took 21 min of wall time while ``make
mismatch`` shared the machine.

The share within 9.5 to 10.5 MHz is 89.5% at tt, 89.0% at ss_cold, 89.0% at
ss_hot and 89.3% at ff_cold, against the 99% that the plan asks (pending
model_yield). With the PTAT share at 13% the same run gave 89.5%, 87.1%, 83.5%
and 89.6%, and before the resize for mismatch 87.6%, 85.3%, 81.6% and 87.6%
with a cell Gm sigma of 1.248% against 1.181% now. The larger share moved the
systematic errors to -0.16% (tt) to -0.43% (ss_hot), from -1.48% (ss_cold) to
+1.02% (ss_hot). The quantisation term is centred within 0.04% of zero at
every corner, with a sigma of 0.5% to 0.9%. No die ends on code 0 or 31.

The random error is mostly the filter cells, 2.74% sigma at tt, because the
replica cannot see the Gm mismatch of the eight filter cells. The cells' Gm
sigma of 1.181% times the root sum square of their sensitivities (2.34 at tt,
design figures above) gives 2.76%, so the nodes add almost nothing. The replica
cell adds 1.21% (its Gm, with the banks and the offset after chopping below
0.01%), the divider ratio 0.39% and the comparator offset 0.36%. The 20
transistor dies of ``make mismatch`` at tt spread by 2.39% (filter note)
against 3.14% here, and ten samples give each spread to about 25%.

Tests of the statistics
-----------------------

``tests/test_yield_statistics.py`` checks the yield script and the design
figures against answers found without them, in a few seconds with fixed
seeds:

* Spreads from three sample runs of known sigma (``tests/cases/yield_runs``,
  written by its ``generate.py``): cell Gm 1.0%, comparator offset 2.0 mV about
  0.5 mV, one bank 1% and so the replica's two 0.707%, nodes 0.1% to 0.4%,
  divider ratio 0.3%, replica offset 0.1 mV.
* 4000 draws give each sigma asked for within 3% to 5%.
* Without spread every die lies where the nominal die does: 100% inside at
  10 MHz and none at 10.6 MHz, with the nominal die's systematic error.
* A filter whose -3 dB frequency follows one cell's Gm: 2000 dies of 3% sigma
  about 10.1 MHz and of 2% about 10.0 MHz put the share that the normal
  distribution gives (88.3% and 98.8%) inside, within three binomial sigma,
  and their sigma is right within 4%.
* On an ideal filter whose banks all have one shape, a die with one cell 1%
  fast moves by the sensitivity that the model testbench prints for it (gm2,
  gm3 and gm4 of both biquads) within 0.01%, every node 2% larger moves it by
  1/1.02, and the replica's Gm, its bank, the divider ratio, the comparator
  offset and the replica offset move it by their exact shares. Each term
  carries only its own cause, and the terms multiply to the die's error within
  0.01%.
* Ideal biquads give the prototype's w0 and Q, cells with a zero give the roots
  of their quadratic determinant, cells with a follower loop the root of their
  polynomial of degree six, and a damping resistor of 1/(1.02 Gm) raises Q by 2%.
* The sensitivities match central differences within 0.0002 on a filter with
  the parameter fixture's parasitics and the source, with and without a
  damping resistor.
* A flat density of noise factor 20 gives 20 at 27 and 85 C. The output noise of
  ideal cells of noise factor 1 matches the state equations' Lyapunov solution
  within 0.01% (0.2% over the budget's 1 kHz to 1 GHz), stays the same with Gm
  doubled and falls by the square root of 2 with Gm and the capacitors doubled.
  The allowed noise factor fills the limit.

``tests/test_yield_faults.py`` copies the model package, these tests and their
sample runs into a temporary folder, plants each fault below with ``patch``,
and checks that the tests fail there and pass on the clean copy:

========================================  ================================================  =========================================
Fault (``tests/faults/``)                 What it plants in ``model/trim_yield.py``         Tests that fail
========================================  ================================================  =========================================
``yield_inside_share_inverted``           the share outside the limits taken as inside      no spread; normal share (both)
``yield_cell_sigma_doubled``              twice the filter cells' Gm sigma in each draw     draws; normal share (both)
``yield_node_mismatch_dropped``           the die's filter without its node draws           nodes
``yield_trim_on_nominal_filter``          the die's trim read on the nominal filter         normal share, one cell fast, nodes, terms
``yield_replica_term_on_die_filter``      the replica term taken on the die's filter        one cell fast, own cause, terms
``yield_replica_bank_root_two_removed``   the replica bank without the 1/sqrt(2) of two     spreads of the sample runs
========================================  ================================================  =========================================

The older tests of ``tests/test_model.py`` (84) pass with each of these faults
planted, except ``yield_replica_term_on_die_filter``, which their test of the
terms' signs also catches. The replica term is meant to be taken on the nominal
filter, so both ways of leaving the nominal filter wrongly are planted: the
whole die read on it, and the replica term read on the die's filter.

Linearity
---------

``make linearity`` runs the model testbench at tt and the hd3, im3 and noise
testbenches at tt into ``build/linearity``, then computes the model's HD3
against amplitude at 1 MHz and its IM3 at 4.5 and 5.5 MHz, both at code 12
where the transistor decks run. The noise row is missed at present, so the
target goes on past the failure of that ``signoff sim`` and fails only if a
figure is missing.

.. linearity tables written by doc/model_tables.py

HD3 of the model at 1 MHz, code 12

====  =========
Vpp   HD3 (dBc)
====  =========
0.10  -94.63
0.15  -87.24
0.20  -81.74
0.25  -77.23
0.30  -73.31
0.35  -69.77
0.40  -66.51
0.45  -63.49
0.50  -60.70
0.55  -58.13
0.60  -55.84
0.65  -53.84
0.70  -52.13
0.75  -50.70
0.80  -49.49
====  =========

IM3 of the model at 4.5 and 5.5 MHz, code 12

==========  =========
Vpp a tone  IM3 (dBc)
==========  =========
0.050       -93.89
0.075       -86.67
0.100       -81.44
0.125       -77.27
0.150       -73.77
0.175       -70.72
0.200       -67.99
0.225       -65.51
0.250       -63.24
0.275       -61.14
0.300       -59.18
0.325       -57.36
0.350       -55.68
0.375       -54.12
0.400       -52.68
==========  =========

Against the transistor benches at tt

========================  ==========  ===========  ======================
Figure                    Model       Transistors  Model less transistors
========================  ==========  ===========  ======================
HD3, 0.5 Vpp              -60.70 dBc  -59.30 dBc   -1.40
IM3, 0.25 Vpp a tone      -63.24 dBc  -61.30 dBc   -1.94
Noise, 100 kHz to 10 MHz  365.34 uV   369.18 uV    -3.84
========================  ==========  ===========  ======================

.. end of the linearity tables

.. image:: ../figures/hd3_amplitude.png

The tables and the plot (``doc/plot_hd3_amplitude.py``) come from one
``make linearity JOBS=3`` on the committed circuit with the drawn gm_cell and
comparator. The model figures include the common-mode path. With the odd terms
alone the same parameters give -66.79 dBc HD3 and -65.33 dBc IM3, as before.

The model now lies 1.40 dB below the hd3 testbench and 1.94 dB below the im3
testbench, both within 2 dB, so it can stand in for them at tt. The IM3 margin
is small. The cell's own distortion rises above a few MHz (-52.8 dBc at 5 MHz
and 0.3 V peak on a lone cell with its outputs held, against -58.6 dBc from its
static curve), and the model leaves that out, which fits a model that is more
optimistic at 4.5 and 5.5 MHz than at 1 MHz. Only tt has been compared.

The common-mode path adds 6.1 dB to HD3 and 2.1 dB to IM3. Most of it comes
from node 2 of each biquad, which carries the full swing and is loaded by one
CMFB only. The weaker loop over each period (G falls to a quarter at 0.25 V)
lowers the common mode on node c2a from 5.7 to 3.2 mV, and the slopes of g3
and g5 against the common mode (-102 uA/V^4 and -1355 uA/V^6 at tt) add about
as much current again as dGm/dVcm (-37.6 uS/V) alone at 0.25 V.

The following checks were each run once on copies of the hd3 deck and the
cell deck at tt, outside every target, while the model had the odd terms
alone:

======================================================= =======================================
Check                                                   Result
======================================================= =======================================
HD3 at each node, transistors against the model         5.7 to 7.4 dB worse at all four nodes
Every cap_bank replaced by linear capacitors at code 12 -59.30 dBc against -59.29
out_buffer alone, DC sweep, 0.25 V peak                 -86 dBc
Cell cross terms from a 2-D DC sweep                    under 2% of the input cells' g3 current
Lone cell at 1 MHz, 0.25 V peak, outputs held           -64.1 dBc, static curve -63.4
Lone cell at 5 MHz, 0.3 V peak, outputs held            -52.8 dBc, static curve -58.6
======================================================= =======================================

With the common-mode path, the third harmonic at the four nodes of the node
copy of the hd3 deck lies 0.6 to 1.4 dB above the model's, against 5.7 to 7.4 dB
before.

Limits of the model
-------------------

* Every filter cell is the lone cell, biased from bias_ref. In the filter each
  cell has its own bias output and its neighbours' loads, which the model does
  not see.
* A bank's mismatch is drawn as one scale of its capacitance, so the mismatch
  of single units (the steps) is left out.
* The spreads are measured at tt and used at every corner.
* Ten samples give each sigma to about 25%.
* The noise budget takes every cell as flat at noise factor 1, and like the
  model's noise it leaves out the buffer and the bias.
* Only the cells' static odd terms and the common-mode path make distortion.
  Output conductance, the junctions of the bank switches and the buffer are
  linear in the model, and the cell's distortion does not rise with frequency.
* The CMFB's pushed current follows the swing at once, and only its
  conductance varies with the swing. The rest of its common-mode admittance is
  the small-signal one at rest. The loop conductance is taken against the
  output difference alone, because the input difference moves it by under 0.1%.
