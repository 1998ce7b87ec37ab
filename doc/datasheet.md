# santrimfilter datasheet

santrimfilter is a fourth-order equiripple linear-phase Gm-C lowpass channel filter for the baseband of an IEEE 802.11a/g direct-conversion receiver, in SKY130. It takes the mixer's differential output at 1.10 V common mode and drives the ADC's 2 pF a side. Its -3 dB frequency is 10 MHz after trim, and its group delay is flat to a few percent across the 7 MHz of the occupied channel.

Two biquads of four identical transconductors each set the response. Every transconductor is a super-source-follower degenerated cell: an nfet_01v8_lvt follower drives each end of a res_high_po degeneration resistor, and a small cross-coupled positive feedback cancels the follower's remaining source impedance, so Gm follows 1/R. The integrating capacitors are 5-bit binary-weighted cap_mim_m3_1 banks, one on each side of every node. At start-up a replica integrator, a StrongARM comparator and a SystemVerilog SAR choose one code for every bank, rounding to the nearest code, so the passband lands on 10 MHz on every die. The calibration blocks are then powered down, and the filter runs with the code held.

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
          |  rep_switch (chopped) --> gm_cell --> cap_bank (2 banks) + half unit --> comparator --> comp
          +-------------------------------------------------------------------+
 clk, rst_n --> sar_cal (SystemVerilog) --> code[4:0], rep_rst, rep_int, chop, strobe, rep_half, cal_pd, done
