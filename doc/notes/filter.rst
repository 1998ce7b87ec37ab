Filter and calibration
======================

The filter is two biquads of four identical gm_cell transconductors each. In every biquad gm1 drives node 1 from the input, gm2 loads node 1 with its outputs crossed (the damping), gm3 drives node 2 from node 1 and gm4 feeds node 2 back into node 1 with its outputs crossed. Node 2 of biquad 1 drives biquad 2, and node 2 of biquad 2 drives out_buffer, which drives the 2 pF a side of the ADC. Each node holds one cap_bank and one padding MIM a side. All banks take the same code.

The replica is one gm_cell with its common-mode reference at vcmr, the rep_switch, and two C1a banks in parallel. The SAR co-simulated through d_cosim trims the code, and the top level (``santrimfilter_core`` with the SAR in ``santrimfilter``) joins the filter, the replica, the comparator, bias_ref and ref_divider.

Node capacitance
----------------

=========== ============ ============= ===========
Node        Bank cfix    Bank cunit    Padding
=========== ============ ============= ===========
C1a         2.662 pF     101.5 fF      0.318 pF
C2a         8.580 pF     327.5 fF      0.996 pF
C1b         3.449 pF     131.7 fF      0.409 pF
C2b         3.043 pF     116.2 fF      0.364 pF
=========== ============ ============= ===========

The padding is the systematic shift designed out. On the bare banks a typical die trimmed to code 13 and 11.08 MHz, because the replica integrates about 3% less than Gm T/C (the input taps dip at the window start and at the chop swap, and the cell outputs dump their charge at the swap) and because the cells' Gm rises by a few percent above 10 MHz. Padding of 10.8% at code 13 gave 9.93 MHz at tt, but then ss_cold trimmed to 9.36 MHz and ff_cold to 9.96 MHz. The padding was cut to 7.8%, which centres the corners: 10.25 MHz at tt (code 13), 9.70 at ss_cold (code 6), 10.20 at ss_hot (code 4) and 10.19 at ff_cold (code 27), from the whole signoff run on the schematic.

With the output copies out of triode (see the gm_cell note) the cells' Gm rose by about 2% at tt and 6% at ff_cold, and every bank and padding capacitor of the filter and the replica (two C1a banks) was scaled by 1.071, which keeps the proportions of the trim. The table gives the scaled values. A first attempt instead cut only the padding to raise the trimmed frequency. That changed the ratio of fixed to switched capacitance of the filter nodes against the replica's bank, so the filter's frequency no longer followed the replica from code to code, and ss_hot, which trims near code 2, came out 10% fast. With the padding scaled with the banks, the drawn cell and the whole circuit trim to 10.03 MHz at tt (code 12), 9.78 at ss_cold (code 4), 10.16 at ss_hot (code 2) and 9.94 at ff_cold (code 27) (the whole signoff run in CI, on the drawn cell).

The search now rounds to the nearest code, and the comparator's offset storage settles at every corner (comparator note), so the trim no longer ends below the crossing and the corners' systematic errors show. The model bench at the four corners, with its filter corrected by its own error against the transistors at codes 0, 12 and 31, put the filter at its replica's crossing at -0.92% (tt), -2.40% (ss_cold), +0.39% (ss_hot) and -1.52% (ff_cold). Every bank and padding capacitor of the filter, but not the replica's banks, was scaled by 0.990 to move the midpoint of those errors onto 10 MHz. The calibrate bench then trimmed the four corners to 10.137 (tt, code 12), 9.882 (ss_cold, code 4), 10.268 (ss_hot, code 2) and 10.046 MHz (ff_cold, code 27), and the five mismatch samples to 9.813 to 10.480 MHz. Those include each die's own quantisation, and their midpoint lay 0.75% high, so the scale was raised to 0.9974, which moves every trimmed frequency down by 0.75% without changing a code, since the replica is not scaled. The calibrate bench then gives 10.058 (tt, code 12), 9.807 (ss_cold, code 4), 10.185 (ss_hot, code 2) and 9.969 MHz (ff_cold, code 27), and 9.738 to 10.397 MHz over the five samples (``signoff sim`` of each corner and of the samples, drawn cell). The table gives the scaled values, so a filter node's bank is no longer an exact copy of the replica's, and the model bench measures the replica's own bank. The crossings lie at codes 2.3 (ss_hot) to 27.3 (ff_cold), with the typical die at 12.4, which leaves a little over two codes at the bottom and three and a half at the top.

