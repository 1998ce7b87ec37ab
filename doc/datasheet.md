# santrimfilter datasheet

santrimfilter is a fourth-order equiripple linear-phase Gm-C lowpass channel filter for the baseband of an IEEE 802.11a/g direct-conversion receiver, in SKY130. It takes the mixer's differential output at 1.10 V common mode and drives the ADC's 2 pF a side. Its -3 dB frequency is 10 MHz after trim, and its group delay is flat to a few percent across the 7 MHz of the occupied channel.

Two biquads of four identical transconductors each set the response. Every transconductor is a super-source-follower degenerated cell: an nfet_01v8_lvt follower drives each end of a res_high_po degeneration resistor, and a small cross-coupled positive feedback cancels the follower's remaining source impedance, so Gm follows 1/R. The integrating capacitors are 5-bit binary-weighted cap_mim_m3_1 banks, one on each side of every node. At start-up a replica integrator, a StrongARM comparator and a SystemVerilog SAR choose one code for every bank, rounding to the nearest code, so the passband lands on 10 MHz on every die at the temperature and supply of start-up. The calibration blocks are then powered down, and the filter runs with the code held.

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

## Sources of the figures

Every figure below names where it comes from:

| Source | Meaning |
|---|---|
| extracted | The gm_cell and the comparator as drawn by `layout/gm_cell.tcl` and `layout/comparator.tcl`, extracted by Magic with capacitance only and their fingers merged, in the whole circuit, with the gm_cell's well junctions added from the drawn wells. Every other block is on its schematic, with junction areas and estimated wire loads. Every filter testbench and the comparator testbench run this way. |
| schematic | A block testbench that holds no drawn block (bank, reference). |
| model | The Python model of `model/`, with its parameters from block testbenches at the same corner. |
| logic | The SAR in Icarus or in the OpenROAD flow. |

The run is named beside each table. "CI run" is the whole `signoff run` of the three configurations inside `.ci/run` on a clean clone of this tree (8 cores), made on 2026-12-25 with the rounding search, the comparator fix, the padding re-centred on the model's trimmed means, bias_ref resized for mismatch with a PTAT share of about 60%, and the replica switches' hold load. It took 38 min 19 s of wall time.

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

The code is found at the temperature and supply of start-up and is then held, not tracked. With the code held, the -3 dB frequency falls as the die warms, because Gm follows 1/R of res_high_po, whose resistance rises with temperature. The ff_cold die, which trims to code 27 at 1.98 V and -20 C (9.883 MHz), gives 9.535 MHz with the same code at 85 C, 3.5% lower and 0.35% inside the limit. A fast die that trims a little lower, within its half step or under mismatch, therefore falls below 9.5 MHz at 85 C. Take rst_n low and raise it again to calibrate after a large change of temperature. The rows f3db_trimmed and f3db_trimmed_mismatch are judged where the die calibrates. The 85 C figure comes from the calibrate testbench's AC sweep with code 27 held, run once outside CI at ff, 1.98 V and 85 C with low resistors and capacitors (extracted, on the circuit of the CI run).

## Performance

Every row of the specification, with its limit. "Worst" is the worst corner, "tt" the typical figure.

| Row | Limit | tt | Worst (corner) | Source | Status |
|---|---|---|---|---|---|
| f3db_trimmed_tt | 9.5 to 10.5 MHz | 9.955 MHz (code 12) | | extracted, CI run | met |
| f3db_trimmed | 9.5 to 10.5 MHz | 9.955 MHz | 9.883 MHz (ff_cold, code 27) | extracted, CI run | met |
| f3db_trimmed_mismatch, 5 samples | 9.5 to 10.5 MHz | 9.792 to 10.394 MHz | 10.394 MHz (sample 4, code 11) | extracted, CI run | met |
| f3db_untrimmed, middle code (stretch) | reported | 9.096 MHz | 6.906 (ss_hot) to 12.201 MHz (ff_cold) | extracted, CI run | reported |
| group_delay, DC to 7 MHz | at most 8% | 1.993% | 3.422% (ss_hot) | extracted, CI run | met |
| replica_swing | at least 0.5 V | 0.519 V | 0.5155 V (ss_hot) | extracted, CI run | met |
| power, while filtering | at most 5.5 mW | 5.021 mW | 5.021 mW (tt) | extracted, CI run | met |
| hd3, 1 MHz, 0.5 Vpp, each corner's trimmed code | at most -42 dBc | -59.38 dBc | -51.44 dBc (ss_cold, code 3) | extracted, CI run | met |
| hd3_stretch | at most -55 dBc | -59.38 dBc | (tt only) | extracted, CI run | met |
| im3_stretch, 4.5 and 5.5 MHz | at most -50 dBc | -61.41 dBc | (tt only) | extracted, CI run | met |
| cell_hd3_gain, 5 MHz, 0.6 Vpp | at least 10 dB | 29.61 dB | (tt only) | extracted, CI run | met |
| noise, 100 kHz to 10 MHz | at most 200 uVrms | 370.4 uVrms | (tt only) | extracted, CI run, `.noise` | not met |
| cmfb_pm, worst of seven loops | at least 45 deg | 55.2 deg | 54.6 deg (ff_cold) | extracted, CI run | met |
| follower_pm | at least 45 deg | 63.4 deg | 61.4 deg (ff_cold) | extracted, CI run | met |
| ref_startup, 1 us and 1 ms ramps | at most 2 us | 1.121 us | 1.425 us (ss_cold and ss_hot, 1 us ramp) | schematic, CI run | met |
| bank_span, one bank's capacitance at codes 0 and 31 against code 16, the smaller change | at least 30% | 33.57% | 32.92% (ff_cold) | schematic, CI run | met |
| bank_step_max, one bank's capacitance step per code, relative to code 16 | at most 2.5% | 2.238% | 2.287% (ss_cold) | schematic, CI run | met |
| bank_step_min, one bank's capacitance step per code, relative to code 16 | at least 1.5% | 2.238% | 2.194% (ff_cold) | schematic, CI run | met |
| comparator_offset, sigma of 30 samples | at most 3 mV | 1.877 mV | (tt only) | extracted, CI run | met |
| model_f3db, codes 0, 12 and 31 | at most 3% | 0.080% | 0.425% (ss_hot) | model against extracted, CI run | met |
| sar_bench | 0 errors | 0 | | logic, CI run | met |
| sar_reset | 0 unknowns | 0 | | logic, CI run | met |
| sar_route | 0 violations | 0 | | logic, CI run | met |
| sar_setup, slow and fast, 5% derate | at least 0 ns | | 12.034 ns (slow) | logic, CI run | met |
| sar_hold, slow and fast, 5% derate | at least 0 ns | | 0.187 ns (fast) | logic, CI run | met |

