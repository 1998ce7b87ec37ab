# santrimfilter

santrimfilter is a calibrated fourth-order equiripple linear-phase Gm-C lowpass channel filter with a -3 dB frequency of 10 MHz, in SKY130. It sits between the down-conversion mixer and the ADC of an IEEE 802.11a/g direct-conversion receiver. Every transconductor is a super-source-follower degenerated cell whose small cross-coupled positive feedback cancels the follower's residual source impedance, so the input reaches the res_high_po degeneration almost unchanged and Gm follows 1/R. The cell's feedback devices and copies are degenerated on one resistor unit, which keeps its noise low and sets its current ratios by unit counts. Each biquad holds three cells and a res_high_po resistor of about 1/Gm that damps its first node, and the high-Q biquad comes first. The transconductor is drawn in Magic and simulated from its extracted layout. The integrating capacitors are 5-bit binary-weighted cap_mim_m3_1 banks. At start-up a replica integrator, a StrongARM comparator and a SystemVerilog SAR trim every bank to the nearest code, so the passband is right on every die.

```
          +------------- filter (always on) ----------------------------------+
 inp/inn  |  +---- biquad 1, Q 1.07 -----+   +---- biquad 2, Q 0.56 -----+     |   outp/outn
 -------->|--| gm1 R_d gm3 gm4  C1a C2a  |-->| gm1 R_d gm3 gm4  C1b C2b  |--> out_buffer --> 2 pF/side
          |  +----------------^----------+   +----------------^----------+     |
          +-------------------|-----------------------------|----------------+
                              | code[4:0] (all banks)       |
 vref --> ref_divider --> vcm, vinp/vinn, vcmr, vthp/vthn   |
 bias_ref --> one bias current per block                    |
          +---- calibration (powered down after done) ------|----------------+
          |  rep_switch (chopped) --> gm_cell --> cap_bank (2 x C1b) + half unit --> comparator --> comp
          +-------------------------------------------------------------------+
 clk, rst_n --> sar_cal (SystemVerilog) --> code[4:0], rep_rst, rep_int, chop, strobe, rep_half, cal_pd, done
```

## Results

Every figure below comes from the whole `signoff run` of both configurations on 2026-12-24 inside the `.ci/run` of a clean clone of this tree (8 cores). The gm_cell is the drawn cell, extracted by Magic with capacitance only and simulated with its fingers merged; every other block is on its schematic with junction areas and estimated wire loads. "Worst" is the worst corner of the row, with the typical figure beside it. CI repeats the same run on every landing.

