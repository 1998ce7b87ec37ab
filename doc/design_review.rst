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
     - Met. The comparator samples the threshold on capacitors and moves them to the bank, so the bank's common mode cancels (0.05 mV of threshold movement over 0.90 to 0.95 V at tt). Offset sigma 1.28 mV over 30 samples at tt (comparator bench). f3db_trimmed is met at every corner (9.78 to 10.16 MHz, calibrate bench of the CI run on the drawn cell). On the degenerated cell the stored offset did not settle at ss_cold, so the comparator tripped 16 to 24 mV below the threshold in place; with lvt top-plate gates it trips within 1.8 mV of it on the replica bank at codes 0, 12 and 31 at every corner (comparator_bank, comparator note), and the calibrate bench trims ss_cold to 9.715 MHz (code 3) against 9.185 MHz before.
   * - R2
     - At 0.6 V differential about 1.10 V the replica's output pfet enters triode at ss_cold and 1.62 V, so the ramp is compressed at the threshold and the filter trims high.
     - serious
     - Replica output at 0.90 V +- 0.27 V, inputs kept at 1.10 V, cascoded output, threshold 0.54 V.
     - replica_swing row; replica slope at ss_cold (outside the rows)
     - replica_swing met at every corner, 0.510 V worst at ss_cold (whole signoff run in CI, drawn gm_cell). The slope is within 0.69% at ss_cold and within 1.01% above 0.2 V at every corner. Open: the first 0.1 V at ss_hot rises 7.4% slower than the rest (replica_slope bench, pending).
   * - R3
     - The node spanned 0.674 to 1.326 of its middle value while dies need 0.74 to 1.39, so code 31 left ff_cold above 10.5 MHz.
     - serious
     - Fixed MIM 0.60, unit 0.0229 and at most 0.12 parasitics of the typical node, so the node spans 0.72 to 1.43 with the typical die near code 12. Large MIM units.
     - f3db_trimmed at ss_hot and ff_cold; bank rows; crossings
     - Bank rows met at every corner (bank bench). f3db_trimmed met at ss_hot (code 2, 10.16 MHz) and ff_cold (code 27, 9.94 MHz) (whole signoff run in CI, drawn gm_cell). The crossings end on codes 1 to 28, all within the specification (crossings note).
   * - R4
     - Errors that the replica cannot see (excess phase, finite gain, droop before the strobe, switch phase lead, the threshold ratio) exceed the systematic budget and reach 9.46 and 10.65 MHz.
     - serious
     - Ratio set from Gm T/C_rep, excess phase within 0.2 degree and DC gain at least 50 dB at every corner, strobe on the edge that closes the window, switch Ron C at most 0.05 ns, the typical shift designed out.
     - f3db_trimmed rows; model_f3db
     - Strobe on the closing edge, bank switch Ron C at most 0.041 ns, excess phase of the drawn cell within 0.153 degree at every corner at 2.5 uA (gm_cell configuration). The model testbench measures the cell at the bias that bias_ref gives: DC gain at least 56.2 dB, excess phase -0.111 to +0.362 degree, which misses 0.2 degree at ss_hot, where the reference gives 2.12 uA (pending). model_f3db is met at every corner, 0.348% worst at ss_hot (CI run), and the model puts the systematic error of the nominal die at -1.08% to +1.78% (``make yield``, model note).
   * - R5
     - A SAR that stops on the last code above the threshold quantises by 0 to 1 step, 3.1% near code 0.
     - serious
     - Threshold ratio 3.00 half a node step below Gm T/C_rep (3.03).
     - f3db_trimmed at ss_hot; sar_bench
     - Threshold ratio exactly 3 by unit counts in the divider. The model's five-step SAR left +0.9% to +1.7% of mean quantisation error at the four corners (``make yield``), because the search ends below the crossing. The SAR now rounds with a half-unit trial capacitor in the replica alone (sar_cal and replica notes). sar_bench ends on the nearest code for crossings either side of every half step and at both ends (0 errors, ``signoff sim``), and the calibrate bench ends on the same codes as before at tt, ss_hot and ff_cold. At ss_cold it ends on code 5 at 9.503 MHz (code 4 at 9.781 MHz before), 0.03% inside the limit, because the transistor replica's crossing there lies above 4.5, about one code above the model's, until the padding is re-centred (sar_cal note). With the rounding ``make yield`` gives a mean quantisation within 0.05% of zero at every corner (model note).
   * - R6
     - With 0.1 V of replica input, 1 mV of cell offset moves f3db by 1%, and the offset keeps integrating during the hold.
     - serious
     - Input raised to 0.180 V with a replica bank of two C1a banks, input and output chopped at mid-window, the output switches open during the hold.
     - f3db_trimmed_mismatch
     - Input 0.180 V, two C1a banks, chopping in place. f3db_trimmed_mismatch met, 9.94 to 10.37 MHz (whole signoff run in CI, drawn gm_cell). Four of 30 dies of ``make mismatch`` trim above 10.5 MHz (filter note, pending).
   * - R7
     - The MSB was decided within 200 ns of rst_n while the reference may take 2 us to settle after a supply ramp.
     - serious
     - The SAR waits 64 clock periods (3.2 us) after rst_n before the first window.
     - sar_bench; bias_ref, replica and comparator from a 1 us ramp (outside the rows)
     - The SAR waits 64 periods and now holds the bank in reset through the wait, which sar_bench checks (0 errors, CI run). The replica_ramp run shows the replica bias settled 1.6 us after a 1 us ramp at ss_cold and 0.9 us at ff_cold.
   * - R8
     - Three cells drive node 1 of each biquad with their own CMFB, so a one-cell bench overstates the phase margin (60 against about 30 degrees).
     - serious
     - The stability bench places all three cells and their CMFBs on the real C1a and C1b nodes at code 0.
     - cmfb_pm at every corner
     - cmfb_pm met at every corner over five loops, 54.7 degrees worst at ff_cold (whole signoff run in CI, drawn gm_cell).
   * - R9
     - A 250 uS cell linear to 0.6 Vpp cannot fit 300 uA.
     - serious
     - Cell budget 340 uA with a CMFB of at most 20 uA, 5.35 mW in all, noise itemised, every signal-DC device lvt or pfet.
     - power and noise rows; cell_hd3_gain
     - power 5.01 mW at tt and cell_hd3_gain 29.8 dB on the drawn cell met (whole signoff run in CI, drawn gm_cell). Open: noise 369.4 uV against 200 uV (pending).
   * - R10
     - CI needed about 230 CPU minutes at the plan's ceilings.
     - serious
     - calibrate at most 5 CPU minutes a run, a comparator sample at most 20 s, faults aimed at short benches.
     - a whole CI run, timed in the README
     - One calibrate run on the drawn cell takes about 4 minutes of wall time in CI, and one model run about 2.5 CPU minutes a corner. The whole ``.ci/run`` took 19 min 49 s on 8 cores, with 101.6 CPU minutes, all four planted faults and the SAR's flow included (README).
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
     - Fixed. Node common modes within 15 mV of vcm after both ramps at every corner (whole signoff run in CI, drawn gm_cell), and within 17 mV at the crossings.
   * - S2
     - The trim error budget carries mismatch at typical only, while f3db_trimmed_mismatch names no corners and so holds at all four. At ss_hot near code 0 the plan's own terms give 5.2%, and 5.6% with quantisation taken as 2.0%.
     - serious
     - Budget mismatch at every corner with 2.0% quantisation at code 0, tighten comparator sigma to about 1.5 mV and Gm and bank mismatch to 0.8% at 3 sigma, and recount the CI time.
     - f3db_trimmed_mismatch (typical corner); the model's mismatch statistics
     - The row half of the case does not hold: signoff runs a row with samples and no corners at the typical corner only, which the run's five samples at tt show. The model budgets mismatch at every corner (``make yield``, 1000 dies a corner, model note). Comparator sigma is 1.35 mV as proposed, and the quantisation averages 0.9% to 1.7%, but the replica against the filter gives 2.8% sigma against the 0.8% proposed, and only 65.7% (ss_hot) to 91.1% (ff_cold) of the model's dies trim within 9.5 to 10.5 MHz (pending).
   * - S3
     - At ss_cold a beta multiplier in strong inversion falls to about 0.65 of its typical current while res_high_po rises by 11%, leaving 52 to 61 uA a branch against a 56 uA peak signal current at 0.5 Vpp.
     - serious
     - bias_ref is a weak-inversion beta multiplier with an added Vgs/R current, so its output falls to 0.958 of typical at ss_cold against 0.907 for 1/R.
     - hd3 at ss_cold; the branch current budget in the transconductor notes
     - Fixed. The branch carries 56.7 uA against a 38.1 uA peak at 0.5 Vpp at ss_cold (DC sweep of one cell, gm_cell note), and hd3 at ss_cold is -53.9 dBc (whole signoff run in CI, drawn gm_cell).

