* dorsap top level: both stages, bias, and the controller behind its bridges
.subckt dorsap vdd vss inp inn vrefp vrefn vcm clk rst_n cal_en d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 df2 df1 df0 valid ovr
xbias vdd vss ibias bias
x1 vdd vss inp inn vrefp vrefn vcm ibias trk1 b1_4 b1_3 b1_2 b1_1 b1_0 hb dp dm sh1 rst clk1 c1p c1n outp outn stage1
x2 vdd vss outp outn vrefp vrefn vcm trk2 sh2 b2_5 b2_4 b2_3 b2_2 b2_1 b2_0 sd2 sd1 sd0 clk2 c2p c2n stage2

* controller through d_cosim; first node of each vector is its msb
ain [clk rst_n c1p c2p cal_en] [clk_d rst_n_d c1p_d c2p_d cal_en_d] dorsap_adc
actrl [clk_d rst_n_d c1p_d c2p_d cal_en_d]
+ [sh1_d trk1_d b1_4_d b1_3_d b1_2_d b1_1_d b1_0_d hb_d dp_d dm_d clk1_d rst_d sh2_d trk2_d
+ b2_5_d b2_4_d b2_3_d b2_2_d b2_1_d b2_0_d sd2_d sd1_d sd0_d clk2_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d df2_d df1_d df0_d valid_d ovr_d] dorsap_logic
aout [sh1_d trk1_d b1_4_d b1_3_d b1_2_d b1_1_d b1_0_d hb_d dp_d dm_d clk1_d rst_d sh2_d trk2_d
+ b2_5_d b2_4_d b2_3_d b2_2_d b2_1_d b2_0_d sd2_d sd1_d sd0_d clk2_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d df2_d df1_d df0_d valid_d ovr_d]
+ [sh1 trk1 b1_4 b1_3 b1_2 b1_1 b1_0 hb dp dm clk1 rst sh2 trk2
+ b2_5 b2_4 b2_3 b2_2 b2_1 b2_0 sd2 sd1 sd0 clk2
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 df2 df1 df0 valid ovr] dorsap_dac

* bridges with explicit delays, since xspice defaults to 1 ns
.model dorsap_adc adc_bridge(in_low = {dvdd/2} in_high = {dvdd/2} rise_delay = 10p fall_delay = 10p)
.model dorsap_logic d_cosim(simulation = "$ROOT/build/logic/dorsap_cosim.so" delay = 10p)
.model dorsap_dac dac_bridge(out_low = 0 out_high = {dvdd} out_undef = {dvdd/2}
+ input_load = 1f t_rise = 100p t_fall = 100p)

* estimated wire loads on the logic lines
CWL1 sh1 vss 5f
CWL2 trk1 vss 10f
CWL3 rst vss 5f
CWL4 sh2 vss 5f
CWL5 trk2 vss 10f
CWL6 clk1 vss 5f
CWL7 clk2 vss 5f
.ends dorsap
