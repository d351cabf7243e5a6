`timescale 1ns / 1ps

module tb_dorsap_reset;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       comp1 = 1'b0;
  logic       comp2 = 1'b0;
  logic       cal_en = 1'bx;
  logic       sh1, trk1, hb, dp, dm, clk1, rst, sh2, trk2, clk2, valid, ovr;
  logic [4:0] b1;
  logic [5:0] b2;
  logic [2:0] sd;
  logic [9:0] d;
  logic [2:0] df;

  dorsap_ctrl dut (.*);

  always #5 clk = ~clk;

  logic [38:0] outputs;
  assign outputs = {sh1, trk1, b1, hb, dp, dm, clk1, rst, sh2, trk2, b2, sd, clk2, d, df, valid, ovr};

  // bits that are x or z at a sampling instant
  function automatic int unknown_bits(logic [38:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 39; bit_index++)
      if ($isunknown(value[bit_index])) count++;
    return count;
  endfunction

  int worst = 0;
  int reset_errors = 0;

  task automatic sample(string where);
    int count = unknown_bits(outputs);
    if (count > worst) worst = count;
    if (count > 0) $display("%s: %0d unknown output bits (%b)", where, count, outputs);
  endtask

  initial begin
    // power-up with reset asserted after a few unknown cycles, CAL_EN tied high
    #12 rst_n = 1'b0;
    cal_en = 1'b1;
    #1 sample("reset asserted");
    repeat (3) @(negedge clk) sample("during reset");

    // reset state: every reset switch closed, stage 1 in hold, comparators
    // idle, no dither, valid low
    if (sh1 !== 1'b1 || rst !== 1'b1 || trk1 !== 1'b0 || hb !== 1'b0 || clk1 !== 1'b0 || clk2 !== 1'b0
        || valid !== 1'b0 || {dp, dm, sd} !== 5'd0) begin
      $display("reset state wrong: sh1 %b rst %b trk1 %b hb %b clk1 %b clk2 %b valid %b dp %b dm %b sd %b",
               sh1, rst, trk1, hb, clk1, clk2, valid, dp, dm, sd);
      reset_errors++;
    end

    // release and run one conversion's worth of cycles
    @(negedge clk) rst_n = 1'b1;
    repeat (40) @(negedge clk) sample("after release");

    $display("unknown_outputs = %0d", worst + reset_errors);
    $finish;
  end

endmodule
