`timescale 1ns / 1ps

module tb_dorsap_reset;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       comp1 = 1'b0;
  logic       comp2 = 1'b0;
  logic       sh1, trk1, hb, clk1, rst, sh2, trk2, clk2, valid, ovr;
  logic [4:0] b1;
  logic [5:0] b2;
  logic [9:0] d;

  dorsap_ctrl dut (.*);

  always #5 clk = ~clk;

  logic [30:0] outputs;
  assign outputs = {sh1, trk1, b1, hb, clk1, rst, sh2, trk2, b2, clk2, d, valid, ovr};

  // bits that are x or z at a sampling instant
  function automatic int unknown_bits(logic [30:0] value);
    int count = 0;
    for (int bit_index = 0; bit_index < 31; bit_index++)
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
    // power-up with reset asserted after a few unknown cycles
    #12 rst_n = 1'b0;
    #1 sample("reset asserted");
    repeat (3) @(negedge clk) sample("during reset");

    // reset state: every reset switch closed, comparators idle, valid low
    if (sh1 !== 1'b1 || rst !== 1'b1 || clk1 !== 1'b0 || clk2 !== 1'b0 || valid !== 1'b0) begin
      $display("reset state wrong: sh1 %b rst %b clk1 %b clk2 %b valid %b", sh1, rst, clk1, clk2, valid);
      reset_errors++;
    end

    // release and run one conversion's worth of cycles
    @(negedge clk) rst_n = 1'b1;
    repeat (40) @(negedge clk) sample("after release");

    $display("unknown_outputs = %0d", worst + reset_errors);
    $finish;
  end

endmodule
