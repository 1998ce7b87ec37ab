# santrimfilter

santrimfilter is a calibrated fourth-order equiripple linear-phase Gm-C lowpass channel filter with a -3 dB frequency of 10 MHz, in SKY130. It sits between the down-conversion mixer and the ADC of an IEEE 802.11a/g direct-conversion receiver. Every transconductor is a super-source-follower degenerated cell whose small cross-coupled positive feedback cancels the follower's residual source impedance, so the input reaches the res_high_po degeneration almost unchanged and Gm follows 1/R. The transconductor and the comparator are drawn in Magic and simulated from their extracted layouts. The integrating capacitors are 5-bit binary-weighted cap_mim_m3_1 banks. At start-up a replica integrator, a StrongARM comparator and a SystemVerilog SAR trim every bank to the nearest code, so the passband is right on every die at the temperature and supply of start-up, where the code is found and then held.

```
          +------------- filter (always on) ----------------------------------+
 inp/inn  |  +--------- biquad 1 --------+   +--------- biquad 2 --------+     |   outp/outn
 -------->|--| gm1 gm2 gm3 gm4  C1a C2a  |-->| gm1 gm2 gm3 gm4  C1b C2b  |--> out_buffer --> 2 pF/side
          |  +----------------^----------+   +----------------^----------+     |
          +-------------------|-----------------------------|----------------+
                              | code[4:0] (all banks)       |
 vref --> ref_divider --> vcm, vinp/vinn, vcmr, vthp/vthn   |
 bias_ref --> one bias current per block                    |
          +---- calibration (powered down after done) ------|----------------+
          |  rep_switch (chopped, hold load) --> gm_cell --> cap_bank (2 banks) + half unit --> comparator --> comp
          +-------------------------------------------------------------------+
 clk, rst_n --> sar_cal (SystemVerilog) --> code[4:0], rep_rst, rep_int, chop, strobe, rep_half, cal_pd, done
```

## Results

Every figure below comes from the whole `signoff run` of the three configurations on 2026-12-25 inside the `.ci/run` of a clean clone of this tree (8 cores). The gm_cell and the comparator are the drawn cells, extracted by Magic with capacitance only and simulated with their fingers merged, the gm_cell with its follower wells' junctions added. Every other block is on its schematic with junction areas and estimated wire loads. "Worst" is the worst corner of the row, with the typical figure beside it. CI repeats the same run on every landing.

| Row | Limit | Worst (corner) | tt | Status |
|---|---|---|---|---|
| f3db_trimmed_tt, -3 dB after calibration | 9.5 to 10.5 MHz | 9.955 MHz (tt, code 12) | 9.955 | met |
| f3db_trimmed, every corner | 9.5 to 10.5 MHz | 9.883 MHz (ff_cold, code 27); ss_cold 10.047 (code 3), ss_hot 9.966 (code 2) | 9.955 | met |
| f3db_trimmed_mismatch, 5 samples | 9.5 to 10.5 MHz | 10.394 MHz (tt sample 4, code 11) | 9.792 to 10.394 | met |
| f3db_untrimmed, middle code (stretch) | reported | 6.906 to 12.201 MHz (ss_hot, ff_cold) | 9.096 | reported |
| group_delay, DC to 7 MHz | at most 8% | 3.422% (ss_hot) | 1.993 | met |
| replica_swing | at least 0.5 V | 0.5155 V (ss_hot) | 0.519 | met |
| replica swing of the first strobe, middle code (beside replica_swing) | reported | 0.374 V (ss_hot) to 0.649 V (ff_cold) | 0.489 | reported |
| power | at most 5.5 mW | 5.021 mW (tt) | 5.021 | met |
| hd3, 1 MHz 0.5 Vpp, at each corner's trimmed code | at most -42 dBc | -51.44 dBc (ss_cold, code 3) | -59.38 | met |
| hd3_stretch | at most -55 dBc | -59.38 dBc (tt) | -59.38 | met (stretch) |
| hd3_8m, 8 MHz 0.5 Vpp (project row, stretch) | reported | -55.50 dBc (ff_cold) | -59.47 | reported |
| im3_stretch, 4.5 and 5.5 MHz | at most -50 dBc | -61.41 dBc (tt) | -61.41 | met (stretch) |
| cell_hd3_gain, 5 MHz 0.6 Vpp | at least 10 dB | 29.61 dB (tt, drawn cell) | 29.61 | met |
| noise, 100 kHz to 10 MHz | at most 200 uV | 370.4 uV (tt) | 370.4 | missed, pending |
| cmfb_pm, worst of seven loops | at least 45 deg | 54.6 deg (ff_cold) | 55.2 | met |
| cmfb_replica_hold (project row), replica cell's loop between windows | at least 45 deg | 68.7 deg (ff_cold) | 73.9 | met |
| follower_pm | at least 45 deg | 61.4 deg (ff_cold) | 63.4 | met |
| ref_startup, 1 us and 1 ms ramps | at most 2 us | 1.425 us (ss_cold and ss_hot, 1 us ramp) | 1.121 | met |
| bank_span, one bank's capacitance at codes 0 and 31 against code 16, the smaller change | at least 30% | 32.92% (ff_cold) | 33.57 | met |
| bank_step_max, one bank's capacitance step per code, relative to code 16 | at most 2.5% | 2.287% (ss_cold) | 2.238 | met |
| bank_step_min, one bank's capacitance step per code, relative to code 16 | at least 1.5% | 2.194% (ff_cold) | 2.238 | met |
| comparator_offset, sigma of 30 samples | at most 3 mV | 1.877 mV (tt, drawn comparator) | 1.877 | met |
| model_f3db, model against transistors at codes 0, 12, 31 | at most 3% | 0.425% (ss_hot) | 0.080 | met |
| sar_bench, sar_reset | 0 errors, 0 unknowns | 0 and 0 | | met |
| sar_route, sar_setup, sar_hold | 0, at least 0 ns, at least 0 ns | 0 violations, 12.034 ns (slow), 0.187 ns (fast) | | met |
| filter_startup (project row), node common mode after a ramp | at most 100 mV from vcm | 14.62 mV (ss_cold) | 5.84 | met |
| cell_gm_spread (project row, stretch), in-place Gm range of 5 samples | reported | 3.68% to 4.82% | | reported |
| replica_residue_chopped and _unchopped (project rows, stretch), 5 samples | reported | +0.07 to +0.43 mV chopped, -16.3 to +23.4 mV unchopped | | reported |
| cell_excess_phase (gm_cell configuration), 10 MHz | at most 0.2 deg | 0.160 deg (ss_cold) | 0.038 | met |
| comparator_decide (comparator configuration), 10 mV overdrive | at most 10 ns | 8.64 ns (ss_hot) | 5.86 | met |
| cell_excess_phase_in_place (project row), 10 MHz at bias_ref's own current | at most 0.2 deg | 0.116 deg (ss_hot) | 0.006 | met |