Review of the first cut
-----------------------

The first cut, with the whole circuit on the schematic and calibrating at every corner, was reviewed after it landed. The reviewer ran CI on a clean clone, read the netlists and simulated single blocks with fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - C1
     - Three of five mismatch samples trim outside 9.5 to 10.5 MHz (9.42 to 10.81 MHz). The filter alone spreads -3.8% to +4.8% at the middle code while a lone cell's Gm spreads 1.1% (sigma), so something inside the filter adds to the spread.
     - serious
     - The cell_gm bench measured every cell's Gm in place. The output copies sat at the edge of triode, so each cell's Gm followed its own cascode diode and bias current by 0.33% per mV of vcn, and the in-place spread was 1.71% against 1.11% for lone cells. The cascode diode now gives the copies about 0.34 V (gm_cell note, Output copies on the triode edge).
     - f3db_trimmed_mismatch; ``make mismatch``; the row cell_gm_spread
     - Met on the five samples of the row, 9.94 to 10.37 MHz (whole signoff run in CI, drawn gm_cell). In place the cells' Gm spreads by 1.12% (sigma, cell_gm bench). Four of 30 dies of ``make mismatch`` trim above 10.5 MHz, and the model's yield run puts 86.2% of the dies at tt within 9.5 to 10.5 MHz, with 2.8% sigma from the filter cells' Gm mismatch that the replica cannot see (model note). Both stay on the pending list.
   * - C2
     - hd3 is -41.54 dBc at ss_hot. The cell sets it, and each follower branch swings about 72% of its bias at 0.5 Vpp.
     - serious
     - The same triode edge was the cause: the copy ratio fell with signal. With the copies saturated the HD3 of a lone cell's output current at 0.5 Vpp is -59 dBc or lower at every corner (estimated from a DC sweep of one cell). The out_buffer runs about 50 uA a side instead of 100 uA. The branch current against its peak is tabled at every corner in the gm_cell note.
     - hd3 at every corner; the gm_cell note
     - Met. hd3 is -53.4 dBc or lower at every corner, with power 5.01 mW at tt (whole signoff run in CI, drawn gm_cell).
   * - C3
     - Noise is 364 uV against 200 uV, with a cell noise factor of 20.
     - serious
     - Deferred until the whole specification is built, because three designs are recorded. The noise bench was run after every cell change.
     - noise row (pending)
     - Open. 369.4 uV at tt (whole signoff run in CI, drawn gm_cell), against 364.3 uV for the first cut, which gave 366.8 uV at its own trimmed code (gm_cell note).
   * - C4
     - The stability bench measured only the three loops on node 1 and one follower loop. gm3's loop on node 2 and the replica cell's loop were not measured.
     - moderate
     - Five common-mode loops are broken one at a time: node 1 of each biquad, gm3 on node 2 of each biquad (biquad 2 with the out_buffer and ADC load), and the replica cell on its bank in the integrate phase. cmfb_pm is the worst of them.
     - cmfb_pm at every corner
     - Met. 54.7 degrees worst (node 1 of biquad 1 at ff_cold) (whole signoff run in CI, drawn gm_cell).
   * - C5
     - The crossings had not been run. ss_hot trimmed at code 4 and ff_cold at 27. The replica slope at ss_cold (7.3%) and the cell's excess phase at ss_cold (0.34 degree) were open.
     - moderate
     - ``make crossings`` runs the block benches at four crossings and records the trim code at each (crossings note). The excess phase is a row of the gm_cell configuration on the drawn cell, met after the bypass and lead were cut (gm_cell note, Excess phase over temperature).
     - crossings note; cell_excess_phase; replica_slope bench
     - The crossings calibrate on codes 1 to 28 within the specification. cell_excess_phase met on the drawn cell. The replica slope at ss_cold is 0.69%, but at ss_hot the first 0.1 V is 7.4% slow (pending).
   * - C6
     - out_buffer gave no reasons for its sizes, and bias_ref and rep_switch were written by Python generators although they are not regular arrays.
     - minor
     - Both are kept as netlists with the reasons beside the devices, and their generators are removed. The out_buffer gives its reasons.
     - reading
     - Done. Generators remain for the bank bits and the divider string only.

