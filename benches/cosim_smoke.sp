DORSAP controller through d_cosim, smoke test

.param dvdd = 1.8
.param vin = 0.1234
.param coarse = floor((vin + 0.8) / 0.05)
.param vres = 8 * (vin + 0.8 - coarse * 0.05 - 0.025)

* clock and reset through their source impedance
vclk clk_source 0 pulse(0 {dvdd} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
cclk clk 0 20f
vrst rst_source 0 pwl(0 0 32n 0 32.1n {dvdd})
rrst rst_source rst_n 1k
crst rst_n 0 20f
vcal cal_source 0 {dvdd}
rcal cal_source cal_en 1k
ccal cal_en 0 20f

* behavioural comparators on the ideal transfer with both dithers
* Stage 2 takes the stage-1 dither of 25 mV as it was when trk2 fell,
* since dp and dm fall at c1 rise, before its SAR ends.
bdac1 dac1 0 v = -0.8 + 0.05 * (16 * v(b1_4) + 8 * v(b1_3) + 4 * v(b1_2) + 2 * v(b1_1) + v(b1_0)) / {dvdd}
+ + 0.025 * v(hb) / {dvdd}
bcomp1 comp1_source 0 v = {dvdd} * 0.5 * (1 + tanh((v(dac1) - {vin}) / 1m))
rcomp1 comp1_source comp1 1k
ccomp1 comp1 0 20f
bdac2 dac2 0 v = -0.4 + 0.0125 * (32 * v(b2_5) + 16 * v(b2_4) + 8 * v(b2_3) + 4 * v(b2_2)
+ + 2 * v(b2_1) + v(b2_0)) / {dvdd}
bsign sign 0 v = (v(dp) - v(dm)) / {dvdd}
shold sign held trk2 0 track
chold held 0 1p
.model track sw(vt = {dvdd / 2} vh = 0 ron = 1 roff = 1e12)
bresidue residue 0 v = {vres} + 0.025 * v(held) + 0.0125 * (4 * v(sd2) + 2 * v(sd1) + v(sd0)) / (8 * {dvdd})
bcomp2 comp2_source 0 v = {dvdd} * 0.5 * (1 + tanh((v(dac2) - v(residue)) / 1m))
rcomp2 comp2_source comp2 1k
ccomp2 comp2 0 20f

* controller
ain [clk rst_n comp1 comp2 cal_en] [clk_d rst_n_d comp1_d comp2_d cal_en_d] bridge_in
actrl [clk_d rst_n_d comp1_d comp2_d cal_en_d]
+ [sh1_d trk1_d b1_4_d b1_3_d b1_2_d b1_1_d b1_0_d hb_d dp_d dm_d clk1_d rst_d sh2_d trk2_d
+ b2_5_d b2_4_d b2_3_d b2_2_d b2_1_d b2_0_d sd2_d sd1_d sd0_d clk2_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d df2_d df1_d df0_d valid_d ovr_d] control
aout [sh1_d trk1_d b1_4_d b1_3_d b1_2_d b1_1_d b1_0_d hb_d dp_d dm_d clk1_d rst_d sh2_d trk2_d
+ b2_5_d b2_4_d b2_3_d b2_2_d b2_1_d b2_0_d sd2_d sd1_d sd0_d clk2_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d df2_d df1_d df0_d valid_d ovr_d]
+ [sh1 trk1 b1_4 b1_3 b1_2 b1_1 b1_0 hb dp dm clk1 rst sh2 trk2
+ b2_5 b2_4 b2_3 b2_2 b2_1 b2_0 sd2 sd1 sd0 clk2
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 df2 df1 df0 valid ovr] bridge_out

.model bridge_in adc_bridge(in_low = {dvdd / 2} in_high = {dvdd / 2} rise_delay = 10p fall_delay = 10p)
.model control d_cosim(simulation = "build/logic/dorsap_cosim.so" delay = 10p)
.model bridge_out dac_bridge(out_low = 0 out_high = {dvdd} out_undef = {dvdd / 2}
+ input_load = 1f t_rise = 100p t_fall = 100p)

* driver inputs, stand-in loads
csh1 sh1 0 5f
ctrk1 trk1 0 5f
cb14 b1_4 0 5f
cb13 b1_3 0 5f
cb12 b1_2 0 5f
cb11 b1_1 0 5f
cb10 b1_0 0 5f
chb hb 0 5f
cdp dp 0 5f
cdm dm 0 5f
cclk1 clk1 0 5f
crst_line rst 0 5f
csh2 sh2 0 5f
ctrk2 trk2 0 5f
cb25 b2_5 0 5f
cb24 b2_4 0 5f
cb23 b2_3 0 5f
cb22 b2_2 0 5f
cb21 b2_1 0 5f
cb20 b2_0 0 5f
csd2 sd2 0 5f
csd1 sd1 0 5f
csd0 sd0 0 5f
cclk2 clk2 0 5f

.control
set num_threads = 1
option noinit
save sh1 trk1 clk1 rst trk2 dp dm valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 df2 df1 df0
tran 20p 1100n

* edges of the third conversion, whose c0 rise is at 445 ns
let failed = 0
let start = 445n
let period = 10n
foreach line sh1 trk1 clk1 rst trk2
  let up = -1
  let down = -1
  meas tran up when v($line) = 0.9 rise = 1 td = 446n
  strcmp other "$line" "clk1"
  if up > 0
    if $other = 0
      meas tran down when v($line) = 0.9 fall = 5 td = $&up
    else
      meas tran down when v($line) = 0.9 fall = 1 td = $&up
    end
  end
  if up < 0 | down < 0
    echo "$line: edge missing"
    let failed = 1
  else
    let up_cycle = (up - start) / period
    let down_cycle = (down - start) / period
    echo "$line rises at $&up s (cycle $&up_cycle), falls at $&down s (cycle $&down_cycle)"
  end
end

* one of dp and dm high at the stage-2 sampling of the second conversion
let lines = (v(dp) gt 0.9) + (v(dm) gt 0.9)
let dither = -1
meas tran dither find lines at = 446n
if dither ne 1
  echo "$&dither of dp and dm high at 446 ns, expected one"
  let failed = 1
end

* d, df and valid at c14 + 5 ns of each conversion
* (vin + 0.8 V) / 1.5625 mV is 590.976. With the stage-2 dither the fine
* value lies up to one step below it, 590 to 590.875 ({d, df} 4724 to 4731),
* and d is 590 or 591.
let code = (v(d9) gt 0.9) * 512 + (v(d8) gt 0.9) * 256 + (v(d7) gt 0.9) * 128
+ + (v(d6) gt 0.9) * 64 + (v(d5) gt 0.9) * 32 + (v(d4) gt 0.9) * 16
+ + (v(d3) gt 0.9) * 8 + (v(d2) gt 0.9) * 4 + (v(d1) gt 0.9) * 2 + (v(d0) gt 0.9)
let fine = code * 8 + (v(df2) gt 0.9) * 4 + (v(df1) gt 0.9) * 2 + (v(df0) gt 0.9)
let valid_level = v(valid) gt 0.9
let when = 190n
while when < 1100n
  let dcode = -1
  let dfine = -1
  let dvalid = -1
  meas tran dcode find code at = $&when
  meas tran dfine find fine at = $&when
  meas tran dvalid find valid_level at = $&when
  echo "at $&when s: d = $&dcode, fine code = $&dfine, valid = $&dvalid"
  if when > 300n & ((dcode ne 590 & dcode ne 591) | dfine < 4724 | dfine > 4731 | dvalid ne 1)
    let failed = 1
  end
  let when = when + 200n
end

if failed
  echo "cosim smoke test failed"
  quit 1
end
echo "cosim smoke test passed"
quit 0
.endc

.end
