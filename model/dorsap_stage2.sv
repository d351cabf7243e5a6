`timescale 1ns / 1ps

module dorsap_stage2 (
  input  logic       sh2,
  input  logic [5:0] b2,
  input  logic [2:0] sd,
  input  logic       clk2,
  input  real        residue,
  input  real        ktc2_noise,
  input  real        comp2_offset,
  input  real        comp2_noise,
  input  real        dac2_step,
  input  real        dac2_dither2 = 0.0,
  input  real        dac2_dither1 = 0.0,
  input  real        dac2_dither0 = 0.0,
  output logic       comp2
);

  // events from an unknown level are ignored, as in stage 1
  dorsap_noise::gaussian_source noise;

  initial begin
    noise = new(2);
    comp2 = 1'b0;
  end

  // sampling at the top-plate switch opening, the end of the amplify phase
  real n_ktc2;
  real vres = 0.0;

  always @(negedge sh2) if (sh2 === 1'b0) begin
    n_ktc2 = ktc2_noise * noise.draw();
    vres   = residue + n_ktc2;
  end

  // DAC level on half the reference, less the dither groups
  // Each group moves a P-side plate from VCM to VREFN, which lowers the level
  // against the residue and so raises D2. The groups are zero when a bench
  // leaves their ports open, as for the stage-1 dither.
  real vdac2;

  always @* begin
    vdac2 = -0.4 + b2 * dac2_step;
    if (sd[2] === 1'b1) vdac2 = vdac2 - dac2_dither2;
    if (sd[1] === 1'b1) vdac2 = vdac2 - dac2_dither1;
    if (sd[0] === 1'b1) vdac2 = vdac2 - dac2_dither0;
  end

  // comp2 keeps the sense of comp1
  real n2;

  always @(posedge clk2) if (clk2 === 1'b1) begin
    n2    = comp2_noise * noise.draw();
    comp2 <= vdac2 > vres + comp2_offset + n2;
  end

endmodule