Review of the cell and buffer change
------------------------------------

The change to the gm_cell (cascode bias, positive-feedback copies, fixed output units, shifter bypass and lead), the out_buffer current and the 1.071 scale of every bank and padding capacitor was worked through by one reviewer who had only the specification and the plan. The reviewer used hand calculation and small ngspice runs of the schematic cell with an ideal comparator.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - With the schematic cell, the replica lands on code 13 at tt while the filter reaches 10 MHz at code 11.7, so a typical die trims to 9.70 MHz (-3.0%), which leaves too little of the 5% for mismatch. The uniform 1.071 scale moved the filter by 5.3% at a fixed code and the replica's crossing by only one code.
     - serious
     - The drawn cell adds wiring capacitance to every filter node (three cell outputs and two inputs) and to the replica's bank (one cell), so the trim is judged with the drawn cell only. A first attempt to correct the offset by cutting the node padding changed the ratio of fixed to switched capacitance against the replica's, and ss_hot then trimmed 10% fast. The padding was restored.
     - f3db_trimmed at every corner; f3db_trimmed_mismatch
     - Met on the drawn cell: 9.78 to 10.16 MHz over the four corners (whole signoff run in CI, drawn gm_cell).
   * - V2
     - The buffer's comments gave 40 uA and a pole near 100 MHz. The reviewer measured 43 to 56 uA a side (the drawn 16:1 mirror gives nearer 20:1) and a pole at 51 to 87 MHz.
     - minor
     - The comments now give about 50 uA and 50 to 90 MHz. The reviewer found HD3 of the buffer below -61 dBc at 10 MHz, IM3 below -74 dBc, and a delay change of at most 0.02 ns up to 7 MHz.
     - hd3 and im3 benches; group_delay
     - Done.
   * - V3
     - At ff_cold the cell's Gm falls to 32 uS at a 0.3 V differential input and a lone cell's static HD3 at 0.6 Vpp is -40 dBc, against the plan's linearity to 0.6 Vpp. This predates the change.
     - moderate
     - Not fixed. The branch current at ff_cold is 58.6 uA against a 59.4 uA peak at 0.6 Vpp, because the low resistor corner raises Gm to 300 uS. A larger follower current would cost about 0.4 mW over the eight filter cells. Every row is taken at 0.5 Vpp, where 13% of the branch current is left.
     - the gm_cell note's current budget
     - Open, recorded in the gm_cell note and on the pending list.

