package dorsap_pkg;

  // CLK cycles from the stage-1 sampling edge (c4 rise) to the CLK rise that
  // registers the conversion's D, VALID and OVR (c14 rise of the next frame)
  localparam int LATENCY = 30;

  // fraction bits of the stage-2 scale in the product, and of the residue
  localparam int SCALE_FRACTION   = 16;
  localparam int RESIDUE_FRACTION = SCALE_FRACTION + 3;

  // dither generator, x^31 + x^28 + 1
  localparam logic [30:0] LFSR_SEED = 31'h2d5a_c3e1;

endpackage
