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

RESULTS_TABLE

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
