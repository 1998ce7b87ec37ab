# santrimfilter

santrimfilter is a calibrated fourth-order equiripple linear-phase Gm-C lowpass channel filter with a -3 dB frequency of 10 MHz, in SKY130. It sits between the down-conversion mixer and the ADC of an IEEE 802.11a/g direct-conversion receiver. Every transconductor is a super-source-follower degenerated cell with a positive-feedback gm boost, so the input reaches the res_high_po degeneration almost unchanged and Gm follows 1/R. The integrating capacitors are 5-bit binary-weighted cap_mim_m3_1 banks. At start-up a replica integrator, a StrongARM comparator and a SystemVerilog SAR trim every bank to one code, so the passband is right on every die.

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
          |  rep_switch (chopped) --> gm_cell --> cap_bank (2 x C1a) --> comparator --> comp
          +-------------------------------------------------------------------+
 clk, rst_n --> sar_cal (SystemVerilog) --> code[4:0], rep_rst, rep_int, chop, strobe, cal_pd, done
```

## Results

Every figure below comes from the whole `signoff run signoff/santrimfilter.toml` on 2026-12-23 inside the `.ci/run` of a clean clone of this tree (8 cores), on the schematic with junction areas and estimated wire loads; no block is drawn yet, so nothing is extracted. "Worst" is the worst corner of the row, with the typical figure beside it. CI repeats the same run on every landing.

| Row | Limit | Worst (corner) | tt | Status |
|---|---|---|---|---|
| f3db_trimmed_tt, -3 dB after calibration | 9.5 to 10.5 MHz | 10.249 MHz (tt, code 13) | 10.249 | met |
| f3db_trimmed, every corner | 9.5 to 10.5 MHz | 9.705 MHz (ss_cold, code 6); ss_hot 10.204 (code 4), ff_cold 10.193 (code 27) | 10.249 | met |
| f3db_trimmed_mismatch, 5 samples | 9.5 to 10.5 MHz | 10.810 MHz (tt sample 2) | 9.415 to 10.810 | missed, pending |
| f3db_untrimmed, middle code (stretch) | reported | 7.412 to 12.630 MHz (ss_hot, ff_cold) | 9.568 | reported |
| group_delay, DC to 7 MHz | at most 8% | 1.078% (ss_cold) | 0.597 | met |
| replica_swing | at least 0.5 V | 0.515 V (ss_hot) | 0.541 | met |
| power | at most 5.5 mW | 5.070 mW (tt) | 5.070 | met |
| hd3, 1 MHz 0.5 Vpp | at most -42 dBc | -41.54 dBc (ss_hot) | -42.89 | missed, pending |
| hd3_stretch | at most -55 dBc | -42.89 dBc (tt) | -42.89 | missed (stretch) |
| im3_stretch, 4.5 and 5.5 MHz | at most -50 dBc | -40.73 dBc (tt) | -40.73 | missed (stretch) |
| cell_hd3_gain, 5 MHz 0.6 Vpp | at least 10 dB | 19.32 dB (tt, schematic; the row asks for the extracted cell) | 19.32 | met on the schematic |
| noise, 100 kHz to 10 MHz | at most 200 uV | 364.3 uV (tt) | 364.3 | missed, pending |
| cmfb_pm | at least 45 deg | 58.6 deg (ff_cold) | 60.8 | met |
| follower_pm | at least 45 deg | 69.9 deg (ff_cold) | 70.3 | met |
| ref_startup, 1 us and 1 ms ramps | at most 2 us | 1.396 us (ss_cold, 1 us ramp) | 0.725 | met |
| bank_span | at least 30% | 32.92% (ff_cold) | 33.57 | met |
| bank_step_max | at most 2.5% | 2.287% (ss_cold) | 2.238 | met |
| bank_step_min | at least 1.5% | 2.194% (ff_cold) | 2.238 | met |
| comparator_offset, sigma of 30 samples | at most 3 mV | 1.354 mV (tt) | 1.354 | met |
| model_f3db | at most 3% | not built | | pending |
| sar_bench, sar_reset | 0 errors, 0 unknowns | not built | | pending |
| sar_route, sar_setup, sar_hold | 0, at least 0 ns | not built | | pending |
| filter_startup (project row), node common mode after a ramp | at most 100 mV from vcm | 8.59 mV (ss_cold) | 1.83 | met |

The calibrate bench took 1 min 55 s of CPU for one run at tt on one thread (transient with the SAR and then the two AC sweeps, which take about 16 s). That whole `.ci/run` took 5 min 23 s on 8 cores (38 min 16 s of user CPU, 39 s of system), including the package installs. The last line of the sign-off run is SIGNOFF OPEN: every row that fails is on the pending list, together with the parts not built yet.

![Trimmed and middle-code response at tt](doc/figures/response_tt.png)

The plot is written by `doc/plot_response.py` from the timed run of the calibrate bench at tt above (schematic, code 13, the same figures as the sign-off run).

## Use

You need ngspice 45 with XSPICE and d_cosim, Verilator, the SKY130 PDK under `PDK_ROOT`, Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off tool. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`).

```
make          # builds the SAR for d_cosim and runs the calibration bench at typical
make test     # pytest, then signoff run on every configuration in signoff/
```

`make` prints the trim code and the trimmed response (`f3db_mhz`, `gd_dev_pct`, `power_mw`).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file. Leaf blocks are listed as cells in `signoff/santrimfilter.toml`, and the parents (biquad, filter, replica, santrimfilter) are included by the benches. Files that a script writes name their generator on their first line. |
| rtl/ | `sar_cal.sv`, the calibration SAR, and `sar_cal_cosim.sv`, its wrapper with one input and one output vector for d_cosim. |
| benches/ | ngspice decks, one per bench, and the Python measurement code (`measure.py`, `harmonics.py`, `calibrate.py`). |
| signoff/ | The configuration, the locked limits and the pending list. |
| doc/ | The design review table and a note for each block, with its design failures. |
| tests/ | pytest tests of the measurement code. |