The bank rows measure one bank alone. The -3 dB frequency moves by more than that step per code at the low codes where the slow corners trim, because each step is then a larger part of the node's capacitance (2.8% from code 4 to code 5 at ss_cold in the SAR note's runs), and the rounding search still lands within half a step. The SAR rounds to the nearest code with a half-unit trial capacitor in the replica, the comparator's offset storage settles at every corner, and the filter's capacitors were re-centred on both and on the model's trimmed means (filter, SAR and comparator notes). bias_ref was resized so that its output spreads by 2.9% (sigma) under the kit's mismatch instead of about 10%, and its PTAT share was raised to about 60% (bias_ref note). The noise testbench also breaks the noise down by cell position and device role (`make noise_breakdown`) and checks its operating point.

model_f3db compares the Python model, built from block benches at the same corner, with the transistor filter. In the same run the model gives HD3 -60.79 dBc and IM3 -63.37 dBc at tt, 1.41 dB and 1.96 dB below the hd3 and im3 benches, and trims a typical die to code 12 as the calibrate bench does. The SAR rows come from Icarus and from the OpenROAD flow on sky130hd. bias_ref's PTAT share is about 60%, so it gives 2.34 uA at ss_hot, where the cell's excess phase in place is 0.116 degree, within the plan's 0.2 (it was 0.269 degree at 2.12 uA with the earlier share). The datasheet (`doc/datasheet.md`) gives every row with its source, the trim errors and the model's yield.

The gm_cell configuration (`signoff/gm_cell.toml`) ends SIGNOFF PASS: zero DRC errors in KLayout and Magic, an LVS match in netgen, 13531 um2, and both of its planted faults caught. The comparator configuration (`signoff/comparator.toml`) ends SIGNOFF PASS the same way, with 27699 um2 and its planted fault caught. The santrimfilter configuration ends SIGNOFF OPEN: the only row that fails is noise, on the pending list, and both of its planted faults are caught. That whole `.ci/run` took 38 min 19 s of wall time on 8 cores, including the package installs, with nothing else on the machine, which is over the 30 minutes that CI aims at. The filter_startup run at ff_cold with the 1 ms ramp sets that time: it starts after 16 min and runs 20 min, the last 17 min alone. Run alone on the same machine it took 22 min 21 s, and 19 min 48 s on the tree without the replica switches' hold load.

Outside CI, `make mismatch` (30 dies) and `make crossings` (four crossings of the corners) are recorded in the filter and crossings notes. All 30 dies of `make mismatch` trim within 9.5 to 10.5 MHz since bias_ref was resized for mismatch (two were above before), and every crossing calibrated within the specification when the crossings were last run, before the rounding search. `make yield` (1000 model dies a corner) and `make linearity` are recorded in the model note. In the model, 89.5% of the dies trim within 9.5 to 10.5 MHz at tt, 89.0% at ss_cold and ss_hot and 89.3% at ff_cold, against the 99% that the plan asks.

The second design of the plan (a degenerated cell, resistor damping and the high-Q biquad first) was built and reached 188 uVrms, but its excess phase spread the trimmed frequency by about 10% between the corners, so it is recorded in the gm_cell and filter notes and not used (pending list).

