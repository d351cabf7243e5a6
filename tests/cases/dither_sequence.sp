controller through d_cosim on the converter deck's clock, reset and calibration enable
.include setup.inc

* the dither bits come from the controller's lfsr alone, so both comparators stay low
vcomp comp 0 0

ain [clk rst_n comp comp cal_en] [clk_d rst_n_d comp1_d comp2_d cal_en_d] sequence_adc
actrl [clk_d rst_n_d comp1_d comp2_d cal_en_d]
+ [sh1_d trk1_d b1_4_d b1_3_d b1_2_d b1_1_d b1_0_d hb_d dp_d dm_d clk1_d rst_d sh2_d trk2_d
+ b2_5_d b2_4_d b2_3_d b2_2_d b2_1_d b2_0_d sd2_d sd1_d sd0_d clk2_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d df2_d df1_d df0_d valid_d ovr_d] sequence_logic
aout [dp_d dm_d sd2_d sd1_d sd0_d] [dp dm sd2 sd1 sd0] sequence_dac

.model sequence_adc adc_bridge(in_low = {dvdd/2} in_high = {dvdd/2} rise_delay = 10p fall_delay = 10p)
.model sequence_dac dac_bridge(out_low = 0 out_high = {dvdd} out_undef = {dvdd/2}
+ input_load = 1f t_rise = 100p t_fall = 100p)

cdp dp 0 5f
cdm dm 0 5f
csd2 sd2 0 5f
csd1 sd1 0 5f
csd0 sd0 0 5f

.control
set num_threads=1
save dp dm sd2 sd1 sd0
let tstop = t0 + (conversions + 1)*tconv
tran 0.1n $&tstop

* each conversion's p and s at the next c0 rise, where the deck reads its residue
let k = 0
while k < conversions
  let when = t0 + (k+1)*tconv + 0.3n
  let plus = -1
  let minus = -1
  let high = -1
  let middle = -1
  let low = -1
  meas tran plus find v(dp) at=$&when
  meas tran minus find v(dm) at=$&when
  meas tran high find v(sd2) at=$&when
  meas tran middle find v(sd1) at=$&when
  meas tran low find v(sd0) at=$&when
  echo "dither $&k $&plus $&minus $&high $&middle $&low"
  let k = k + 1
end
.endc
.end