The project's own rows:

| Row | Limit | tt | Worst (corner) | Source | Status |
|---|---|---|---|---|---|
| cmfb_replica_hold, replica cell's common-mode loop between windows, outputs off the bank | at least 45 deg | 73.9 deg | 68.7 deg (ff_cold) | extracted, CI run | met |
| filter_startup, node common mode after a 1 us or 1 ms supply ramp | at most 100 mV from vcm | 5.84 mV | 14.62 mV (ss_cold) | extracted, CI run | met |
| hd3_8m, 8 MHz, 0.5 Vpp (stretch) | reported | -59.47 dBc | -55.50 dBc (ff_cold) | extracted, CI run | reported |
| replica swing of the first strobe at the middle code, beside replica_swing | reported | 0.489 V | 0.374 V (ss_hot) to 0.649 V (ff_cold) | extracted, CI run (calibrate) | reported |
| cell_excess_phase, drawn cell alone at 10 MHz | at most 0.2 deg | 0.038 deg | 0.160 deg (ss_cold) | extracted, CI run (gm_cell configuration) | met |
| cell_excess_phase_in_place, drawn cell at bias_ref's own current | at most 0.2 deg | 0.006 deg | 0.116 deg (ss_hot) | extracted, CI run (model bench) | met |
| comparator_decide, strobe to output at 10 mV overdrive | at most 10 ns | 5.86 ns | 8.64 ns (ss_hot), 4.09 ns (ff_cold) | extracted, CI run (comparator configuration) | met |
| cell_gm_spread, in-place Gm range over the filter mean, 5 samples (stretch) | reported | 3.68 to 4.82% | | extracted, CI run | reported |
| replica_residue_chopped, 5 samples (stretch) | reported | +0.073 to +0.426 mV | | extracted, CI run | reported |
| replica_residue_unchopped, 5 samples (stretch) | reported | -16.31 to +23.41 mV | | extracted, CI run | reported |

![Trimmed response at every corner](figures/response_corners.png)

The plot is written by `doc/plot_corners.py` from the calibrate testbench of the CI run (extracted).

## Frequency before and after trim

Before trim the -3 dB frequency follows 1/(R C) of the kit's resistors and capacitors, so it spreads from 6.9 to 12.2 MHz over the corners at the middle code. After trim every corner lands within 9.5 to 10.5 MHz, with the rounding search and the padding re-centred on the corners (filter note). The bank rows above give one bank's capacitance step per code relative to code 16. The -3 dB frequency moves by more than that per code at the low codes where the slow corners trim, because each step is then a larger part of the node's capacitance (2.8% from code 4 to code 5 at ss_cold in the SAR note's runs), and the rounding search still lands within half a step.

| Corner | Middle code (16) | Trim code | Trimmed | Source |
|---|---|---|---|---|
| tt | 9.096 MHz | 12 | 9.955 MHz | extracted, CI run |
| ss_cold | 7.206 MHz | 3 | 10.047 MHz | extracted, CI run |
| ss_hot | 6.906 MHz | 2 | 9.966 MHz | extracted, CI run |
| ff_cold | 12.201 MHz | 27 | 9.883 MHz | extracted, CI run |
| tt, 5 mismatch samples | | 11 to 12 | 9.792 to 10.394 MHz | extracted, CI run |