The gm_cell's well junctions (gm_cell note) and the drawn comparator (comparator layout note) then moved the trim again. The calibrate bench gave 10.038 (tt, code 12), 9.786 (ss_cold, code 4), 10.143 (ss_hot, code 2) and 9.966 MHz (ff_cold, code 27), and the drawn comparator's netlist gives the kit's mismatch draws in another order, so the five samples of the row became other dies, one of which trimmed to 10.505 MHz. ``make yield`` on that circuit put the mean trimmed frequency of 1000 model dies at 10.091 (tt), 9.952 (ss_cold), 10.210 (ss_hot) and 10.020 MHz (ff_cold), because a die's error is not symmetric about the nominal die's. Every bank and padding capacitor of the filter was scaled by a further 1.008 (1.0054 in all), which moves the midpoint of those means onto 10 MHz. The calibrate bench now gives 9.955 (tt, code 12), 9.706 (ss_cold, code 4), 10.056 (ss_hot, code 2) and 9.885 MHz (ff_cold, code 27), and 9.782 to 10.418 MHz over the five samples at tt, and ``make yield`` puts the means at 10.008, 9.871, 10.122 and 9.940 MHz. The table gives the scaled values.

bias_ref's PTAT share, raised to about 60% for the cells' excess phase in place (bias_ref note), then moved the corners without a change of padding. The calibrate bench gives 9.955 (tt, code 12), 10.047 (ss_cold, code 3), 9.966 (ss_hot, code 2) and 9.883 MHz (ff_cold, code 27) in the CI run, and ``make yield`` puts the means at 10.003, 9.987, 9.977 and 9.991 MHz, so the corners now sit within 0.4% of each other in the model.

Resistor damping trial
----------------------

A filter of six cells was built and run with the degenerated cell of the gm_cell note: node 1 of each biquad damped by a res_high_po resistor of four degeneration units (about 1/Gm) in place of its second cell, and the high-Q biquad first. With the cell's Gm R_d within 0.2% of its typical value at tt, ss_cold and ff_cold the response held its shape, the model followed it within 0.71% at codes 0, 12 and 31, and the noise bench gave 188 uVrms at tt against 369 uVrms here. The noise breakdown of that filter puts 3.4% on the two damping resistors, against 9.5% to 14.3% on each cell position it replaced. The damping is not used here, because that cell's excess phase spread the trimmed -3 dB frequency over about 10% between the corners (gm_cell note). The model, the cell_gm bench and the noise breakdown handle a damped biquad (an instance of biquad_rd) wherever the filter netlist names one, and the stability bench would need its node-1 loops cut to two cells.

Cells in place
--------------

The ``cell_gm`` testbench measures every cell where it sits. It copies the biquad with a 0 V source in series with each cell output, and the replica with its cell's outputs held at vcmr and its inputs driven in series, then takes each cell's Gm at 100 kHz with the code held at 16 and the replica powered. Only voltage sources are added, so the kit's mismatch is drawn in the same order as in the calibrate testbench and sample N is the same die in both. It prints each Gm, the drain voltage of every output copy, the filter's -3 dB frequency at code 16, and ``gm_spread_pct``, the largest less the smallest of the nine Gm values over the filter cells' mean. The row ``cell_gm_spread`` reports that figure on the five samples of the mismatch run::

    signoff sim signoff/santrimfilter.toml cell_gm --corner tt

======================== ================ ================
Figure, five samples     Copies in triode Copies saturated
======================== ================ ================
Gm sigma, 40 cells       1.71%            1.12%
Largest cell deviation   -3.8% to +4.0%   -2.3% to +2.0%
f3db at code 16          -3.7% to +5.2%   -1.1% to +3.6%
======================== ================ ================

In the first column the cell deviations and the -3 dB frequency are taken against the nominal die, which itself spreads by 1.38% because gm3 of biquad 2 drives the buffer. In the second, from the cell_gm bench of the whole signoff run in CI on the drawn cell, the cell deviations are taken against the mean of the 40 cells and the -3 dB frequency against the nominal die's at code 16 (9.16 MHz, calibrate bench). The filter's -3 dB frequency moves by -1.38% for each 1% of Gm of the damping cell of biquad 1, by +1.36% for each 1% of its forward or feedback cell, by -0.69% for the damping cell of biquad 2 and by +0.24% for its other two, and not at all for either input cell. The trim follows only the replica cell, so these terms reach the trimmed frequency in full.

