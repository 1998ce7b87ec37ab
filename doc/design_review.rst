Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the specification and the plan, worked concrete cases through it by hand and reported only faults that they could show. Each finding was fixed in the plan before design started, and no requirement was eased. A second reading of the plan, also without simulation, gave the cases S1 to S3.

The table gives each finding with the test or run that covers it and its status in this release. A status names the run that produced it. Rows still open are on the pending list (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A threshold of 0.6 V about a replica output at 1.10 V needs a 1.40 V tap that a divider off 1.20 V cannot give. A two-pair comparator at 1.10 V and 0.90 V trips near 0.4 V, the SAR rails at code 31 and the filter ends near 7.5 MHz.
     - serious
     - The replica output common mode is its own tap (vcmr = 0.90 V) and the threshold (1.17/0.63 V) is centred on it, so both comparator pairs sit at 0.90 V. The comparator joins each input with the opposite reference on one drain, so both drains see the same gate voltages at the threshold.
     - comparator bench; calibrate at every corner
     - Met. The comparator samples the threshold on capacitors and moves them to the bank, so the bank's common mode cancels (0.05 mV of threshold movement over 0.90 to 0.95 V at tt). Offset sigma 1.35 mV over 30 samples at tt (comparator bench). f3db_trimmed is met at every corner (9.70 to 10.25 MHz, calibrate bench).
   * - R2
     - At 0.6 V differential about 1.10 V the replica's output pfet enters triode at ss_cold and 1.62 V, so the ramp is compressed at the threshold and the filter trims high.
     - serious
     - Replica output at 0.90 V +- 0.27 V, inputs kept at 1.10 V, cascoded output, threshold 0.54 V.
     - replica_swing row; replica slope at ss_cold (outside the rows)
     - replica_swing met at tt, ss_cold and ff_cold. Open: the slope error at ss_cold is 7.3% against 1% (replica_slope bench), mostly the cell's response to the input step.
   * - R3
     - The node spanned 0.674 to 1.326 of its middle value while dies need 0.74 to 1.39, so code 31 left ff_cold above 10.5 MHz.
     - serious
     - Fixed MIM 0.60, unit 0.0229 and at most 0.12 parasitics of the typical node, so the node spans 0.72 to 1.43 with the typical die near code 12. Large MIM units.
     - f3db_trimmed at ss_hot and ff_cold; bank rows; crossings
     - Bank rows met at every corner (bank bench). f3db_trimmed met at ss_hot (code 4, 10.20 MHz) and ff_cold (code 27, 10.19 MHz). Crossings not run yet (pending).
   * - R4
     - Errors that the replica cannot see (excess phase, finite gain, droop before the strobe, switch phase lead, the threshold ratio) exceed the systematic budget and reach 9.46 and 10.65 MHz.
     - serious
     - Ratio set from Gm T/C_rep, excess phase within 0.2 degree and DC gain at least 50 dB at every corner, strobe on the edge that closes the window, switch Ron C at most 0.05 ns, the typical shift designed out.
     - f3db_trimmed rows; model_f3db
     - DC gain at least 50.8 dB at every corner, strobe on the closing edge, bank switch Ron C at most 0.041 ns. Open: excess phase 0.34 degree at ss_cold, and the model is not built yet (pending).
   * - R5
     - A SAR that stops on the last code above the threshold quantises by 0 to 1 step, 3.1% near code 0.
     - serious
     - Threshold ratio 3.00 half a node step below Gm T/C_rep (3.03).
     - f3db_trimmed at ss_hot; sar_bench
     - Threshold ratio exactly 3 by unit counts in the divider. The SAR bench is not built yet (pending).
   * - R6
     - With 0.1 V of replica input, 1 mV of cell offset moves f3db by 1%, and the offset keeps integrating during the hold.
     - serious
     - Input raised to 0.180 V with a replica bank of two C1a banks, input and output chopped at mid-window, the output switches open during the hold.
     - f3db_trimmed_mismatch
     - Input 0.180 V, two C1a banks, chopping in place. Open: f3db_trimmed_mismatch has 3 of 5 samples outside, 9.42 to 10.81 MHz (pending).
   * - R7
     - The MSB was decided within 200 ns of rst_n while the reference may take 2 us to settle after a supply ramp.
     - serious
     - The SAR waits 64 clock periods (3.2 us) after rst_n before the first window.
     - sar_bench; bias_ref, replica and comparator from a 1 us ramp (outside the rows)
     - The SAR waits 64 periods and now holds the bank in reset through the wait. The replica_ramp run shows the replica bias settled 1.6 us after a 1 us ramp at ss_cold and 0.9 us at ff_cold.
   * - R8
     - Three cells drive node 1 of each biquad with their own CMFB, so a one-cell bench overstates the phase margin (60 against about 30 degrees).
     - serious
     - The stability bench places all three cells and their CMFBs on the real C1a and C1b nodes at code 0.
     - cmfb_pm at every corner
     - cmfb_pm met at every corner on the real nodes at code 0 (59.4 to 74.9 degrees, stability bench).
   * - R9
     - A 250 uS cell linear to 0.6 Vpp cannot fit 300 uA.
     - serious
     - Cell budget 340 uA with a CMFB of at most 20 uA, 5.35 mW in all, noise itemised, every signal-DC device lvt or pfet.
     - power and noise rows; cell_hd3_gain
     - power 5.07 mW at tt and cell_hd3_gain 19.3 dB (schematic) met. Open: noise 364 uV against 200 uV, with a cell noise factor of 20 (pending).
   * - R10
     - CI needed about 230 CPU minutes at the plan's ceilings.
     - serious
     - calibrate at most 5 CPU minutes a run, a comparator sample at most 20 s, faults aimed at short benches.
     - a whole CI run, timed in the README
     - calibrate took 1 min 55 s of CPU for one run at tt. The CI time is in the README.
   * - R11
     - A common-mode difference between the replica output and the threshold centre moves the trip point by 0.18% per mV.
     - moderate
     - vcmr feeds both the replica cell's CMFB and the threshold centre.
     - f3db_trimmed_mismatch
     - vcmr feeds the replica CMFB and the threshold centre, and the comparator now rejects the remaining common-mode difference (see R1).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - The supply ramps from 0 V with the inputs at 1.10 V while the node capacitors start at 0 V. The followers' feedback devices are driven hard on, their output copies sink more than the output sources and CMFB can supply, and the nodes stay low: a second stable state that calibration cannot see, because the replica's input comes from the divider.
     - serious
     - Each gm_cell senses both outputs far below vcm through its CMFB and then turns on a pfet clamp to vdd, which is off in normal operation. The whole filter is ramped at every corner.
     - filter_startup row (1 us and 1 ms ramps, every corner); the operating-point check of calibrate
     - Fixed. Node common modes within 8.5 mV of vcm after both ramps at every corner (filter_startup bench).
   * - S2
     - The trim error budget carries mismatch at typical only, while f3db_trimmed_mismatch names no corners and so holds at all four. At ss_hot near code 0 the plan's own terms give 5.2%, and 5.6% with quantisation taken as 2.0%.
     - serious
     - Budget mismatch at every corner with 2.0% quantisation at code 0, tighten comparator sigma to about 1.5 mV and Gm and bank mismatch to 0.8% at 3 sigma, and recount the CI time.
     - f3db_trimmed_mismatch (typical corner); the model's mismatch statistics
     - The row half of the case does not hold: signoff runs a row with samples and no corners at the typical corner only, which the run's five samples at tt show. The budget of mismatch at every corner belongs to the model, which is not built yet (pending).
   * - S3
     - At ss_cold a beta multiplier in strong inversion falls to about 0.65 of its typical current while res_high_po rises by 11%, leaving 52 to 61 uA a branch against a 56 uA peak signal current at 0.5 Vpp.
     - serious
     - bias_ref is a weak-inversion beta multiplier with an added Vgs/R current, so its output falls to 0.958 of typical at ss_cold against 0.907 for 1/R.
     - hd3 at ss_cold; the branch current budget in the transconductor notes
     - Fixed. Scaling the typical branch current by the ss_cold bias gives about 55 uA a follower branch against a 38 uA peak at 0.5 Vpp (an estimate, not a simulation), and hd3 at ss_cold is -42.69 dBc (hd3 bench).