Under mismatch the trim is not yet good enough. The replica sees its own cell and bank, but not the Gm mismatch of the eight filter cells, which the filter's sensitivities multiply. All 30 transistor dies of `make mismatch` (20 at tt, 5 each at ss_hot and ff_cold) now trim within 9.5 to 10.5 MHz, from 9.607 to 10.394 MHz, since bias_ref was resized for mismatch (filter note), but `make yield` puts 89.0% (ss_cold, ss_hot) to 89.5% (tt) of 1000 model dies a corner inside (model note).

## Trim yield

`make yield` trims 1000 model dies at each corner with the mismatch spreads measured at tt, and splits each die's error from 10 MHz into the terms below. The figures come from the model, from one `make yield` run (JOBS=6) on 2026-12-25 on a clean clone of the tree with the drawn gm_cell and comparator, the re-centred padding and bias_ref resized for mismatch with a PTAT share of about 60%. Each entry is the mean and the sigma of the term, in percent of the -3 dB frequency. The systematic error is that of the nominal die before quantisation.

| Term | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Filter cells (Gm and node capacitance) | +0.02 / 2.74 | +0.02 / 2.72 | +0.02 / 2.70 | +0.02 / 2.76 |
| Replica cell (Gm, banks and offset after chopping) | +0.08 / 1.21 | +0.08 / 1.18 | +0.08 / 1.22 | +0.08 / 1.22 |
| Divider ratio | -0.02 / 0.39 | -0.02 / 0.38 | -0.02 / 0.39 | -0.02 / 0.39 |
| Comparator offset | +0.12 / 0.35 | +0.11 / 0.34 | +0.12 / 0.36 | +0.12 / 0.36 |
| Quantisation (nearest code) | -0.00 / 0.68 | +0.04 / 0.87 | +0.00 / 0.90 | -0.01 / 0.51 |
| Systematic error | -0.16 | -0.35 | -0.43 | -0.27 |
| Mean and sigma of the trimmed frequency | 10.003 MHz / 3.14 | 9.987 MHz / 3.16 | 9.977 MHz / 3.16 | 9.991 MHz / 3.12 |
| Dies within 9.5 to 10.5 MHz | 89.5% | 89.0% | 89.0% | 89.3% |

No die ends on code 0 or 31. The spreads behind it were measured in the same run, on the schematic blocks and the drawn gm_cell and comparator at tt:

| Spread | Sigma | Source |
|---|---|---|
| Cell Gm in place (eight filter cells and the replica cell) | 1.181% | cell_gm, 10 samples |
| Divider ratio | 0.383% | model, 10 samples |
| Comparator offset | 1.877 mV (mean +0.517 mV) | comparator, 30 samples |
| Replica offset after chopping | 0.104 mV | model, 10 samples |
| Replica bank (two C1a banks) | 0.003% | model, 10 samples |
| Node capacitance at code 12 | 0.003% to 0.007% | model, 10 samples |

The filter cells dominate because the replica cannot see their Gm mismatch, and the -3 dB frequency moves by up to 1.3% for 1% of one cell (gm2, gm3 and gm4 of biquad 1, model bench). The root sum square of the eight cells' sensitivities is 2.34 at tt, which with the 1.181% sigma gives 2.76%, beside the 2.74% of the yield run. The plan asks for 99% within the limits (model note). Ten samples give each sigma to about 25%, and the 20 transistor dies of `make mismatch` at tt spread by 2.39% against the model's 3.14%.

## Figures not met

| Figure | Best | Limit | Reason |
|---|---|---|---|
| noise | 370.4 uVrms (tt) | 200 uVrms | The cell's noise factor is 20.6 at 1 MHz, while the filter's capacitors allow 5.9 (model bench at tt, model note). Of four recorded designs the fourth gave 188 uVrms with resistor damping, but its excess phase spread the trimmed frequency by about 10% over the corners. Its follower loop lags 2.1 to 2.7 degree from its wiring alone, which no MIM or metal lead follows over the corners, and a fifth design that buffered the loop to make it faster oscillates near 244 MHz (gm_cell note). |
| Trim yield in the model, 1000 dies a corner | 89.0% (ss_cold, ss_hot) to 89.5% (tt) within 9.5 to 10.5 MHz | every die | The filter cells' own Gm mismatch gives 2.70% to 2.76% sigma of the trimmed frequency (Trim yield above). |
| Replica slope at ss_hot | 7.4% slow over the first 0.1 V | 1% | The replica switches open about 1.5 ns after the window edge at 1.62 V and 85 C, and the slope then settles over about 15 ns. Above 0.2 V the ramp is linear to 1.01% at every corner (replica note). |
| gm_cell swing at ff_cold | clips at 0.6 Vpp | linear to 0.6 Vpp | The branch peak at 0.6 Vpp reaches the whole branch current. Every row is at 0.5 Vpp and met. |
| Comparator memory on the replica bank | one decision pair out of order by 0.01 mV at ss_cold | monotonic decisions | The drawn comparator keeps a trace of the previous decision. It trips within 2 mV at every other corner (comparator layout note). |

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