![Trimmed and middle-code response at tt](doc/figures/response_tt.png)

The plot is written by `doc/plot_response.py` from the calibrate bench at tt of the CI run above (drawn gm_cell and comparator, code 12, 9.955 MHz).

## Planted faults

Each fault is a patch under `tests/faults/` that is applied to a copy of the project, and each must fail its check. signoff plants the four below.

| Fault | Where | Caught by |
|---|---|---|
| `layout_missing_source_via.patch` | device drawing shared by the Magic scripts (`layout/devices.tcl`), source vias left out | lvs (gm_cell configuration) |
| `layout_open_mim_top_plate.patch` | Magic script of the comparator, the sampling capacitors' top plates left open | lvs (comparator configuration) |
| `lead_cap_digits_swapped.patch` | gm_cell schematic, lead capacitors 8.1 um instead of 1.8 um a side | cell_excess_phase (gm_cell configuration) |
| `bank_units_from_one.patch` | bank generator, one unit fewer in every bit, which the model's bank steps follow | bank_step_min |
| `sar_chop_on_rising_edge.patch` | SAR, chop register on the rising edge | sar_bench |

The six `yield_*.patch` faults plant errors in the yield script (`model/trim_yield.py`): an inverted share inside the limits, twice the filter cells' Gm sigma, no node mismatch, the die's trim read on the nominal filter, the replica term taken on the die's filter, and the replica bank without its 1/sqrt(2). pytest (`tests/test_yield_faults.py`) applies each to a copy of the model package and checks that the known-answer tests of `tests/test_yield_statistics.py` fail on it and pass on the clean copy.

## Use

You need ngspice 45 with XSPICE and d_cosim, Verilator, Magic, the SKY130 PDK under `PDK_ROOT`, Python 3 with numpy, scipy and pytest (matplotlib for `doc/plot_response.py`, and KLayout's Python for `doc/plot_layout.py`), and `signoff`, the project's sign-off tool. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`).

```
make            # builds the SAR for d_cosim, draws the gm_cell and the comparator and runs the calibration bench at typical
make test       # pytest, then signoff run on every configuration in signoff/
make layout     # draws and extracts the gm_cell and the comparator (build/layout/)
make mismatch   # 20 mismatch dies at tt and 5 each at ss_hot and ff_cold, outside CI (JOBS=2 by default)
make crossings  # the block benches at the crossings of the corners, outside CI
make sar_flow   # the SAR through OpenROAD-flow-scripts on sky130hd (build/flow)
make yield      # 1000 model dies a corner, spreads from the mismatch samples of the block benches, outside CI
make linearity  # the model's HD3 and IM3 against amplitude, beside the hd3, im3 and noise benches, outside CI
make noise_breakdown  # the noise of the filter at tt by cell position and device role, on the schematic cells
```

`make` prints the trim code and the trimmed response (`f3db_mhz`, `gd_dev_pct`, `power_mw`) of the nominal die at tt, and leaves out the mismatch samples, which `make mismatch` runs. The drawing needs Magic with the sky130A technology under `PDK_ROOT`. `make sar_flow` needs OpenROAD-flow-scripts under `FLOW_HOME` with Yosys and OpenROAD, and prints the routed SAR's violations and its worst setup and hold slack (see the SAR flow note).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file. Leaf blocks are listed as cells in `signoff/santrimfilter.toml`, and the parents (biquad, filter, replica, santrimfilter) are included by the benches. Files that a script writes name their generator on their first line. |
| layout/ | `gm_cell.tcl` and `comparator.tcl`, the Magic scripts that draw the gm_cell and the comparator, `devices.tcl`, the grid, wires and device units that both source, `merge_fingers.py`, which merges the fingers of their extracted netlists for the benches, and `add_wells.py`, which adds the follower wells' junctions to that netlist. |
| rtl/ | `sar_cal.sv`, the calibration SAR, and `sar_cal_cosim.sv`, its wrapper with one input and one output vector for d_cosim. |
| flow/ | `sar_flow.py`, which runs the SAR through OpenROAD-flow-scripts on sky130hd and reads its figures, with the flow's configuration, the SDC and the timing and antenna scripts. |
| benches/ | ngspice decks, one per bench, and the Python measurement code (`measure.py`, `harmonics.py`, `calibrate.py`, `cell_gm.py`, `model.py`). |
| model/ | The Python model of the filter, its replica and SAR, and the `make yield` and `make linearity` scripts. |
| signoff/ | The configurations (`santrimfilter.toml` for the whole circuit, `gm_cell.toml` and `comparator.toml` for the drawn cells), the locked limits and the pending list. |
| crossings/ | The configuration of the crossings and the script that writes their tables. |
| doc/ | The design review table and a note for each block, with its design failures. |
| tests/ | pytest tests of the measurement and netlist code, the SAR testbench and reset test in Icarus (`tests/sar/`), and the planted faults (`tests/faults/`). |