| Row | Limit | Worst (corner) | tt | Status |
|---|---|---|---|---|
| f3db_trimmed_tt, -3 dB after calibration | 9.5 to 10.5 MHz | 10.032 MHz (tt, code 12) | 10.032 | met |
| f3db_trimmed, every corner | 9.5 to 10.5 MHz | 9.781 MHz (ss_cold, code 4); ss_hot 10.157 (code 2), ff_cold 9.943 (code 27) | 10.032 | met |
| f3db_trimmed_mismatch, 5 samples | 9.5 to 10.5 MHz | 10.369 MHz (tt sample 2) | 9.939 to 10.369 | met |
| f3db_untrimmed, middle code (stretch) | reported | 6.999 to 12.263 MHz (ss_hot, ff_cold) | 9.165 | reported |
| group_delay, DC to 7 MHz | at most 8% | 3.102% (ss_hot) | 2.061 | met |
| replica_swing | at least 0.5 V | 0.510 V (ss_cold) | 0.522 | met |
| power | at most 5.5 mW | 5.006 mW (tt) | 5.006 | met |
| hd3, 1 MHz 0.5 Vpp | at most -42 dBc | -53.36 dBc (ss_hot) | -59.29 | met |
| hd3_stretch | at most -55 dBc | -59.29 dBc (tt) | -59.29 | met (stretch) |
| im3_stretch, 4.5 and 5.5 MHz | at most -50 dBc | -61.28 dBc (tt) | -61.28 | met (stretch) |
| cell_hd3_gain, 5 MHz 0.6 Vpp | at least 10 dB | 29.82 dB (tt, drawn cell) | 29.82 | met |
| noise, 100 kHz to 10 MHz | at most 200 uV | 369.4 uV (tt) | 369.4 | missed, pending |
| cmfb_pm, worst of five loops | at least 45 deg | 54.7 deg (ff_cold) | 55.4 | met |
| follower_pm | at least 45 deg | 62.3 deg (ff_cold) | 64.6 | met |
| ref_startup, 1 us and 1 ms ramps | at most 2 us | 1.396 us (ss_cold, 1 us ramp) | 0.725 | met |
| bank_span | at least 30% | 32.92% (ff_cold) | 33.57 | met |
| bank_step_max | at most 2.5% | 2.287% (ss_cold) | 2.238 | met |
| bank_step_min | at least 1.5% | 2.194% (ff_cold) | 2.238 | met |
| comparator_offset, sigma of 30 samples | at most 3 mV | 1.354 mV (tt) | 1.354 | met |
| model_f3db, model against transistors at codes 0, 12, 31 | at most 3% | 0.348% (ss_hot) | 0.078 | met |
| sar_bench, sar_reset | 0 errors, 0 unknowns | 0 and 0 | | met |
| sar_route, sar_setup, sar_hold | 0, at least 0 ns, at least 0 ns | 0 violations, 12.027 ns (slow), 0.179 ns (fast) | | met |
| filter_startup (project row), node common mode after a ramp | at most 100 mV from vcm | 14.94 mV (ss_hot) | 5.85 | met |
| cell_gm_spread (project row, stretch), in-place Gm range of 5 samples | reported | 2.76% to 4.31% | | reported |
| replica_residue_chopped and _unchopped (project rows, stretch), 5 samples | reported | +0.10 to +0.34 mV chopped, -34.3 to +7.6 mV unchopped | | reported |
| cell_excess_phase (gm_cell configuration), 10 MHz | at most 0.2 deg | 0.153 deg (ss_hot) | 0.084 | met |

The SAR has since been changed to round to the nearest code, and the whole run above has not been repeated on it. The calibrate bench alone with the rounding search (`signoff sim`, each corner and the five mismatch samples) ends on the same codes at tt, ss_hot and ff_cold. At ss_cold it ends on code 5 at 9.503 MHz, and the five samples lie between 9.712 and 10.369 MHz. sar_bench and sar_reset give 0 and 0, and the routed SAR has 0 violations with 12.034 ns of setup and 0.187 ns of hold slack (`make sar_flow`). The SAR note has the details.

model_f3db compares the Python model, built from block benches at the same corner, with the transistor filter. The SAR rows come from Icarus and from the OpenROAD flow on sky130hd. At the bias that bias_ref gives at ss_hot (2.12 uA) the cell's excess phase in place is 0.362 degree, above the plan's 0.2 (model bench of the same run, pending). The datasheet (`doc/datasheet.md`) gives every row with its source, the trim errors and the model's yield.

The gm_cell configuration (`signoff/gm_cell.toml`) ends SIGNOFF PASS: zero DRC errors in KLayout and Magic, an LVS match in netgen, 13531 um2, and both of its planted faults caught. The santrimfilter configuration ends SIGNOFF OPEN: the only row that fails is noise, which is on the pending list, and both of its planted faults are caught. That whole `.ci/run` took 19 min 49 s on 8 cores (101 min 33 s of user CPU, 61 s of system), including the package installs. One calibrate run on the drawn cell takes about 4 minutes of wall time while the other benches share the machine.

Outside CI, `make mismatch` (30 dies) and `make crossings` (four crossings of the corners) are recorded in the filter and crossings notes. Four of the 30 dies trim above 10.5 MHz, and every crossing calibrates within the specification. `make yield` (1000 model dies a corner) and `make linearity` are recorded in the model note. In the model, 86% of the dies trim within 9.5 to 10.5 MHz at tt and 66% at ss_hot, and its HD3 is 7.5 dB more optimistic than the hd3 bench.

