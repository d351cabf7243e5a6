`timescale 1ns / 1ps

module tb_dorsap_ctrl;

  localparam real PERIOD  = 10.0;
  localparam real LSB     = 1.6 / 1024.0;
  localparam int  LATENCY = 23;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       comp1 = 1'b0;
  logic       comp2 = 1'b0;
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
  logic       valid;
  logic       ovr;

  dorsap_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // bookkeeping
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 30) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // ideal converter around the controller
  real vin          = 0.0;
  real comp1_offset = 0.0;
  real held_offset  = 0.0;
  real sampled1     = 0.0;
  real residue      = 0.0;

  function automatic real stage1_dac(input logic [4:0] code, input logic half);
    return -0.8 + 0.05 * code + (half ? 0.025 : 0.0);
  endfunction

  function automatic real stage2_dac(input logic [5:0] code);
    return -0.4 + 0.0125 * code;
  endfunction

  always @(posedge clk1) comp1 <= stage1_dac(b1, hb) - sampled1 + held_offset > 0.0;
  always @(posedge clk2) comp2 <= stage2_dac(b2) - residue > 0.0;
  always @(negedge sh2)  residue = 8.0 * (sampled1 - stage1_dac(b1, hb));

  // expected results
  function automatic int clip(input int value, input int low, input int high);
    return value < low ? low : value > high ? high : value;
  endfunction

  function automatic int ideal_code(input real v);
    return clip($rtoi($floor((v + 0.8) / LSB)), 0, 1023);
  endfunction

  function automatic bit ideal_overrange(input real v);
    int  coarse;
    int  fine;
    real amplified;
    coarse    = clip($rtoi($floor((v + 0.8) / 0.05)), 0, 31);
    amplified = 8.0 * (v + 0.8 - 0.05 * coarse - 0.025);
    fine      = clip($rtoi($floor((amplified + 0.4) / 0.0125)), 0, 63);
    return fine == 0 || fine == 63;
  endfunction

  int      expected_code[$];
  bit      code_known[$];
  bit      expected_over[$];
  realtime sample_time[$];
  int      checked_count = 0;
  int      requested_count = 0;
  int      previous_code = -1;
  bit      valid_expected = 1'b0;
  realtime last_change = 0;

  always @(negedge sh1) begin
    sampled1    = vin;
    held_offset = comp1_offset;

    // An offset inside the redundancy must leave the code exact and, for
    // inputs within 0.78 V, keep the residue clear of the stage-2 range ends.
    // A larger offset is only used where it must overrange.
    if (rst_n) begin
      expected_code.push_back(ideal_code(vin));
      code_known.push_back(comp1_offset < 0.025 && comp1_offset > -0.025);
      if (comp1_offset == 0.0)
        expected_over.push_back(ideal_overrange(vin));
      else
        expected_over.push_back(comp1_offset >= 0.025 || comp1_offset <= -0.025);
      sample_time.push_back($realtime);
    end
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
    code_known.delete();
    expected_over.delete();
    sample_time.delete();
  end

  function automatic bit settled_reset();
    return $realtime - reset_time >= PERIOD;
  endfunction

  // control line table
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

    if (settled_reset())
      check(!$isunknown({sh1, trk1, b1, hb, clk1, rst, sh2, trk2, b2, clk2, d, valid, ovr}),
            "output unknown after reset");

    if (!rst_n) begin
      if (settled_reset())
        check(sh1 === 1'b1 && rst === 1'b1 && clk1 === 1'b0 && clk2 === 1'b0 && valid === 1'b0,
              $sformatf("reset state: sh1 %b rst %b clk1 %b clk2 %b valid %b",
                        sh1, rst, clk1, clk2, valid));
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

    // no early update of d before c7 rise
    if (phase == 6 && !high && previous_code >= 0)
      check(d == previous_code, $sformatf("d %0d changed before c7, expected %0d", d, previous_code));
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

  task automatic check_result();
    int      code;
    bit      known;
    bit      over;
    realtime taken;

    if (expected_code.size() < 2) begin
      check(valid === 1'b0, "valid high before the first full conversion");
      return;
    end

    code  = expected_code.pop_front();
    known = code_known.pop_front();
    over  = expected_over.pop_front();
    taken = sample_time.pop_front();
    checked_count++;
    valid_expected = 1'b1;

    check(valid === 1'b1, "valid low after the first full conversion");
    check(ovr === over, $sformatf("ovr %b, expected %b (code %0d)", ovr, over, code));
    if (!known) begin
      previous_code = -1;
      return;
    end

    check(d == code, $sformatf("d %0d, expected %0d", d, code));
    if (code != previous_code && previous_code >= 0)
      check(last_change - taken > LATENCY * PERIOD - 0.01 &&
            last_change - taken < LATENCY * PERIOD + 0.01,
            $sformatf("d changed %0.1f ns after its sampling edge, expected %0.1f ns",
                      last_change - taken, LATENCY * PERIOD));
    previous_code = code;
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
    if (rst_n && phase == 7) check_result();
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
  endtask

  task automatic wait_phase(input int c);
    do begin
      @(posedge clk);
      #2;
    end while (phase != c);
  endtask

  int seed = 12345;

  function automatic real random_input(input real low, input real high);
    seed = seed * 1103515245 + 12345;
    return low + (high - low) * ((seed >>> 8) & 24'hffffff) / 16777216.0;
  endfunction

  function automatic real code_center(input int code, input real fraction);
    return -0.8 + (code + fraction) * LSB;
  endfunction

  initial begin
    // reset held from time zero, released between clock edges
    repeat (4) @(posedge clk);
    #3 rst_n = 1'b1;

    // large steps, -0.7 V and +0.1 V alternate (codes 64 and 576)
    for (int i = 0; i < 8; i++) begin
      convert(code_center(64, 0.5));
      convert(code_center(576, 0.5));
    end

    // every code in a scrambled order
    for (int i = 0; i < 1024; i++)
      convert(code_center((i * 389) % 1024, 0.2 + 0.6 * ((i * 7) % 11) / 10.0));

    // random inputs, then comp1 offsets inside the redundancy
    for (int i = 0; i < 200; i++) convert(random_input(-0.799, 0.799));
    comp1_offset = 0.02;
    for (int i = 0; i < 200; i++) convert(random_input(-0.78, 0.78));
    comp1_offset = -0.02;
    for (int i = 0; i < 200; i++) convert(random_input(-0.78, 0.78));
    comp1_offset = 0.0;

    // range ends and overrange
    convert(code_center(0, 0.5));
    convert(code_center(1023, 0.5));
    convert(-0.9);
    convert(0.9);
    convert(-0.82);
    convert(0.82);
    convert(-0.86);
    convert(0.0 + 0.5 * LSB);
    convert(0.86);
    convert(code_center(100, 0.5));

    // stage-1 error beyond the redundancy overranges stage 2
    comp1_offset = 0.04;
    convert(code_center(512 + 22, 0.5));
    comp1_offset = 0.0;
    convert(code_center(300, 0.5));
    convert(code_center(700, 0.5));
    repeat (2 * 20) @(posedge clk);

    // reset in the middle of the stage-1 SAR
    wait_phase(7);
    rst_n = 1'b0;
    repeat (5) @(posedge clk);
    #4 rst_n = 1'b1;
    for (int i = 0; i < 20; i++)
      convert(i % 2 ? code_center(1000 - i, 0.5) : code_center(20 + i, 0.5));
    repeat (2 * 20) @(posedge clk);

    check(expected_code.size() <= 1, "conversions left unchecked");
    finish_test();
  end

  // a stuck sequencer must still end the run
  initial begin
    repeat (40000) @(posedge clk);
    check(1'b0, "sequence did not finish");
    finish_test();
  end

  task automatic finish_test();
    check(checked_count >= requested_count,
          $sformatf("%0d of %0d conversions checked", checked_count, requested_count));
    $display("%0d conversions checked", checked_count);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic check failed");
    $finish;
  endtask

endmodule