Mismatch run
------------

``make mismatch`` calibrates 20 mismatch samples at tt and 5 each at ss_hot and ff_cold and lists every die's code and trimmed -3 dB frequency. ``JOBS`` sets how many run at a time (two by default). The samples use the same fixed seeds as the sign-off, so samples 1 to 5 at tt are the five of the row f3db_trimmed_mismatch.

The figures below come from one ``make mismatch JOBS=5`` run on 2026-12-25, on a fresh checkout of the tree with the rounding search, the drawn gm_cell with its wells' junctions, the drawn comparator, the padding re-centred on the model's trimmed means, bias_ref resized for mismatch with a PTAT share of about 60% (bias_ref note) and the replica switches' hold load (replica switches note). Each drawn cell runs from its extracted netlist with the fingers merged. It ran beside single testbench runs. The nominal dies are in the first row. Frequencies are in MHz and power in mW.

============ ======== ========= ========= ============ ============ ============= ============
Sample       tt code  tt f3db   tt power  ss_hot code  ss_hot f3db  ff_cold code  ff_cold f3db
============ ======== ========= ========= ============ ============ ============= ============
nominal      12       9.9546    5.020     2            9.9659       27            9.8826
1            12       9.8997    5.103     2            9.8815       26            9.9841
2            11       10.0541   4.755     2            9.9017       26            9.8975
3            11       10.1429   5.154     2            9.9221       25            10.1612
4            11       10.3938   4.774     2            10.1346      26            10.2545
5            12       9.7921    4.973     2            9.7776       27            9.7179
6            12       9.7576    4.853
7            12       9.7362    5.023
8            12       9.8202    4.933
9            12       10.2841   4.862
10           12       10.3112   5.204
11           12       10.1727   5.014
12           11       10.1291   4.969
13           12       9.6967    4.954
14           13       9.9183    5.163
15           12       9.9105    5.049
16           13       9.8270    5.130
17           12       9.7296    4.803
18           13       9.6870    5.212
19           12       9.6935    5.205
20           13       9.6071    5.089
============ ======== ========= ========= ============ ============ ============= ============

Every one of the 30 dies trims within 9.5 to 10.5 MHz, from 9.607 MHz (tt sample 20) to 10.394 MHz (tt sample 4). The five samples of the sign-off row lie between 9.792 and 10.394 MHz. At tt the 20 samples average 9.928 MHz with a sigma of 2.39%, and the trim ends on codes 11 to 13. No die reaches code 0 or 31. Against the same run before the hold load was added, six dies moved by one code, tt samples 2 and 12 and ff_cold samples 1 and 3 down and tt sample 14 and ff_cold sample 5 up, while every die's power stayed within 1 uW. The replica swing moves by up to about 0.5% with the transient's time step (model note), so a die whose crossing lies that close to a rounding point can change code either way. With the hold load moved to the end of the netlist, tt sample 2 still changed code, so the kit's mismatch draws did not move. The remaining spread is mostly each output copy's mismatch against its feedback device, which the filter's sensitivities above multiply and which the replica cell cannot see. The degenerated cell of the gm_cell note spreads 0.47% against 1.1% here.

With the PTAT share at 13%, after the resize for mismatch, the same run also put all 30 dies inside (9.689 to 10.388 MHz, 2.25% sigma at tt). Before the resize it had two dies above 10.5 MHz, tt sample 9 (10.645 MHz, code 11) and ss_hot sample 4 (10.633 MHz, code 1), a 2.8% sigma at tt, and a power spread of 9.4% (sigma) about 4.95 mW at tt, with three dies at 5.61 to 5.68 mW. That spread came from bias_ref's own output, which spread by about 10% under the kit's mismatch. The tt dies now draw 4.755 to 5.212 mW (2.9% sigma about 5.011 mW). Each cell takes its bias from its own output of bias_ref, and a cell's Gm follows its bias slightly, which is the likely path by which the reference's mismatch reached the trim. The two paths were not separated in these runs. Note that ``make mismatch`` ends with an error, because ``signoff sim`` judges the power row at ff_cold as well (6.198 mW), where the specification sets power at tt only.