![Trimmed and middle-code response at tt](doc/figures/response_tt.png)

The plot is written by `doc/plot_response.py` from the calibrate bench at tt of the CI run above (drawn gm_cell, code 12).

## Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the project, and each must fail its check.

| Fault | Where | Caught by |
|---|---|---|
| `layout_missing_source_via.patch` | Magic script of the gm_cell | lvs (gm_cell configuration) |
| `lead_cap_digits_swapped.patch` | Magic script of the gm_cell, metal lead with 31 fingers instead of 13 | cell_excess_phase (gm_cell configuration) |
| `bank_units_from_one.patch` | bank generator, one unit fewer in every bit, which the model's bank steps follow | bank_step_min |
| `sar_chop_on_rising_edge.patch` | SAR, chop register on the rising edge | sar_bench |

## Use

You need ngspice 45 with XSPICE and d_cosim, Verilator, Magic, the SKY130 PDK under `PDK_ROOT`, Python 3 with numpy, scipy and pytest (matplotlib for `doc/plot_response.py`, and KLayout's Python for `doc/plot_layout.py`), and `signoff`, the project's sign-off tool. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`).

```
make            # builds the SAR for d_cosim, draws the gm_cell and runs the calibration bench at typical
make test       # pytest, then signoff run on every configuration in signoff/
make layout     # draws and extracts the gm_cell (build/layout/)
make mismatch   # 20 mismatch dies at tt and 5 each at ss_hot and ff_cold, outside CI (JOBS=2 by default)
make crossings  # the block benches at the crossings of the corners, outside CI
make sar_flow   # the SAR through OpenROAD-flow-scripts on sky130hd (build/flow)
make yield      # 1000 model dies a corner, spreads from the mismatch samples of the block benches, outside CI
make linearity  # the model's HD3 and IM3 against amplitude, beside the hd3, im3 and noise benches, outside CI
```

`make` prints the trim code and the trimmed response (`f3db_mhz`, `gd_dev_pct`, `power_mw`) of the nominal die at tt, and leaves out the mismatch samples, which `make mismatch` runs. The drawing needs Magic with the sky130A technology under `PDK_ROOT`. `make sar_flow` needs OpenROAD-flow-scripts under `FLOW_HOME` with Yosys and OpenROAD, and prints the routed SAR's violations and its worst setup and hold slack (see the SAR flow note).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file. Leaf blocks are listed as cells in `signoff/santrimfilter.toml`, and the parents (biquad, filter, replica, santrimfilter) are included by the benches. Files that a script writes name their generator on their first line. |
| layout/ | `gm_cell.tcl`, the Magic script that draws the gm_cell, `merge_fingers.py`, which merges the fingers of its extracted netlist for the filter benches, and `add_wells.py`, which adds the follower wells' junctions to that netlist. |
| rtl/ | `sar_cal.sv`, the calibration SAR, and `sar_cal_cosim.sv`, its wrapper with one input and one output vector for d_cosim. |
| flow/ | `sar_flow.py`, which runs the SAR through OpenROAD-flow-scripts on sky130hd and reads its figures, with the flow's configuration, the SDC and the timing and antenna scripts. |
| benches/ | ngspice decks, one per bench, and the Python measurement code (`measure.py`, `harmonics.py`, `calibrate.py`, `cell_gm.py`, `model.py`). |
| model/ | The Python model of the filter, its replica and SAR, and the `make yield` and `make linearity` scripts. |
| signoff/ | The configurations (`santrimfilter.toml` for the whole circuit, `gm_cell.toml` for the drawn cell), the locked limits and the pending list. |
| crossings/ | The configuration of the crossings and the script that writes their tables. |
| doc/ | The design review table and a note for each block, with its design failures. |
| tests/ | pytest tests of the measurement and netlist code, the SAR testbench and reset test in Icarus (`tests/sar/`), and the planted faults (`tests/faults/`). |