Review of the complete specification
------------------------------------

The whole specification was reviewed after it landed: CI on a clean clone, the drawn gm_cell (placement, extraction, the kit's well-diode model, cell_phase at every corner), the model and its yield script (a 200-seed lone cell, a common-mode Gm sweep, five mutations of the script), the benches with a per-device noise breakdown of the whole filter, and published figures of merit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - Noise is 369 uVrms against 200. By device role the feedback devices give 30%, the follower sources 27%, the output copies 18%, the degeneration 7.5%, the output pfet sources 8% and the followers 5%, and each biquad's damping cell as much as any other cell.
     - serious
     - The second design: a degenerated cell (feedback devices, output copies and cross-coupled copies on one resistor unit, degenerated follower sources, a resistive level shifter), node 1 of each biquad damped by a res_high_po resistor of four degeneration units instead of a cell, and the high-Q biquad first.
     - noise row; ``make noise_breakdown``; the noise deck's operating-point check
     - Open. The product filter gives 370.2 uVrms (noise bench, CI run, drawn cell), on the pending list. ``make noise_breakdown`` prints each cell position's and each device role's share, and the noise deck fails when a node's common mode sits more than 100 mV from vcm (5.8 mV in the CI run). The degenerated cell with resistor damping and the high-Q biquad first gave 188.3 uVrms, but it is not the product cell (E1, gm_cell note, commit 4936cec). A fifth design, that cell with a native-follower buffer in its follower loop, reached a noise factor of 8.85 but its loop oscillates near 244 MHz (gm_cell note, commit 3b80b8c). A compact drawing of the degenerated cell's follower loop with a metal lead meets 0.2 degree at every corner with a constant-gm bias, but misses at ss_cold and ss_hot with bias_ref's own current (gm_cell note, commit edfe58d).
   * - D2
     - The trim puts 66% (ss_hot) to 91% of the model's dies within 9.5 to 10.5 MHz and 4 of 30 transistor dies outside. The SAR ends below the crossing (+1.2% to +1.7% mean), and the filter cells' own Gm mismatch gives 2.6% sigma that the replica cannot see.
     - serious
     - A rounding search with a half-unit trial capacitor in the replica bank, the padding centred on the corners' systematic errors, a cell Gm sigma of at most 0.5%, and the yield split into filter cells, replica cell, divider, comparator, quantisation and systematic error.
     - ``make mismatch``; ``make yield``; model_trim_code in the model bench; the row cell_gm_sigma
     - Partly done. The search rounds (sar_bench 0 errors) and the comparator's offset storage now settles at every corner (comparator note), so the corners' systematic errors showed and the padding was re-centred (filter note). The model bench prints model_trim_code and model_crossing_code, and ``make yield`` splits the error as asked. The product cell's Gm spread is unchanged (about 1.1%). With bias_ref resized for mismatch (its output spread cut from about 10% to 2.9%, bias_ref note), all 30 dies of ``make mismatch`` trim within 9.5 to 10.5 MHz (9.607 to 10.394 MHz with the PTAT share at about 60%, filter note), and ``make yield`` stays on the pending list with its last figures. The degenerated cell reached 0.465% over 24 samples.
   * - D3
     - The drawn cell met 0.2 degree only by cancellation of long critical tracks, and the follower p-well to deep n-well junction was counted as 6.9 fF a side against 27 fF from the kit's diode model.
     - serious
     - Mirror-image half cells with hand-assigned tracks in symmetric pairs and shields, the well junctions added to the simulated netlists from the drawn areas (gm_cell layout note), the lead capacitor re-centred.
     - cell_excess_phase with the junctions; cell_excess_phase_in_place; the planted lead-capacitor fault
     - Partly done. The landed drawing now writes its wells' junctions, which the gm_cell configuration simulates as the kit's diodes and the filter's testbenches as capacitors that follow the corner, and the lead capacitors were re-centred at 1.8 um (cell_excess_phase +0.038 to -0.160 degree, both faults caught). The mirror-image redraw with hand-assigned tracks passed its configuration (gm_cell layout note, commit 2895627) but is not landed, because its device order gives the fixed mismatch samples other dies and one trims out of range (pending gm_cell_redraw). The row cell_excess_phase_in_place is met since bias_ref's PTAT share was raised to about 60% (0.116 degree at ss_hot, model bench, CI run), where it was 0.269 degree before.
   * - D4
     - The model's HD3 is 7.5 dB optimistic without a common-mode path, and five mutations of the yield script passed every test.
     - serious
     - Taken up with the model's common-mode path and statistics tests, which follow this change. The model now follows the damping resistors and the biquad order, and prints its own trim code.
     - ``make linearity``; pytest; model_f3db
     - Done. The model follows resistor-damped biquads and measures the replica's own bank. The yield statistics have known-answer tests, and six planted faults of the yield script each fail them (model note). The model bench prints each biquad's w0 and Q, the sensitivity of the -3 dB frequency to every cell, node and resistor, the cell's noise factor (20.6 at tt) and a kT/C budget (5.9 allowed at tt). Each node now has a common-mode half-circuit, fed by the CMFB's response to the swing of a lone cell with free outputs and read back through each cell's dGm/dVcm, and ``make linearity`` puts the model within 1.40 dB (HD3) and 1.94 dB (IM3) of the hd3 and im3 benches at tt (model note).
   * - D5
     - The tracks were packed by an algorithm (outn 76.7 fF against 31.3 fF on outp), the positive-feedback copies sat far from their arrays, there were no guard rings and one supply via per row group.
     - moderate
     - Tracks assigned by hand a net pair at a time, the cross-coupled copies inside the arrays they copy, tap rings around the copy arrays and the CMFB halves, supply rails with a strap at every unit.
     - LVS; cell_excess_phase; output capacitance balance in the gm_cell layout note
     - Done in the redraw, which is not landed (D3): outp 39.9 fF against outn 39.7 fF. The landed drawing keeps 31.3 against 76.7 fF.
   * - D6
     - The noise deck had no operating-point check, hd3 held code 12 at every corner, and replica_swing was read at the fifth strobe, after the SAR had steered it.
     - minor
     - The noise deck checks every node's common mode at its operating point and fails beyond 100 mV. hd3 runs at each corner's trimmed code. The calibrate bench also prints the swing at the first strobe, at the middle code.
     - noise, hd3 and calibrate benches
     - Done. The noise deck checks its operating point, hd3 runs at each corner's trimmed code (12, 3, 2 and 27 at tt, ss_cold, ss_hot and ff_cold), and the calibrate bench prints replica_swing_first_v (CI run).

Review of the second design
---------------------------

The plan's second design was read by one reviewer who had the specification and the plan only, with numpy on the prototype's poles. Each finding was fixed in the plan before any circuit was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - E1
     - With a resistor for the damping cell, Q is Gm R_d sqrt(C1/C2), so the cell's drift from its 1/R law moves the trimmed frequency by about twice the drift where the replica cannot see it.
     - serious
     - A biquad takes the resistor only where Gm R_d holds within +-0.5% of its typical value at every corner.
     - the row cell_gm_rd; the row cell_gm_law; f3db_trimmed
     - Measured on the degenerated cell: Gm R_d within 0.20% of its typical value at tt, ss_cold and ff_cold but -0.78% at ss_hot (cell_gm_rd bench, schematic). With that cell's excess phase the trim spread over about 10% between the corners, so neither resistor damping nor the cell is in the product (pending cell_second_design).
   * - E2
     - Source resistors sized at rest drop 0.25 to 0.33 V at the branch peak, so the feedback device leaves saturation each cycle at ss_cold.
     - serious
     - Every source resistor is sized at the branch's peak at 0.61 Vpp, and the gm_cell note tables each device's headroom at that peak at ss_cold.
     - hd3 at ss_cold; the headroom table; the row cell_branch_peak
     - Met on the degenerated cell, whose note tabled each device's headroom at the 0.61 Vpp peak at ss_cold (commit 4936cec), with hd3 at ss_cold of -49.1 dBc in its filter. The product cell is unchanged.
   * - E3
     - Degenerated output copies raise their drains and leave the replica's cascodes about 0.1 V at the 0.63 V bottom of its ramp.
     - serious
     - The output cascode gate follows the degeneration's centre tap, and the cell's output current is held within 1% down to the ramp's bottom at every corner.
     - replica_slope at every corner; replica_swing
     - Open. On the degenerated cell the output current stayed within 1% down to 0.607 V at ss_hot, but the replica_slope bench gave 1.36% at ss_hot above 0.2 V, and moving vcmr by 10 mV changed it by 0.04%. The product keeps its listed replica_slope item.
   * - E4
     - A threshold lowered by half a step and a padding that re-centres are the same correction, and neither rounds where the step runs from 2.2% to 3.0%.
     - moderate
     - The SAR rounds with a half-unit trial capacitor in the replica bank alone, and the padding centres the corners' systematic errors.
     - sar_bench; ``make yield``; ``make mismatch``
     - Done. The last comparison adds a half-unit trial capacitor in the replica alone (sar_bench, calibrate bench at every corner), and the padding was centred once on the model's systematic errors and once on the calibrate bench's corners (filter note). ``make mismatch`` and ``make yield`` were rerun on that padding. After the bias_ref resize all 30 dies of ``make mismatch`` trim inside, and ``make yield`` is on the pending list.
   * - E5
     - Node 2 of the high-Q biquad, not node 1, peaks at 1.21 times the input at 11.9 MHz and 1.13 times at 8 MHz, so putting it first drives the next cells with 0.57 to 0.60 Vpp.
     - moderate
     - The order is chosen by the noise and hd3 benches, with the branch peak at 0.61 Vpp within 90% at every corner and HD3 at 8 MHz recorded.
     - hd3_8m (reported row); cell_branch_peak; noise
     - Recorded. The product keeps the low-Q biquad first. The hd3_8m row reports HD3 at 8 MHz (-58.0 to -69.2 dBc over the corners in the CI run), and the high-Q-first filter of the degenerated cell met the branch peak at 0.61 Vpp (0.893 at ff_cold) and the noise bench.

Findings after the reviews
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - In hold, off the bank, the replica cell's common-mode loop had 15 to 19 degrees of margin.
     - serious
     - 1.5 pF a side on its outputs in hold and reset.
     - cmfb_replica_hold; cmfb_pm
     - Met, 68.7 degrees worst (ff_cold, CI run).
