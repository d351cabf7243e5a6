module dorsap_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp1,
  input  logic       comp2,
  output logic       sh1,
  output logic       trk1,
  output logic [4:0] b1,
  output logic       hb,
  output logic       clk1,
  output logic       rst,
  output logic       sh2,
  output logic       trk2,
  output logic [5:0] b2,
  output logic       clk2,
  output logic [9:0] d,
  output logic       valid,
  output logic       ovr
);

  // reset synchronizer
  // The sequencer leaves reset in c0, so the first conversion starts (c1
  // rise) at the third rising clk edge after rst_n is released.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // cycle counter c0..c19
  logic [4:0] cycle;
  logic [4:0] cycle_next;

  assign cycle_next = (cycle == 5'd19) ? 5'd0 : cycle + 5'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cycle <= 5'd0;
    else          cycle <= cycle_next;

  // phase windows on the rising edge
  logic track1_rise;
  logic track2_rise;
  logic reset_rise;
  logic hold1_rise;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sh1         <= 1'b1;
      sh2         <= 1'b1;
      track1_rise <= 1'b1;
      track2_rise <= 1'b1;
      reset_rise  <= 1'b1;
      hold1_rise  <= 1'b0;
    end else begin
      sh1         <= cycle_next >= 5'd1 && cycle_next <= 5'd3;
      sh2         <= cycle_next >= 5'd10;
      track1_rise <= cycle_next >= 5'd1 && cycle_next <= 5'd4;
      track2_rise <= cycle_next >= 5'd10 || cycle_next == 5'd0;
      reset_rise  <= cycle_next <= 5'd9;
      hold1_rise  <= cycle_next >= 5'd4 || cycle_next == 5'd0;
    end

  // phase windows on the falling edge
  logic track1_fall;
  logic track2_fall;
  logic reset_fall;
  logic half_fall;
  logic enable1;
  logic enable2;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      track1_fall <= 1'b1;
      track2_fall <= 1'b1;
      reset_fall  <= 1'b1;
      half_fall   <= 1'b0;
      enable1     <= 1'b0;
      enable2     <= 1'b0;
    end else begin
      track1_fall <= cycle != 5'd4;
      track2_fall <= cycle != 5'd0;
      reset_fall  <= cycle <= 5'd9;
      half_fall   <= cycle >= 5'd9 || cycle <= 5'd1;
      enable1     <= cycle >= 5'd4 && cycle <= 5'd8;
      enable2     <= cycle <= 5'd5;
    end

  // Each line that moves on both edges is the AND of a rising-edge and a
  // falling-edge window, and every edge of one window falls where the other
  // is steady, so the lines cannot glitch.
  assign trk1 = track1_rise & track1_fall;
  assign trk2 = track2_rise & track2_fall;
  assign rst  = reset_rise & reset_fall;
  assign hb   = hold1_rise & half_fall;

  // comparator clocks, enables move only while clk is low
  assign clk1 = clk & enable1;
  assign clk2 = clk & enable2;

  // stage-1 SAR, MSB test at c4 fall, bits at c5..c9 falls
  // The register is cleared at c1 fall under the mask so that b1 stays at
  // zero from c1 rise until the MSB test code is applied.
  logic [4:0] sar1;
  logic [4:0] sar1_next;
  logic [4:0] probe1;
  logic [4:0] code1;
  logic       primed;

  assign probe1 = 5'b10000 >> (cycle - 5'd5);

  always_comb begin
    sar1_next = sar1 | (probe1 >> 1);
    if (comp1) sar1_next = sar1_next & ~probe1;
  end

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      sar1   <= 5'd0;
      code1  <= 5'd0;
      primed <= 1'b0;
    end else if (cycle == 5'd1) begin
      sar1 <= 5'd0;
    end else if (cycle == 5'd4) begin
      sar1 <= 5'b10000;
    end else if (cycle >= 5'd5 && cycle <= 5'd9) begin
      sar1 <= sar1_next;
      if (cycle == 5'd9) begin
        code1  <= sar1_next;
        primed <= 1'b1;
      end
    end

  assign b1 = sar1 & {5{hold1_rise}};

  // stage-2 SAR, MSB test at c0 fall, bits at c1..c6 falls
  logic [5:0] sar2;
  logic [5:0] sar2_next;
  logic [5:0] probe2;

  assign probe2 = 6'b100000 >> (cycle - 5'd1);

  always_comb begin
    sar2_next = sar2 | (probe2 >> 1);
    if (comp2) sar2_next = sar2_next & ~probe2;
  end

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)                            sar2 <= 6'd0;
    else if (cycle == 5'd0)                  sar2 <= 6'b100000;
    else if (cycle >= 5'd1 && cycle <= 5'd6) sar2 <= sar2_next;

  assign b2 = sar2;

  // correction, D = 32 x D1 + D2 - 16 clipped to 0..1023
  logic [10:0] total;
  logic [10:0] shifted;
  logic [9:0]  code;

  assign total   = {1'b0, code1, 5'd0} + {5'd0, sar2};
  assign shifted = total - 11'd16;
  assign code    = total < 11'd16 ? 10'd0 : shifted[10] ? 10'd1023 : shifted[9:0];

  // output register at c7 rise
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      d     <= 10'd0;
      valid <= 1'b0;
      ovr   <= 1'b0;
    end else if (cycle_next == 5'd7) begin
      d     <= code;
      valid <= primed;
      ovr   <= sar2 == 6'd0 || sar2 == 6'd63;
    end

endmodule
