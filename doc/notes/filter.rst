Filter and calibration
======================

The filter is two biquads of four identical gm_cell transconductors each. In every biquad gm1 drives node 1 from the input, gm2 loads node 1 with its outputs crossed (the damping), gm3 drives node 2 from node 1 and gm4 feeds node 2 back into node 1 with its outputs crossed. Node 2 of biquad 1 drives biquad 2, and node 2 of biquad 2 drives out_buffer, which drives the 2 pF a side of the ADC. Each node holds one cap_bank and one padding MIM a side. All banks take the same code.

The replica is one gm_cell with its common-mode reference at vcmr, the rep_switch, and two C1a banks in parallel. The SAR co-simulated through d_cosim trims the code, and the top level (``santrimfilter_core`` with the SAR in ``santrimfilter``) joins the filter, the replica, the comparator, bias_ref and ref_divider.

Node capacitance
----------------

=========== ============ ============= ===========
Node        Bank cfix    Bank cunit    Padding
=========== ============ ============= ===========
C1a         2.472 pF     94.3 fF       0.295 pF
C2a         7.968 pF     304.1 fF      0.925 pF
C1b         3.204 pF     122.3 fF      0.38 pF
C2b         2.826 pF     107.9 fF      0.338 pF
=========== ============ ============= ===========

The padding is the systematic shift designed out. On the bare banks a typical die trimmed to code 13 and 11.08 MHz, because the replica integrates about 3% less than Gm T/C (the input taps dip at the window start and at the chop swap, and the cell outputs dump their charge at the swap) and because the cells' Gm rises by a few percent above 10 MHz. Padding of 10.8% at code 13 gave 9.93 MHz at tt, but then ss_cold trimmed to 9.36 MHz and ff_cold to 9.96 MHz. The padding was cut to 7.8%, which centres the corners: 10.25 MHz at tt (code 13), 9.70 at ss_cold (code 6), 10.20 at ss_hot (code 4) and 10.19 at ff_cold (code 27), from the whole signoff run on the schematic.

Design failures
---------------

Replica too large
  With 0.65 pF hold capacitors in the first comparator, which tracked the bank while the strobe was low, and 4 pF on the replica input taps, the replica integrated about 14% below Gm T/C. A typical die then trimmed to code 9 and the filter to 12.4 MHz, with too little range left for ss_hot. The hold capacitors went to 0.29 pF (the present comparator loads the bank with about 12 fF), the input taps carry 12 pF, and the node padding above takes the rest.

Comparator tripping low
  The first comparator's threshold was exact only when the bank and the threshold taps shared one common mode. With the cell's common-mode error of 30 to 60 mV the bank sat near 0.95 V, the comparator tripped near 0.48 V and the trim ran 7% fast. The cell's CMFB was corrected (see the gm_cell note), but the bank common mode still drifted by 10 to 27 mV during the ramp, so the trim missed at ss_hot (10.79 MHz) and four of five mismatch samples missed. The comparator now samples the threshold on capacitors and then moves them to the bank, so the bank's common mode cancels (see the comparator note). ss_hot then trimmed to 9.79 MHz.

Replica switches weak at 1.62 V
  Near the 0.90 V bank common mode a standard pfet and a body-affected nfet are both close to threshold at 1.62 V, so at ss_cold the output switches had about 5 kohm and the cell output ran 0.24 V ahead of the bank. The output and reset switches now use lvt devices of twice the width. The slope error at ss_cold fell from 9.7% to 7.3%, most of what remains being the cell's response to the input step.

Bank not settled for the first window
  During the 64-period wait the bank was disconnected and sat near 0 V, so at ss_cold one reset period did not bring its common mode to vcmr and the first window ended 15% low. The SAR now holds the bank in reset through the whole wait.
