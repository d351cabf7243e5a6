module dorsap_ctrl
  import dorsap_pkg::*;
#(
  parameter int MU_SHIFT = 24
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp1,
  input  logic       comp2,
  input  logic       cal_en,
  output logic       sh1,
  output logic       trk1,
  output logic [4:0] b1,
  output logic       hb,
  output logic       dp,
  output logic       dm,
  output logic       clk1,
  output logic       rst,
  output logic       sh2,
  output logic       trk2,
  output logic [5:0] b2,
  output logic [2:0] sd,
  output logic       clk2,
  output logic [9:0] d,
  output logic [2:0] df,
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
  // Stage 1 stays in hold through reset, as in c0, because the bootstrapped
  // input gates charge their boost capacitors only in hold, and the first
  // sample after power-up needs them charged.
  logic track1_rise;
  logic track2_rise;
  logic reset_rise;
  logic hold1_rise;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sh1         <= 1'b1;
      sh2         <= 1'b1;
      track1_rise <= 1'b0;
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
  // The bit under test and the next value of the other bits are registered
  // on the rising edge, so that comp1 passes a single multiplexer in the
  // half cycle that 200 MHz leaves after the comparator. The register is
  // cleared at c1 fall under the mask so that b1 stays at zero from c1 rise
  // until the MSB test code is applied.
  logic [4:0] sar1;
  logic [4:0] test1;
  logic [4:0] rest1;
  logic       clear1;
  logic       load1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      test1  <= 5'd0;
      clear1 <= 1'b0;
      load1  <= 1'b0;
    end else begin
      test1  <= cycle_next >= 5'd5 && cycle_next <= 5'd9 ? 5'b10000 >> (cycle_next - 5'd5) : 5'd0;
      clear1 <= cycle_next == 5'd1;
      load1  <= cycle_next == 5'd4;
    end

  assign rest1 = clear1 ? 5'd0 : load1 ? 5'b10000 : sar1 | (test1 >> 1);

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) sar1 <= 5'd0;
    else for (int i = 0; i < 5; i++) sar1[i] <= test1[i] ? !comp1 : rest1[i];

  assign b1 = sar1 & {5{hold1_rise}};

  // D1 at c10 rise, held for the correction of the next frame
  logic [4:0] code1;
  logic       primed;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code1  <= 5'd0;
      primed <= 1'b0;
    end else if (cycle_next == 5'd10) begin
      code1  <= sar1;
      primed <= 1'b1;
    end

  // stage-2 SAR, MSB test at c0 fall, bits at c1..c6 falls
  logic [5:0] sar2;
  logic [5:0] test2;
  logic [5:0] rest2;
  logic       load2;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      test2 <= 6'd0;
      load2 <= 1'b0;
    end else begin
      test2 <= cycle_next >= 5'd1 && cycle_next <= 5'd6 ? 6'b100000 >> (cycle_next - 5'd1) : 6'd0;
      load2 <= cycle_next == 5'd0;
    end

  assign rest2 = load2 ? 6'b100000 : sar2 | (test2 >> 1);

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) sar2 <= 6'd0;
    else for (int i = 0; i < 6; i++) sar2[i] <= test2[i] ? !comp2 : rest2[i];

  assign b2 = sar2;

  // CAL_EN synchronizer
  logic [1:0] cal_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cal_sync <= 2'b00;
    else          cal_sync <= {cal_sync[0], cal_en};

  // dither bits, four a conversion
  // p is drawn at c7 rise, while hb is low (c1 rise to c9 fall), so dp and
  // dm cannot glitch. The stage-2 bits follow at c12 rise, while trk2 is
  // high, and hold through the stage-2 SAR of the next frame.
  logic [30:0] lfsr;
  logic [30:0] lfsr_next;
  logic        dither_plus;
  logic        dither_minus;

  function automatic logic [30:0] advance(input logic [30:0] state);
    logic [30:0] next = state;
    for (int shift = 0; shift < 4; shift++) next = {next[29:0], next[30] ^ next[27]};
    return next;
  endfunction

  assign lfsr_next = advance(lfsr);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      lfsr         <= LFSR_SEED;
      dither_plus  <= 1'b0;
      dither_minus <= 1'b0;
      sd           <= 3'd0;
    end else begin
      if (cycle_next == 5'd7) begin
        lfsr         <= lfsr_next;
        dither_plus  <= cal_sync[1] & lfsr_next[0];
        dither_minus <= cal_sync[1] & ~lfsr_next[0];
      end
      if (cycle_next == 5'd12)
        sd <= dither_plus | dither_minus ? lfsr[3:1] : 3'd0;
    end

  assign dp = hb & dither_plus;
  assign dm = hb & dither_minus;

  // correction, {D, DF} = floor(8 (32 D1 + g x - 2 p + 16) + 1/2) + 4 with x = D2 - 32 - s
  // g keeps RESIDUE_FRACTION + MU_SHIFT fraction bits, so the update
  // mu p r, with r exact in RESIDUE_FRACTION bits, is added without
  // rounding. The product takes g to SCALE_FRACTION bits. Because the loop
  // drives exactly that truncated scale, the truncation does not bias it.
  localparam int GAIN_FRACTION  = RESIDUE_FRACTION + MU_SHIFT;
  localparam int GAIN_WIDTH     = GAIN_FRACTION + 1;
  localparam int GAIN_LOW       = GAIN_WIDTH / 2;
  localparam int STEP_WIDTH     = RESIDUE_FRACTION + 6;
  localparam int RESIDUE_WIDTH  = RESIDUE_FRACTION + 8;
  localparam int TOTAL_WIDTH    = RESIDUE_FRACTION + 12;
  localparam int PARTIAL_WIDTH  = SCALE_FRACTION + 4;

  // schedule
  // The product takes five radix-4 steps at c8..c12 rise and the residue
  // follows at c13. D leaves at OUTPUT_CYCLE, and g is written over the
  // four cycles after it, well before the next product reads it.
  localparam int OUTPUT_CYCLE = (4 + LATENCY) % 20;

  if (OUTPUT_CYCLE < 14 || OUTPUT_CYCLE > 15) begin : latency_check
    $error("LATENCY %0d does not fit the correction's schedule", LATENCY);
  end

  // An update of up to 25 mu must leave g well inside 0 to 2.
  if (MU_SHIFT < 8) begin : step_check
    $error("MU_SHIFT %0d is too coarse for the scale register", MU_SHIFT);
  end

  localparam longint unsigned GAIN_UNIT = 64'd1 << GAIN_FRACTION;
  localparam logic [GAIN_WIDTH-1:0] GAIN_ONE = GAIN_WIDTH'(GAIN_UNIT);
  localparam logic [GAIN_WIDTH-1:0] GAIN_MIN = GAIN_WIDTH'((9 * GAIN_UNIT + 9) / 10);
  localparam logic [GAIN_WIDTH-1:0] GAIN_MAX = GAIN_WIDTH'(11 * GAIN_UNIT / 10);

  localparam logic signed [RESIDUE_WIDTH-1:0] TWO   = 2 << RESIDUE_FRACTION;
  localparam logic signed [RESIDUE_WIDTH-1:0] LIMIT = 25 << RESIDUE_FRACTION;

  logic [GAIN_WIDTH-1:0]   gain;
  logic [SCALE_FRACTION:0] scale;

  assign scale = gain[GAIN_FRACTION -: SCALE_FRACTION + 1];

  // c7 rise: the conversion's D1, x in eighths of a stage-2 LSB, p and s
  logic [4:0]  held_coarse;
  logic [10:0] multiplier;
  logic        held_plus;
  logic        held_minus;
  logic        held_valid;
  logic        held_over;

  // c8..c12 rise: g x, two bits of x a step
  // partial holds the product above the bits already shifted into product_low.
  logic signed [PARTIAL_WIDTH-1:0] partial;
  logic signed [PARTIAL_WIDTH-1:0] addend;
  logic signed [PARTIAL_WIDTH-1:0] partial_sum;
  logic [9:0]                      product_low;
  logic                            digit_one;
  logic                            digit_two;
  logic                            digit_negative;

  assign digit_one      = multiplier[1] ^ multiplier[0];
  assign digit_two      = multiplier[2] ? !multiplier[1] && !multiplier[0] : multiplier[1] && multiplier[0];
  assign digit_negative = multiplier[2];
  assign addend         = digit_two ? PARTIAL_WIDTH'({scale, 1'b0}) : digit_one ? PARTIAL_WIDTH'(scale) : '0;
  assign partial_sum    = partial + (digit_negative ? ~addend : addend) + PARTIAL_WIDTH'(digit_negative);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      held_coarse <= 5'd0;
      multiplier  <= 11'd0;
      held_plus   <= 1'b0;
      held_minus  <= 1'b0;
      held_valid  <= 1'b0;
      held_over   <= 1'b0;
      partial     <= '0;
      product_low <= 10'd0;
    end else if (cycle_next == 5'd7) begin
      held_coarse <= code1;
      multiplier  <= {{{2{~sar2[5]}}, sar2[4:0], 3'b000} - {7'd0, sd}, 1'b0};
      held_plus   <= dither_plus;
      held_minus  <= dither_minus;
      held_valid  <= primed;
      held_over   <= sar2 == 6'd0 || sar2 == 6'd63;
      partial     <= '0;
    end else if (cycle_next >= 5'd8 && cycle_next <= 5'd12) begin
      multiplier  <= {{2{multiplier[10]}}, multiplier[10:2]};
      partial     <= partial_sum >>> 2;
      product_low <= {partial_sum[1:0], product_low[9:2]};
    end

  // c13 rise: r = g x - 2 p
  logic signed [RESIDUE_WIDTH-1:0] residue;
  logic signed [RESIDUE_WIDTH-1:0] removal;

  assign removal = held_plus ? TWO : held_minus ? -TWO : '0;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) residue <= '0;
    else if (cycle_next == 5'(OUTPUT_CYCLE - 1))
      residue <= $signed({partial[RESIDUE_WIDTH-11:0], product_low}) - removal;

  // output register, and the step of g <- g - mu p r within the gate
  logic signed [TOTAL_WIDTH-1:0] base;
  logic signed [TOTAL_WIDTH-1:0] total;
  logic signed [TOTAL_WIDTH-1:0] eighths;
  logic [12:0]                   code;
  logic                          update;
  logic [STEP_WIDTH-1:0]         step;
  logic                          step_carry;

  // 32 D1 + 16 + 9/16, which adds half an eighth to round and the offset of four eighths
  assign base    = $signed({{(TOTAL_WIDTH - RESIDUE_FRACTION - 10){1'b0}}, held_coarse, 5'b10000,
                            4'b1001, {(RESIDUE_FRACTION - 4){1'b0}}});
  assign total   = base + TOTAL_WIDTH'(residue);
  assign eighths = total >>> (RESIDUE_FRACTION - 3);
  assign code    = eighths < 0 ? 13'd0 : eighths > 8191 ? 13'd8191 : eighths[12:0];

  assign update = (held_plus | held_minus) && residue >= -LIMIT && residue <= LIMIT;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      d          <= 10'd0;
      df         <= 3'd0;
      valid      <= 1'b0;
      ovr        <= 1'b0;
      step       <= '0;
      step_carry <= 1'b0;
    end else if (cycle_next == 5'(OUTPUT_CYCLE)) begin
      {d, df}    <= code;
      valid      <= held_valid;
      ovr        <= held_over;
      step       <= !update ? '0 : held_plus ? ~residue[STEP_WIDTH-1:0] : residue[STEP_WIDTH-1:0];
      step_carry <= update & held_plus;
    end

  // g written in two halves, then held within 0.9 to 1.1
  logic gain_carry;
  logic below;
  logic above;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      gain       <= GAIN_ONE;
      gain_carry <= 1'b0;
      below      <= 1'b0;
      above      <= 1'b0;
    end else if (cycle_next == 5'(OUTPUT_CYCLE + 1)) begin
      {gain_carry, gain[GAIN_LOW-1:0]} <= {1'b0, gain[GAIN_LOW-1:0]} + {1'b0, step[GAIN_LOW-1:0]}
                                        + (GAIN_LOW + 1)'(step_carry);
    end else if (cycle_next == 5'(OUTPUT_CYCLE + 2)) begin
      gain[GAIN_WIDTH-1:GAIN_LOW] <= gain[GAIN_WIDTH-1:GAIN_LOW]
                                   + (GAIN_WIDTH - GAIN_LOW)'($signed(step[STEP_WIDTH-1:GAIN_LOW]))
                                   + (GAIN_WIDTH - GAIN_LOW)'(gain_carry);
    end else if (cycle_next == 5'(OUTPUT_CYCLE + 3)) begin
      below <= gain < GAIN_MIN;
      above <= gain > GAIN_MAX;
    end else if (cycle_next == 5'(OUTPUT_CYCLE + 4)) begin
      if (below) gain <= GAIN_MIN;
      if (above) gain <= GAIN_MAX;
    end

endmodule
