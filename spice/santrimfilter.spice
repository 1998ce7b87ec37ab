* santrimfilter top level
.subckt santrimfilter_core inp inn outp outn vref code0 code1 code2 code3 code4
+ rep_rst rep_int chop rep_half strobe cal_pd comp vdd vss

* bias and references
xbias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 vdd vdd vdd vss bias_ref
xdiv vref vcm vinp vinn vcmr vthp vthn vss ref_divider

* channel filter and ADC driver
xfilt inp inn fp fn vcm ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 code0 code1 code2 code3 code4 vdd vss filter
xbuf fp fn outp outn ib10 vdd vss out_buffer

* calibration path, powered down by cal_pd
xrep vinp vinn vcm vcmr rep_rst rep_int chop rep_half cal_pd ib9 rp rn code0 code1 code2 code3 code4 vdd vss replica
xcmp rp rn vthp vthn strobe cal_pd comp compb vdd vss comparator

* wire loads, estimated
cwfp fp vss 10f
cwfn fn vss 10f
cwcmp comp vss 5f
.ends santrimfilter_core

* The SAR runs as compiled logic through d_cosim; the deck defines the model sar_logic.
.subckt santrimfilter inp inn outp outn vref clk rst_n done code0 code1 code2 code3 code4 vdd vss
xcore inp inn outp outn vref code0 code1 code2 code3 code4 rep_rst rep_int chop rep_half strobe cal_pd comp
+ vdd vss santrimfilter_core

* logic input and output bridges
ain [comp rst_n clk] [comp_d rst_n_d clk_d] logic_in
asar [comp_d rst_n_d clk_d] [rep_half_d done_d cal_pd_d strobe_d chop_d rep_int_d rep_rst_d code4_d code3_d code2_d code1_d code0_d] sar_logic
aout [rep_half_d done_d cal_pd_d strobe_d chop_d rep_int_d rep_rst_d code4_d code3_d code2_d code1_d code0_d]
+ [rep_half done cal_pd strobe chop rep_int rep_rst code4 code3 code2 code1 code0] logic_out
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n
.ends santrimfilter