```

## Sources of the figures

Every figure below names where it comes from:

| Source | Meaning |
|---|---|
| extracted | The gm_cell as drawn by `layout/gm_cell.tcl`, extracted by Magic with capacitance only and its fingers merged, in the whole circuit. Every other block is on its schematic, with junction areas and estimated wire loads. Every filter testbench runs this way. |
| schematic | A block testbench that holds no gm_cell (bank, comparator, reference). |
| model | The Python model of `model/`, with its parameters from block testbenches at the same corner. |
| logic | The SAR in Icarus or in the OpenROAD flow. |

The run is named beside each table. "CI run" is the whole `signoff run` of both configurations inside `.ci/run` on a clean clone of this tree (8 cores), made on 2026-12-24. It took 19 min 49 s of wall time.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| inp, inn | in | 1.10 V common mode, 0.5 Vpp differential full scale | Signal from the mixer. The testbenches drive it through 200 ohm a side. |
| outp, outn | out | source followers of the out_buffer, 0.5 Vpp differential | To the ADC, 2 pF a side. |
| vref | in | 1.20 V | Reference, through 100 ohm. It sets vcm and every calibration level by resistor ratios. |
| clk | in | 20 MHz, 50% duty, 1.8 V logic | Needed during calibration only. |
| rst_n | in | logic | Low holds the SAR in reset. Rising starts a calibration. It must not rise on a rising clock edge, because the SAR has no reset synchroniser. |
| done | out | logic | High once the code is held and the calibration blocks are powered down. |
| code[4:0] | out | logic | The trim code, for test. 10000 while in reset. |
| vdd, vss | supply | 1.62 to 1.98 V | |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Input common mode | 1.10 V |
| Load | 2 pF a side |
| Signal corners judged | tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high), ss_hot (ss, 1.62 V, 85 C, high), ff_cold (ff, 1.98 V, -20 C, low) |

ss_hot and ff_cold bound the RC spread that the trim must cover, and ss_cold sets the headroom. `make crossings` adds four more combinations outside CI (doc/notes/crossings.rst).

## Calibration

Raise rst_n with clk running. The SAR powers up the replica and the comparator (cal_pd falls) and holds the replica bank in reset for 64 periods (3.2 us), which covers the reference's start-up and the replica's settling. It then runs five bit steps of four periods, MSB first, starting from code 10000, and one rounding step. In each step the replica bank is reset to vcmr, the replica cell integrates vinp - vinn = 0.18 V onto two copies of the C1a bank for exactly one period, its input and output connections are swapped at mid-window (chopping, so the cell's offset cancels), and the comparator is strobed on the edge that closes the window. A replica swing above vthp - vthn = 0.54 V means Gm/C is too high, so the trial bit is kept. The bit steps end on the last code below the crossing. The rounding step repeats the comparison at that code with a half-unit trial capacitor (one C1a unit a side) added to the replica alone, and raises the code by one, up to 31, if the swing still exceeds the threshold. The code is then the nearest one to the crossing, within plus or minus half a step at every code. After the sixth step the code is held, cal_pd rises and done rises, 88 periods (4.4 us) after rst_n.

| Edge of clk after rst_n rises | Action |
|---|---|
| 1 | cal_pd falls, rep_rst rises, the wait starts |
| 65 + 4s (s = 0 to 5) | rep_rst falls, rep_int rises (window opens) |
| falling edge after 65 + 4s | chop rises |
| 66 + 4s | rep_int falls, strobe rises |
| 68 + 4s (s = 0 to 4) | the trial bit takes the comparator's decision |
| 84 | rep_half rises for the rounding step |
| 88 | the code rises by one if the comparator is still high (not past 31), rep_half falls, cal_pd and done rise |

The whole sequence is checked in ngspice with the SAR co-simulated (calibrate testbench, every corner), and the SAR's timing by the Icarus testbench (sar_bench, crossings either side of the half step at every code and at both ends, reset mid-search and in the rounding step, a comparator that never or always trips).

## Performance

Every row of the specification, with its limit. "Worst" is the worst corner, "tt" the typical figure.

| Row | Limit | tt | Worst (corner) | Source | Status |
|---|---|---|---|---|---|
| f3db_trimmed_tt | 9.5 to 10.5 MHz | 10.032 MHz (code 12) | | extracted, CI run | met |
| f3db_trimmed | 9.5 to 10.5 MHz | 10.032 MHz | 9.503 MHz (ss_cold, code 5) | extracted, signoff sim calibrate at each corner | met |
| f3db_trimmed_mismatch, 5 samples | 9.5 to 10.5 MHz | 9.712 to 10.369 MHz | 10.369 MHz (sample 2) | extracted, signoff sim calibrate | met |
| f3db_untrimmed, middle code (stretch) | reported | 9.165 MHz | 6.999 (ss_hot) to 12.263 MHz (ff_cold) | extracted, CI run | reported |
| group_delay, DC to 7 MHz | at most 8% | 2.061% | 3.102% (ss_hot) | extracted, CI run | met |
| replica_swing | at least 0.5 V | 0.522 V | 0.510 V (ss_cold) | extracted, CI run | met |
| power, while filtering | at most 5.5 mW | 5.006 mW | 5.006 mW (tt) | extracted, CI run | met |
| hd3, 1 MHz, 0.5 Vpp | at most -42 dBc | -59.29 dBc | -53.36 dBc (ss_hot) | extracted, CI run | met |
| hd3_stretch | at most -55 dBc | -59.29 dBc | (tt only) | extracted, CI run | met |
| im3_stretch, 4.5 and 5.5 MHz | at most -50 dBc | -61.28 dBc | (tt only) | extracted, CI run | met |
| cell_hd3_gain, 5 MHz, 0.6 Vpp | at least 10 dB | 29.82 dB | (tt only) | extracted, CI run | met |
| noise, 100 kHz to 10 MHz | at most 200 uVrms | 369.4 uVrms | (tt only) | extracted, CI run, `.noise` | not met |
| cmfb_pm, worst of five loops | at least 45 deg | 55.4 deg | 54.7 deg (ff_cold) | extracted, CI run | met |
| follower_pm | at least 45 deg | 64.6 deg | 62.3 deg (ff_cold) | extracted, CI run | met |
| ref_startup, 1 us and 1 ms ramps | at most 2 us | 0.725 us | 1.396 us (ss_cold, 1 us ramp) | schematic, CI run | met |
| bank_span | at least 30% | 33.57% | 32.92% (ff_cold) | schematic, CI run | met |
| bank_step_max | at most 2.5% | 2.238% | 2.287% (ss_cold) | schematic, CI run | met |
| bank_step_min | at least 1.5% | 2.238% | 2.194% (ff_cold) | schematic, CI run | met |
| comparator_offset, sigma of 30 samples | at most 3 mV | 1.354 mV | (tt only) | schematic, CI run | met |
| model_f3db, codes 0, 12 and 31 | at most 3% | 0.078% | 0.348% (ss_hot) | model against extracted, CI run | met |
| sar_bench | 0 errors | 0 | | logic, CI run | met |
| sar_reset | 0 unknowns | 0 | | logic, CI run | met |
| sar_route | 0 violations | 0 | | logic, CI run | met |
| sar_setup, slow and fast, 5% derate | at least 0 ns | | 12.027 ns (slow) | logic, CI run | met |
| sar_hold, slow and fast, 5% derate | at least 0 ns | | 0.179 ns (fast) | logic, CI run | met |

The project's own rows:

| Row | Limit | tt | Worst (corner) | Source | Status |
|---|---|---|---|---|---|
| filter_startup, node common mode after a 1 us or 1 ms supply ramp | at most 100 mV from vcm | 5.85 mV | 14.94 mV (ss_hot) | extracted, CI run | met |
| cell_excess_phase, drawn cell alone at 10 MHz | at most 0.2 deg | 0.084 deg | 0.153 deg (ss_hot) | extracted, CI run (gm_cell configuration) | met |
| cell_gm_spread, in-place Gm range over the filter mean, 5 samples (stretch) | reported | 2.76 to 4.31% | | extracted, CI run | reported |
| replica_residue_chopped, 5 samples (stretch) | reported | +0.102 to +0.339 mV | | extracted, CI run | reported |
| replica_residue_unchopped, 5 samples (stretch) | reported | -34.26 to +7.61 mV | | extracted, CI run | reported |

![Trimmed response at every corner](figures/response_corners.png)

The plot is written by `doc/plot_corners.py` from the calibrate testbench of the CI run (extracted).

## Frequency before and after trim

Before trim the -3 dB frequency follows 1/(R C) of the kit's resistors and capacitors, so it spreads from 7.0 to 12.3 MHz over the corners at the middle code. After trim every corner lands within 9.5 to 10.5 MHz. The trimmed figures come from the calibrate bench alone with the rounding search, run by `signoff sim` at each corner, and the whole sign-off has not been repeated on it. At ss_cold the rounding search ends a code higher than the five-step search did (9.781 MHz on code 4), and 9.503 MHz is only 0.03% inside the limit until the filter nodes' padding is re-centred (SAR note).

| Corner | Middle code (16) | Trim code | Trimmed | Source |
|---|---|---|---|---|
| tt | 9.165 MHz | 12 | 10.032 MHz | extracted, signoff sim calibrate |
| ss_cold | 7.250 MHz | 5 | 9.503 MHz | extracted, signoff sim calibrate |
| ss_hot | 6.999 MHz | 2 | 10.157 MHz | extracted, signoff sim calibrate |
| ff_cold | 12.263 MHz | 27 | 9.943 MHz | extracted, signoff sim calibrate |
| tt, 5 mismatch samples | 9.031 to 9.462 MHz | 11 to 13 | 9.712 to 10.369 MHz | extracted, signoff sim calibrate |

Under mismatch the trim is not yet good enough. The replica sees its own cell and bank, but not the Gm mismatch of the eight filter cells, which the filter's sensitivities multiply. Four of 30 transistor dies of `make mismatch` (20 at tt, 5 each at ss_hot and ff_cold) trimmed above 10.5 MHz with the five-step search (filter note), and `make mismatch` has not been run with the rounding search. The model's 1000 dies a corner (`make yield` with the rounding search, model note) agree:

| Figure, 1000 model dies a corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Nominal die, code and -3 dB | 12, 10.035 MHz | 4, 9.799 MHz | 2, 10.180 MHz | 27, 9.941 MHz |
| Mean of the trimmed -3 dB | 10.036 MHz | 9.899 MHz | 10.191 MHz | 9.957 MHz |
| Sigma | 2.96% | 2.91% | 3.10% | 2.89% |
| Lowest to highest | 9.01 to 10.93 MHz | 8.84 to 10.76 MHz | 9.14 to 11.16 MHz | 8.95 to 10.93 MHz |
| Within 9.5 to 10.5 MHz | 90.7% | 89.6% | 81.4% | 92.2% |
| Dies on code 0 or 31 | 0 | 0 | 0 | 0 |

![Trim histogram of the model](figures/trim_histogram.png)

The histogram is written by `doc/plot_trim_histogram.py` from `make yield` and still shows the run on the five-step search, because it was not redrawn (model note).

## Offsets and trim errors

The swing of the replica is proportional to Gm/C, so an error in the swing, as a share of the 0.54 V threshold, is the same share of the trimmed frequency. The table gives each term before and after its correction, with its source.

| Term | Before correction | After correction | Trimmed -3 dB error (model, tt) | Source |
|---|---|---|---|---|
| Comparator offset | no correction | 1.354 mV sigma, threshold sampled on capacitors | 0.25% sigma | schematic, CI run (comparator, 30 samples) |
| Replica cell offset | unchopped residue -34.3 to +7.6 mV | chopped residue +0.10 to +0.34 mV | included in the replica cell below | extracted, CI run (replica_offset, 5 samples) |
| Divider threshold ratio | no correction | 3.000 nominal, 0.38% sigma | 0.38% sigma | model testbench, 10 samples |
| Quantisation | the five-step SAR stops below the crossing: +1.22% mean, 0.71% sigma (model, tt) | the SAR rounds to the nearest code, within half a 2.24% step at tt | +0.00% mean, 0.68% sigma | model (`make yield`) |
| Filter cells, Gm (1.10% sigma a cell) and node capacitance, which the replica cannot see | | | 2.56% sigma | model, from cell_gm and model samples |
| Replica cell, Gm, banks and offset after chopping | | | 1.12% sigma | model, from cell_gm and model samples |
| Systematic, nominal die unquantised | | | +0.28% (tt), -1.03% (ss_cold), +1.84% (ss_hot), -0.50% (ff_cold) | model |
| Total from 10 MHz | 7.0 to 12.3 MHz untrimmed | | +0.36% mean, 2.96% sigma at tt | model |

The model's other corners split the same way (model note). Every random term but the filter cells stays within the plan's budget, and that term alone takes most of the dies outside 9.5 to 10.5 MHz. The trimmed figures of the model come from one `make yield` run with the rounding search.

The model predicts the filter's -3 dB frequency at codes 0, 12 and 31 within 0.35% of the transistors at every corner (model_f3db, CI run), so its yield figures rest on the same cells, banks and replica as the transistor circuit. Its spreads are measured at tt and used at every corner.

## Linearity

The hd3 and im3 rows are met with margin on the transistors (above). HD3 against amplitude comes from the model, which takes each cell's cubic and fifth-order coefficients from a DC sweep of the extracted cell and carries the harmonic currents through the filter. The model is 7.5 dB more optimistic than the hd3 testbench at 0.5 Vpp and 4.0 dB more than the im3 testbench, so read the curve as a shape and not as a figure. The cell's distortion at 5 MHz lies 6 dB above its static curve, and the rest of the difference is not traced (model note).

![HD3 and IM3 against amplitude](figures/hd3_amplitude.png)

The plot is written by `doc/plot_hd3_amplitude.py` from `make linearity` (model at tt, against the hd3 and im3 testbenches at tt).

## Noise

The noise is an estimate from `.noise`, because ngspice has no periodic noise analysis. The noise testbench runs `.noise` on the whole filter with its buffer at the typical code, integrates the input-referred density from 100 kHz to 10 MHz and gives 369.4 uVrms at tt (extracted, CI run), against a limit of 200 uVrms. It is not met. The cell's noise factor is 20 against the 5 of the plan, because the devices that carry the signal's DC run near gm/Id 10 with no degeneration in the 0.37 V left at the top of the swing. Three designs are recorded in the gm_cell note. The best reached 242 uVrms but let Gm fall to 195 uS at ss_hot, outside the trim range, so it was not taken.

## Layout

![gm_cell layout](figures/gm_cell_layout.png)

The gm_cell with its CMFB is drawn by `layout/gm_cell.tcl` with the kit's device generators in Magic. The input followers and the degeneration resistors are common-centroid, and the copy pairs are interdigitated with dummies. It has zero DRC errors in KLayout and Magic, matches its schematic in netgen and takes 13531 um2 (gm_cell configuration, CI run). The plot is written by `doc/plot_layout.py`.

![Routed SAR](figures/sar_layout.png)

The SAR is synthesised by Yosys and placed and routed by the stock OpenROAD flow on sky130_fd_sc_hd, in a die of 67.6 um a side with 151 cells. It routes with no DRC or antenna violation, and its worst slack with a 5% derate is 12.03 ns for setup (ss_n40C_1v60) and 0.18 ns for hold (ff_n40C_1v95) (sar_flow, CI run). The plot is written by `doc/plot_sar_layout.py`.

## Figures not met

| Figure | Best | Limit | Reason |
|---|---|---|---|
| noise | 369.4 uVrms (tt) | 200 uVrms | The cell's noise factor is 20. Of three recorded designs the best gave 242 uVrms and took Gm out of the trim range at ss_hot. |
| Trim under mismatch, 30 dies | 26 of 30 within 9.5 to 10.5 MHz | every die | Each output copy's mismatch against its feedback device moves a filter cell's Gm away from the replica's (filter note). The five samples of the row are met. |
| Trim yield in the model, 1000 dies a corner | 91.1% (ff_cold) to 65.7% (ss_hot) within 9.5 to 10.5 MHz | every die | The same cause. The replica against the filter gives 2.8% sigma of the trimmed frequency (model note). |
| Excess phase of the cell in place | 0.362 deg at ss_hot with bias_ref's 2.12 uA | 0.2 deg | The reference's current falls at ss_hot and the follower slows. The cell alone at 2.5 uA meets it (0.153 deg), and the trimmed rows at ss_hot are met (gm_cell note). |
| Model HD3 and IM3 | 7.5 dB and 4.0 dB more optimistic than the transistors | stand in for the transistor figures | Not traced beyond the cell's dynamic distortion (model note). The transistor rows are met. |
| Replica slope at ss_hot | 7.4% slow over the first 0.1 V | 1% | A turn-on transient of the replica window, not traced. Above 0.2 V the ramp is linear to 1.01% at every corner. |
| gm_cell swing at ff_cold | clips at 0.6 Vpp | linear to 0.6 Vpp | The branch peak at 0.6 Vpp reaches the whole branch current. Every row is at 0.5 Vpp and met. |

## Reproducing the figures

```
make            # the calibration of the nominal die at tt
make test       # pytest, then signoff run on both configurations (the CI run)
make mismatch   # 20 dies at tt and 5 each at ss_hot and ff_cold
make crossings  # the block testbenches at four crossings of the corners
make yield      # the model's 1000 dies at each corner
make linearity  # the model's HD3 against amplitude and IM3
```

`signoff run` ends with its verdict, and only SIGNOFF PASS is signed off.
