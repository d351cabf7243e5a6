`timescale 1ns / 1ps

module tb_logic_bench;

  localparam real PERIOD       = 10.0;
  localparam real LSB          = 1.6 / 1024.0;
  localparam int  LATENCY      = dorsap_pkg::LATENCY;
  localparam int  OUTPUT_CYCLE = (4 + LATENCY) % 20;
  localparam int  WATCHDOG     = 500000;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       comp1;
  logic       comp2;
  logic       cal_en = 1'b0;
  logic       dp;
  logic       dm;
  logic [2:0] sd;
  logic       sh1;
  logic       trk1;
  logic [4:0] b1;
  logic       hb;
  logic       clk1;
  logic       rst;
  logic       sh2;
  logic       trk2;
  logic [5:0] b2;
  logic       clk2;
  logic [9:0] d;
  logic [2:0] df;
  logic       valid;
  logic       ovr;

  dorsap_ctrl dut (.*);

  bit model_running = 1'b1;

  always #(PERIOD / 2) if (model_running) clk = ~clk;

  // two more controllers, driven by their own comparators
  calibration_harness #(.SEED(4321)) production ();
  calibration_harness #(.MU_SHIFT(10), .SEED(8765)) fast ();

  // model at its nominal figures
  // The residue, OTA and comp2 offsets and the settling error move a decision
  // by at most 0.8 mV at the stage-2 input. Every input sits 0.2 LSB (2.5 mV
  // there) or more from a code edge, so the ideal code still holds.
  real vin          = 0.0;
  real slope        = 0.0;
  real track_c0     = 0.0;
  real track_c1     = 0.0;
  real track_c2     = 0.0;
  real track_c3     = 0.0;
  real track_tau    = 0.0;
  real track_tau2   = 0.0;
  real track_tau4   = 0.0;
  real track_tau6   = 0.0;
  real track_tau8   = 0.0;
  real track_delay  = 0.0;
  real ktc_noise    = 0.0;
  real dac1_bit4    = 0.8;
  real dac1_bit3    = 0.4;
  real dac1_bit2    = 0.2;
  real dac1_bit1    = 0.1;
  real dac1_bit0    = 0.05;
  real dac1_half    = 0.025;
  real comp1_offset = 0.0;
  real comp1_noise  = 0.0;
  real res_gain     = 8.0;
  real settle_error = 1e-3;
  real res_offset   = -1.5e-3;
  real ota_offset   = 0.1e-3;
  real beta         = 0.092;
  real res_noise    = 0.0;
  real ktc2_noise   = 0.0;
  real comp2_offset = 0.8e-3;
  real comp2_noise  = 0.0;
  real dac2_step    = 0.0125;
  real residue;

  dorsap_stage1 stage1 (.*);
  dorsap_stage2 stage2 (.*);

  // bookkeeping
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 40) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // conversion equations with the comp1 offset, clipped as the logic clips
  function automatic int clip(input int value, input int low, input int high);
    return value < low ? low : value > high ? high : value;
  endfunction

  function automatic int ideal_code(input real v);
    return clip($rtoi($floor((v + 0.8) / LSB)), 0, 1023);
  endfunction

  function automatic int coarse_code(input real v, input real offset);
    return clip($rtoi($floor((v + offset + 0.8) / 0.05)), 0, 31);
  endfunction

  function automatic int fine_code(input real v, input int coarse);
    real amplified;
    amplified = 8.0 * (v + 0.8 - 0.05 * coarse - 0.025);
    return clip($rtoi($floor((amplified + 0.4) / 0.0125)), 0, 63);
  endfunction

  function automatic int unclipped_code(input real v, input real offset);
    int coarse;
    coarse = coarse_code(v, offset);
    return 32 * coarse + fine_code(v, coarse) - 16;
  endfunction

  function automatic int reference_code(input real v, input real offset);
    return clip(unclipped_code(v, offset), 0, 1023);
  endfunction

  // df is 4 on every unclipped code, since g = 1 and there is no dither,
  // and 0 or 7 where the fine code clips
  function automatic int reference_fraction(input real v, input real offset);
    int code;
    code = unclipped_code(v, offset);
    return code < 0 ? 0 : code > 1023 ? 7 : 4;
  endfunction

  function automatic bit reference_overrange(input real v, input real offset);
    int fine;
    fine = fine_code(v, coarse_code(v, offset));
    return fine == 0 || fine == 63;
  endfunction

  // expected results, taken at the stage-1 sampling edge
  // The comp1 offset asked for by the stimulus is applied here, so that it
  // holds from this conversion's first decision to its last.
  real     offset_request = 0.0;
  int      code_request   = -1;
  int      expected_code[$];
  int      expected_fraction[$];
  bit      expected_over[$];
  realtime sample_time[$];
  int      checked_count   = 0;
  int      requested_count = 0;
  int      previous_code   = -1;
  int      previous_fraction = 4;
  bit      valid_expected  = 1'b0;
  realtime last_change     = 0;

  always @(negedge sh1) if (rst_n) begin
    comp1_offset = offset_request;
    if (code_request >= 0)
      expected_code.push_back(code_request);
    else if (comp1_offset < 0.025 && comp1_offset > -0.025)
      expected_code.push_back(ideal_code(vin));
    else
      expected_code.push_back(reference_code(vin, comp1_offset));
    expected_fraction.push_back(reference_fraction(vin, comp1_offset));
    expected_over.push_back(reference_overrange(vin, comp1_offset));
    sample_time.push_back($realtime);
  end

  always @(d) last_change = $realtime;

  // reset tracking
  realtime reset_time = 0;
  int      phase = -1;

  always @(negedge rst_n) begin
    reset_time = $realtime;
    phase = -1;
    valid_expected = 1'b0;
    previous_code = -1;
    expected_code.delete();
    expected_fraction.delete();
    expected_over.delete();
    sample_time.delete();
  end

  function automatic bit settled_reset();
    return $realtime - reset_time >= PERIOD;
  endfunction

  // control lines in each half cycle
  function automatic logic [7:0] expected_lines(input int c, input bit high);
    return {
      c >= 1 && c <= 3,
      c >= 1 && c <= 3 || c == 4 && high,
      c == 9 && !high || c >= 10 || c == 0,
      c >= 5 && c <= 9 && high,
      c == 0 && !high || c >= 1 && c <= 9,
      c >= 10,
      c >= 10 || c == 0 && high,
      c >= 1 && c <= 6 && high
    };
  endfunction

  function automatic string line_names(input logic [7:0] lines);
    return $sformatf("sh1 %b trk1 %b hb %b clk1 %b rst %b sh2 %b trk2 %b clk2 %b",
                     lines[7], lines[6], lines[5], lines[4],
                     lines[3], lines[2], lines[1], lines[0]);
  endfunction

  task automatic check_outputs(input bit high);
    logic [7:0] lines;
    logic [7:0] wanted;

    // Icarus 13 returns 1 from $isunknown on this concatenation with every
    // bit known, so the reduction stands in for it.
    if (settled_reset())
      check((^{sh1, trk1, b1, hb, dp, dm, clk1, rst, sh2, trk2, b2, sd, clk2, d, df, valid, ovr}) !== 1'bx,
            "output unknown after reset");
    check({dp, dm, sd} === 5'd0, "dither line high with CAL_EN low");

    if (!rst_n) begin
      if (settled_reset())
        check(sh1 === 1'b1 && rst === 1'b1 && trk1 === 1'b0 && hb === 1'b0 && clk1 === 1'b0
              && clk2 === 1'b0 && valid === 1'b0,
              $sformatf("reset state: sh1 %b rst %b trk1 %b hb %b clk1 %b clk2 %b valid %b",
                        sh1, rst, trk1, hb, clk1, clk2, valid));
      return;
    end

    check(valid === valid_expected, $sformatf("valid %b, expected %b", valid, valid_expected));
    if (phase < 0) return;

    lines  = {sh1, trk1, hb, clk1, rst, sh2, trk2, clk2};
    wanted = expected_lines(phase, high);
    check(lines === wanted, $sformatf("c%0d %s: %s, expected %s", phase, high ? "high" : "low",
                                      line_names(lines), line_names(wanted)));

    if (phase >= 1 && phase <= 3 || phase == 4 && high)
      check(b1 === 5'd0, $sformatf("c%0d: b1 %b while tracking", phase, b1));
    if (phase == 4 && !high)
      check(b1 === 5'b10000, $sformatf("c4: b1 test code %b", b1));
    if (phase == 0 && !high)
      check(b2 === 6'b100000, $sformatf("c0: b2 test code %b", b2));

    // d and df hold until the output edge
    if (phase == OUTPUT_CYCLE - 1 && !high && previous_code >= 0)
      check(d == previous_code && df == previous_fraction,
            $sformatf("d %0d df %0d changed before c%0d, expected %0d and %0d",
                      d, df, OUTPUT_CYCLE, previous_code, previous_fraction));
  endtask

  // edge counts per conversion catch extra or missing pulses
  int rises [8];
  bit counting = 1'b0;

  always @(posedge sh1)  rises[0]++;
  always @(posedge trk1) rises[1]++;
  always @(posedge hb)   rises[2]++;
  always @(posedge clk1) rises[3]++;
  always @(posedge rst)  rises[4]++;
  always @(posedge sh2)  rises[5]++;
  always @(posedge trk2) rises[6]++;
  always @(posedge clk2) rises[7]++;

  task automatic check_rises();
    int    wanted [8] = '{1, 1, 1, 5, 1, 1, 1, 6};
    string names  [8] = '{"sh1", "trk1", "hb", "clk1", "rst", "sh2", "trk2", "clk2"};
    for (int i = 0; i < 8; i++) begin
      if (counting)
        check(rises[i] == wanted[i],
              $sformatf("%s rose %0d times in one conversion, expected %0d",
                        names[i], rises[i], wanted[i]));
      rises[i] = 0;
    end
    counting = 1'b1;
  endtask

  // code, OVR and latency of the conversion sampled one frame earlier
  task automatic check_result();
    int      code;
    int      fraction;
    bit      over;
    realtime taken;

    if (expected_code.size() < 2) begin
      check(valid === 1'b0, "valid high before the first full conversion");
      return;
    end

    code     = expected_code.pop_front();
    fraction = expected_fraction.pop_front();
    over     = expected_over.pop_front();
    taken    = sample_time.pop_front();
    checked_count++;
    valid_expected = 1'b1;

    check(valid === 1'b1, "valid low after the first full conversion");
    check(ovr === over, $sformatf("ovr %b, expected %b (code %0d)", ovr, over, code));
    check(d == code, $sformatf("d %0d, expected %0d", d, code));
    check(df == fraction, $sformatf("df %0d with CAL_EN low, expected %0d (code %0d)", df, fraction, code));
    if (code != previous_code && previous_code >= 0)
      check(last_change - taken > LATENCY * PERIOD - 0.01 &&
            last_change - taken < LATENCY * PERIOD + 0.01,
            $sformatf("d changed %0.1f ns after its sampling edge, expected %0.1f ns",
                      last_change - taken, LATENCY * PERIOD));
    previous_code = code;
    previous_fraction = fraction;
  endtask

  // monitors just after each clock edge
  logic sh1_before;

  always @(posedge clk) begin
    sh1_before = sh1;
    #1;
    if (phase >= 0) phase = (phase + 1) % 20;
    if (rst_n && sh1_before === 1'b1 && sh1 === 1'b0) begin
      if (phase < 0) begin
        phase = 4;
        counting = 1'b0;
      end
      check(phase == 4, $sformatf("sh1 fell in c%0d", phase));
    end
    if (rst_n && phase == 4) check_rises();
    if (rst_n && phase == OUTPUT_CYCLE) check_result();
    check_outputs(1'b1);
  end

  always @(negedge clk) begin
    #1;
    check_outputs(1'b0);
  end

  // stimulus
  task automatic convert(input real v);
    vin = v;
    requested_count++;
    @(negedge sh1);
    #1;
    code_request = -1;
  endtask

  task automatic convert_to(input real v, input int code);
    code_request = code;
    convert(v);
  endtask

  task automatic wait_phase(input int c);
    do begin
      @(posedge clk);
      #2;
    end while (phase != c);
  endtask

  int seed = 12345;

  function automatic int random_below(input int limit);
    seed = seed * 1103515245 + 12345;
    return ((seed >>> 8) & 24'hffffff) % limit;
  endfunction

  // input at a fraction of an LSB above the bottom of a code
  function automatic real code_point(input int code, input real fraction);
    return -0.8 + (code + fraction) * LSB;
  endfunction

  // input at x volts above the stage-1 level of D1
  function automatic real coarse_point(input int coarse, input real x);
    return -0.8 + 0.05 * coarse + x;
  endfunction

  function automatic real random_fraction();
    return 0.2 + 0.6 * random_below(1000) / 1000.0;
  endfunction

  int dc_codes [8] = '{64, 216, 328, 464, 607, 708, 852, 972};
  real dc_fractions [8] = '{0.5, 24.5, 8.5, 16.5, 31.5, 4.5, 20.5, 12.5};
  real offsets [3] = '{0.0, 0.02, -0.02};

  initial begin
    // reset held from time zero, released between clock edges
    repeat (4) @(posedge clk);
    #3 rst_n = 1'b1;

    // DC levels, also with comp1 at the redundancy's 20 mV
    foreach (offsets[j]) begin
      offset_request = offsets[j];
      for (int k = 0; k < 8; k++)
        convert_to(-0.7 + 0.2 * k + dc_fractions[k] * LSB, dc_codes[k]);
    end
    offset_request = 0.0;

    // +0.1 V and -0.7 V alternate, so a D1 overwritten before the correction shows
    for (int i = 0; i < 8; i++) begin
      convert_to(0.1 + 0.5 * LSB, 576);
      convert_to(-0.7 + 0.5 * LSB, 64);
    end

    // ramps up and down through every code
    offset_request = 0.012;
    for (int code = 0; code < 1024; code++) convert(code_point(code, 0.2 + 0.6 * (code % 7) / 6.0));
    offset_request = -0.012;
    for (int code = 1023; code >= 0; code--) convert(code_point(code, 0.5));

    // every code in a scrambled order
    offset_request = 0.0;
    for (int i = 0; i < 1024; i++)
      convert(code_point((i * 389) % 1024, 0.2 + 0.6 * ((i * 7) % 11) / 10.0));

    // random codes at offsets up to 23 mV
    foreach (offsets[j]) begin
      offset_request = offsets[j];
      for (int i = 0; i < 100; i++) convert(code_point(random_below(1024), random_fraction()));
    end
    offset_request = 0.023;
    for (int i = 0; i < 100; i++) convert(code_point(random_below(1024), random_fraction()));
    offset_request = -0.023;
    for (int i = 0; i < 100; i++) convert(code_point(random_below(1024), random_fraction()));
    offset_request = 0.0;

    // clip ends, with and without OVR
    convert(code_point(0, 0.5));
    convert(code_point(1023, 0.5));
    convert(-0.9);
    convert(0.9);
    convert(-0.81);
    convert(0.81);
    convert(-0.8 - 0.0226);
    convert(0.8 + 0.0226);
    convert(-0.8 - 0.0240);
    convert(0.8 + 0.0240);
    convert(-0.86);
    convert(0.86);
    convert(code_point(512, 0.5));

    // comp1 offsets beyond the redundancy, D2 at 0 or 63 and next to them
    offset_request = 0.03;
    convert(coarse_point(9, 0.0210));
    convert(coarse_point(9, 0.0258));
    convert(coarse_point(9, 0.0273));
    offset_request = -0.03;
    convert(coarse_point(21, 0.0226));
    convert(coarse_point(21, 0.0240));
    convert(coarse_point(21, 0.0280));
    foreach (dc_fractions[k]) begin
      offset_request = 0.04;
      convert(-0.7 + 0.2 * k + dc_fractions[k] * LSB);
      offset_request = -0.04;
      convert(-0.7 + 0.2 * k + dc_fractions[k] * LSB);
    end
    offset_request = 0.0;
    convert(code_point(300, 0.5));
    convert(code_point(700, 0.5));
    repeat (2 * 20) @(posedge clk);

    // reset in the middle of the stage-1 SAR
    wait_phase(7);
    rst_n = 1'b0;
    repeat (5) @(posedge clk);
    #4 rst_n = 1'b1;
    for (int i = 0; i < 20; i++)
      convert(i % 2 ? code_point(1000 - i, 0.5) : code_point(20 + i, 0.5));
    repeat (2 * 20) @(posedge clk);

    check(expected_code.size() <= 1, "conversions left unchecked");
    check(dut.gain == dut.GAIN_ONE, "g moved with CAL_EN low");
    model_running = 1'b0;

    calibrate();
    finish_test();
  end

  // calibration, with the controllers' own comparators
  real fine_points [6] = '{4.3, 12.61, 27.5, 32.0, 41.87, 59.2};
  int  coarse_points [6] = '{0, 3, 15, 16, 28, 31};
  real scales [2] = '{1.08, 0.93};

  task automatic calibrate();
    real early;
    real average;
    real start;
    int  plus;
    int  minus;

    // dither removal at the production step, g near 1
    production.start();
    production.cal_en = 1'b1;
    production.band_check = 1'b1;
    foreach (coarse_points[i])
      foreach (fine_points[j])
        repeat (24) production.convert(coarse_points[i], fine_points[j]);
    repeat (400) production.convert($rtoi(production.uniform(0.0, 32.0)), production.uniform(2.5, 60.5));

    plus  = 0;
    minus = 0;
    for (int step = 0; step < 8; step++) begin
      check(production.dither_seen[0][step] > 0 && production.dither_seen[2][step] > 0,
            $sformatf("p = +1 or -1 never came with s = %0d/8", step));
      minus += production.dither_seen[0][step];
      plus  += production.dither_seen[2][step];
    end
    check(plus > 0.45 * (plus + minus) && minus > 0.45 * (plus + minus),
          $sformatf("p = +1 on %0d and -1 on %0d conversions", plus, minus));

    // overload gate and hold
    production.band_check = 1'b0;
    production.hold_overload(1000, 70.0);
    production.hold_overload(50, -5.0);
    production.hold_disabled(300);
    production.stop();

    // loop direction and limits at a step of 2^-10
    // With a time constant of about 500 conversions, g must have gone a
    // quarter of the way after 600 and settle within 0.02 of 1 / scale.
    fast.start();
    fast.cal_en = 1'b1;
    foreach (scales[i]) begin
      start = fast.gain_value(fast.gain_now());
      fast.settle(scales[i], 2400, early, average);
      $display("loop at %.2f: g %.4f to %.4f after 600 conversions, %.4f averaged over the last 1200 (%.4f expected)",
               scales[i], start, early, average, 1 / scales[i]);
      check((early - start) / (1 / scales[i] - start) > 0.25,
            $sformatf("g %.4f after 600 conversions, expected to move from %.4f toward %.4f",
                      early, start, 1 / scales[i]));
      check(average > 1 / scales[i] - 0.02 && average < 1 / scales[i] + 0.02,
            $sformatf("g averaged %.4f, expected %.4f", average, 1 / scales[i]));
      if (i == 0) begin
        fast.hold_disabled(300);
        fast.hold_overload(1000, 70.0);
        fast.hold_overload(50, -5.0);
      end
    end

    // limits
    fast.settle(0.8, 1000, early, average);
    check(fast.highest == fast.gain_max, $sformatf("g reached %.6f, not the upper limit 1.1",
                                                   fast.gain_value(fast.highest)));
    fast.settle(1.25, 1500, early, average);
    check(fast.lowest == fast.gain_min, $sformatf("g reached %.6f, not the lower limit 0.9",
                                                  fast.gain_value(fast.lowest)));
    fast.stop();
  endtask

  // a stuck sequencer must still end the run, and not as a pass
  initial begin
    #(WATCHDOG * PERIOD);
    $display("logic bench timed out after %0d cycles, %0d of %0d conversions checked",
             WATCHDOG, checked_count, requested_count);
    $fatal(1, "logic bench did not finish");
  end

  task automatic finish_test();
    checked_count += production.checked + fast.checked;
    requested_count += production.requested + fast.requested;
    if (checked_count < requested_count) begin
      $display("logic bench incomplete: %0d of %0d conversions checked",
               checked_count, requested_count);
      $fatal(1, "logic bench did not check every conversion");
    end
    $display("%0d conversions checked, %0d checks passed", checked_count, passed);
    $display("failures = %0d", failed);
    $finish;
  endtask

endmodule

module calibration_harness #(
  parameter int MU_SHIFT = 24,
  parameter int SEED     = 1
);

  import dorsap_pkg::*;

  localparam real PERIOD        = 10.0;
  localparam int  GAIN_FRACTION = RESIDUE_FRACTION + MU_SHIFT;

  logic       clk    = 1'b0;
  logic       rst_n  = 1'b0;
  logic       comp1  = 1'b0;
  logic       comp2  = 1'b0;
  logic       cal_en = 1'b0;
  logic       sh1;
  logic       trk1;
  logic [4:0] b1;
  logic       hb;
  logic       dp;
  logic       dm;
  logic       clk1;
  logic       rst;
  logic       sh2;
  logic       trk2;
  logic [5:0] b2;
  logic [2:0] sd;
  logic       clk2;
  logic [9:0] d;
  logic [2:0] df;
  logic       valid;
  logic       ovr;

  dorsap_ctrl #(.MU_SHIFT(MU_SHIFT)) dut (.*);

  bit running = 1'b0;

  always begin
    wait (running);
    #(PERIOD / 2) clk = ~clk;
  end

  task automatic fail(input string what);
    tb_logic_bench.check(1'b0, what);
  endtask

  // unit and limits of g
  longint gain_one;
  longint gain_min;
  longint gain_max;

  initial begin
    gain_one = longint'(1) <<< GAIN_FRACTION;
    gain_min = longint'($ceil(0.9 * 2.0 ** GAIN_FRACTION));
    gain_max = longint'($floor(1.1 * 2.0 ** GAIN_FRACTION));
  end

  function automatic real gain_value(input longint gain);
    return gain / 2.0 ** GAIN_FRACTION;
  endfunction

  function automatic longint gain_now();
    return longint'(dut.gain);
  endfunction

  // comparators
  // Stage 1 decides toward the requested D1. Stage 2 sees the level given
  // in stage-2 LSB plus the stage-1 dither times dither_scale and the
  // stage-2 dither, and the SAR finds its floor clipped to 0..63.
  int  coarse_target = 0;
  real fine_level    = 0.0;
  real dither_scale  = 1.0;

  always @(posedge clk1) comp1 <= b1 > coarse_target;
  always @(posedge clk2) comp2 <= b2 > fine_level;

  // conversions from the sampling edge to stage 2, then to the output
  bit      request_open   = 1'b0;
  int      request_coarse = 0;
  real     request_fine   = 32.0;
  int      pending_coarse[$];
  real     pending_fine[$];
  int      expected_code[$];
  bit      expected_over[$];
  longint  expected_gain[$];
  int      requested = 0;
  int      checked   = 0;
  int      previous_code = -1;
  longint  previous_gain;
  bit      band_check = 1'b0;
  longint  reference_gain;
  int      dither_seen [3][8];
  longint  lowest;
  longint  highest;

  always @(negedge sh1) if (rst_n === 1'b1 && sh1 === 1'b0 && request_open) begin
    request_open = 1'b0;
    coarse_target = request_coarse;
    pending_coarse.push_back(request_coarse);
    pending_fine.push_back(request_fine);
    fork
      check_output();
    join_none
  end

  // the conversion's p and s as the lines give them when stage 2 samples
  always @(negedge trk2) if (rst_n === 1'b1 && trk2 === 1'b0 && pending_coarse.size() != 0) begin
    int  coarse;
    real fine;
    int  sign;
    int  step;
    int  code;
    bit  over;
    int  whole;
    real value;
    real target;

    coarse = pending_coarse.pop_front();
    fine   = pending_fine.pop_front();
    if (dp === 1'b1 && dm === 1'b1) fail("dp and dm both high");
    sign = dp === 1'b1 ? 1 : dm === 1'b1 ? -1 : 0;
    step = int'(sd);
    if (sign == 0 && step != 0) fail($sformatf("sd %b without dp or dm", sd));
    dither_seen[sign + 1][step]++;

    fine_level = fine + 2.0 * dither_scale * sign + step / 8.0;
    reference(coarse, clip_fine(fine_level), step, sign, code, over);

    // D2 takes the dither-free level plus s, so the fine value lies up to one
    // stage-2 step below that level. d is the fine value rounded.
    whole  = code >> 3;
    value  = (code - 4) / 8.0;
    target = 32 * coarse + fine - 16;
    if (band_check && sign != 0 && fine_level >= 0.0 && fine_level < 64.0 && whole > 0 && whole < 1023) begin
      if (whole < $floor(target - 0.51) || whole > $floor(target + 0.51))
        fail($sformatf("code %0d with p %0d and s %0d/8 is not the dither-free %0.3f rounded",
                       whole, sign, step, target));
      if (value < target - 1.08 || value > target + 0.08)
        fail($sformatf("fine value %0.3f with p %0d and s %0d/8 is not within a step below the dither-free %0.3f",
                       value, sign, step, target));
    end
    expected_code.push_back(code);
    expected_over.push_back(over);
    expected_gain.push_back(reference_gain);
  end

  function automatic int clip_fine(input real level);
    return level < 0.0 ? 0 : level >= 63.0 ? 63 : $rtoi($floor(level));
  endfunction

  // correction and update in integers, code as {d, df}
  task automatic reference(input int coarse, input int fine, input int step, input int sign,
                           output int code, output bit over);
    longint scale;
    longint residue;
    longint total;
    longint eighths;
    longint limit;
    longint next;

    scale   = reference_gain >>> (GAIN_FRACTION - SCALE_FRACTION);
    residue = scale * (8 * (fine - 32) - step) - sign * (longint'(2) <<< RESIDUE_FRACTION);
    total   = (longint'(8 * (32 * coarse + 16)) <<< RESIDUE_FRACTION) + (longint'(1) <<< (RESIDUE_FRACTION - 1))
              + 8 * residue;
    eighths = (total >>> RESIDUE_FRACTION) + 4;
    code    = eighths < 0 ? 0 : eighths > 8191 ? 8191 : int'(eighths);
    over    = fine == 0 || fine == 63;

    limit = longint'(25) <<< RESIDUE_FRACTION;
    if (sign != 0 && residue >= -limit && residue <= limit) begin
      next = reference_gain - sign * residue;
      reference_gain = next < gain_min ? gain_min : next > gain_max ? gain_max : next;
    end
  endtask

  // D before and after the edge LATENCY cycles from sampling
  // g must hold the previous conversion's update by then, and this one's
  // update may start only after the edge.
  task automatic check_output();
    int     code;
    bit     over;
    longint gain;

    #(LATENCY * PERIOD - 1.0);
    if (previous_code >= 0) begin
      if ({d, df} !== 13'(previous_code))
        fail($sformatf("d %0d df %0d changed before its latency, expected %0d and %0d",
                       d, df, previous_code >> 3, previous_code & 7));
      check_gain();
    end
    #2.0;
    if (expected_code.size() == 0) begin
      fail("no conversion reached stage 2 in time");
      return;
    end
    code = expected_code.pop_front();
    over = expected_over.pop_front();
    gain = expected_gain.pop_front();
    checked++;
    if (valid !== 1'b1) fail("valid low on a calibrated conversion");
    if (d !== 10'(code >> 3)) fail($sformatf("d %0d, expected %0d", d, code >> 3));
    if (df !== 3'(code & 7)) fail($sformatf("df %0d, expected %0d", df, code & 7));
    if (ovr !== over) fail($sformatf("ovr %b, expected %b", ovr, over));
    previous_code = code;
    previous_gain = gain;
  endtask

  task automatic check_gain();
    if (gain_now() != previous_gain)
      fail($sformatf("g %0d after the update, expected %0d", gain_now(), previous_gain));
    if (gain_now() < gain_min || gain_now() > gain_max)
      fail($sformatf("g %.6f outside 0.9 to 1.1", gain_value(gain_now())));
    if (gain_now() < lowest) lowest = gain_now();
    if (gain_now() > highest) highest = gain_now();
  endtask

  // dither windows
  // dp and dm rise with hb and fall with it, at most once in a window, and
  // sd moves only while trk2 is high.
  realtime hb_rise = 0;
  int      dither_rises = 0;

  always @(posedge hb) begin
    hb_rise = $realtime;
    dither_rises = 0;
  end

  always @(posedge dp or posedge dm) begin
    dither_rises++;
    if (hb !== 1'b1 || $realtime != hb_rise || dither_rises > 1)
      fail("dp or dm rose away from the rise of hb");
  end

  always @(negedge dp or negedge dm) if (rst_n === 1'b1 && hb !== 1'b0)
    fail("dp or dm fell while hb was high");

  always @(sd) if (rst_n === 1'b1 && trk2 !== 1'b1)
    fail($sformatf("sd moved to %b while trk2 was low", sd));

  // stimulus
  int seed = SEED;

  function automatic real uniform(input real low, input real high);
    seed = seed * 1103515245 + 12345;
    return low + (high - low) * (((seed >>> 8) & 24'hffffff) / 16777216.0);
  endfunction

  task automatic start();
    pending_coarse.delete();
    pending_fine.delete();
    expected_code.delete();
    expected_over.delete();
    expected_gain.delete();
    foreach (dither_seen[i, j]) dither_seen[i][j] = 0;
    reference_gain = gain_one;
    previous_code = -1;
    rst_n = 1'b0;
    running = 1'b1;
    repeat (4) @(posedge clk);
    #3 rst_n = 1'b1;
  endtask

  task automatic stop();
    repeat (2 * 20) @(posedge clk);
    if (checked != requested)
      fail($sformatf("%0d of %0d calibrated conversions checked", checked, requested));
    if (previous_code >= 0) check_gain();
    running = 1'b0;
  endtask

  task automatic convert(input int coarse, input real fine);
    request_coarse = coarse;
    request_fine   = fine;
    request_open   = 1'b1;
    requested++;
    @(negedge sh1);
    #1;
  endtask

  task automatic convert_busy(input int count);
    repeat (count) convert($rtoi(uniform(0.0, 32.0)), uniform(31.5, 32.5));
  endtask

  // g settles near 1 / scale when stage 2 sees the dither scaled by scale
  task automatic settle(input real scale, input int count, output real early, output real average);
    dither_scale = scale;
    lowest = gain_now();
    highest = gain_now();
    average = 0.0;
    for (int i = 0; i < count; i++) begin
      convert_busy(1);
      if (i == count / 4) early = gain_value(gain_now());
      if (i >= count / 2) average += gain_value(gain_now()) / (count - count / 2);
    end
  endtask

  // the two conversions on each side leave the pipeline to the overload
  task automatic hold_overload(input int count, input real fine);
    longint initial_gain;
    repeat (2) convert(16, fine);
    initial_gain = gain_now();
    repeat (count) convert($rtoi(uniform(0.0, 32.0)), fine);
    repeat (2) convert(16, fine);
    if (gain_now() != initial_gain)
      fail($sformatf("g moved from %0d to %0d with D2 held at %0d", initial_gain, gain_now(), clip_fine(fine)));
  endtask

  // CAL_EN low takes effect within three conversions, through its synchronizer
  task automatic hold_disabled(input int count);
    longint initial_gain;
    int     plain;
    cal_en = 1'b0;
    convert_busy(3);
    initial_gain = gain_now();
    plain = dither_seen[1][0];
    convert_busy(count);
    if (gain_now() != initial_gain)
      fail($sformatf("g moved from %0d to %0d with CAL_EN low", initial_gain, gain_now()));
    if (dither_seen[1][0] - plain != count)
      fail($sformatf("%0d of %0d conversions with CAL_EN low had a dither", count - dither_seen[1][0] + plain, count));
    cal_en = 1'b1;
  endtask

endmodule
