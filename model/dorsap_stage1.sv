`timescale 1ns / 1ps

module dorsap_stage1 (
  input  logic       sh1,
  input  logic [4:0] b1,
  input  logic       hb,
  input  logic       dp,
  input  logic       dm,
  input  logic       clk1,
  input  logic       rst,
  input  real        vin,
  input  real        slope,
  input  real        track_c0,
  input  real        track_c1,
  input  real        track_c2,
  input  real        track_c3,
  input  real        track_tau,
  input  real        track_tau2,
  input  real        track_tau4,
  input  real        track_tau6,
  input  real        track_tau8,
  input  real        track_delay,
  input  real        ktc_noise,
  input  real        dac1_bit4,
  input  real        dac1_bit3,
  input  real        dac1_bit2,
  input  real        dac1_bit1,
  input  real        dac1_bit0,
  input  real        dac1_half,
  input  real        comp1_offset,
  input  real        comp1_noise,
  input  real        res_gain,
  input  real        settle_error,
  input  real        res_offset,
  input  real        ota_offset,
  input  real        beta,
  input  real        res_noise,
  input  real        dac1_dither = 0.0,
  output logic       comp1,
  output real        residue
);

  // Every event checks that its line reached a known level. Icarus starts the
  // controller's lines at x, and an edge out of x would take a noise draw
  // that a two-state simulator never takes.
  dorsap_noise::gaussian_source noise;

  initial begin
    noise = new(1);
    comp1 = 1'b0;
  end

  // sampling at the top-plate switch opening
  // The switch opens track_delay after the sh1 edge, so the input is taken
  // that much later. The lag tau(v) moves with the input level, and its
  // second-order term tau(v) tau'(v) slope^2 reaches half an LSB at the
  // Nyquist slope at ss_cold.
  real u;
  real tau;
  real tau_derivative;
  real e_track;
  real n_ktc;
  real vs = 0.0;

  always @(negedge sh1) if (sh1 === 1'b0) begin
    u              = vin + track_delay * slope;
    tau            = track_tau + track_tau2 * u ** 2 + track_tau4 * u ** 4
                     + track_tau6 * u ** 6 + track_tau8 * u ** 8;
    tau_derivative = 2 * track_tau2 * u + 4 * track_tau4 * u ** 3
                     + 6 * track_tau6 * u ** 5 + 8 * track_tau8 * u ** 7;
    e_track = track_c0 + track_c1 * u + track_c2 * u ** 2 + track_c3 * u ** 3
              - tau * slope + tau * tau_derivative * slope ** 2;
    n_ktc   = ktc_noise * noise.draw();
    vs      = u + e_track + n_ktc;
  end

  // DAC level from the weight of each bit, the half unit flips after the last bit
  // Each weight is added in a statement of its own because Verilator
  // regroups -0.8 + a + b as -0.8 + (a + b), which rounds a tie differently
  // from Icarus.
  real vdac;

  always @* begin
    vdac = -0.8;
    if (b1[4]) vdac = vdac + dac1_bit4;
    if (b1[3]) vdac = vdac + dac1_bit3;
    if (b1[2]) vdac = vdac + dac1_bit2;
    if (b1[1]) vdac = vdac + dac1_bit1;
    if (b1[0]) vdac = vdac + dac1_bit0;
    if (hb) vdac = vdac + dac1_half;
  end

  // comp1 is high when the DAC is above the input
  real n1;

  always @(posedge clk1) if (clk1 === 1'b1) begin
    n1    = comp1_noise * noise.draw();
    comp1 <= vdac > vs + comp1_offset + n1;
  end

  // dither capacitor, p = +1 with dp and -1 with dm
  // dac1_dither is its weight at the input. It is zero when a bench leaves
  // the port open, which only a bench that holds CAL_EN low may do.
  real vdither;

  always @* vdither = dp === 1'b1 && dm !== 1'b1 ? dac1_dither
                    : dm === 1'b1 && dp !== 1'b1 ? -dac1_dither
                    : 0.0;

  // residue amplifier
  // The output is given the value that it reaches at the end of the amplify
  // phase as soon as rst falls, because stage 2 takes nothing else. It still
  // follows b1, hb and the dither, so a line that moves while amplifying
  // shows. The dither settles with the rest of the residue.
  real n_res = 0.0;

  always @(negedge rst) if (rst === 1'b0) n_res = res_noise * noise.draw();

  always @*
    residue = rst !== 1'b0 ? 0.0
                           : (1.0 - settle_error) * res_gain * (vs - vdac + vdither)
                             + res_offset + ota_offset / beta + n_res;

endmodule
