// The d_cosim shim reads each port through an int mask, which loses every
// bit above 31. The outputs are therefore split into two ports of 32 bits or
// fewer whose names sort in the order they are declared, so the generated
// model lists them in that order and the deck's nodes still run from sh1 to
// ovr.
module dorsap_cosim (
  input  [4:0]  din,
  output [17:0] dout_high,
  output [20:0] dout_low
);

  dorsap_ctrl control (
    .clk    (din[4]),
    .rst_n  (din[3]),
    .comp1  (din[2]),
    .comp2  (din[1]),
    .cal_en (din[0]),
    .sh1    (dout_high[17]),
    .trk1   (dout_high[16]),
    .b1     (dout_high[15:11]),
    .hb     (dout_high[10]),
    .dp     (dout_high[9]),
    .dm     (dout_high[8]),
    .clk1   (dout_high[7]),
    .rst    (dout_high[6]),
    .sh2    (dout_high[5]),
    .trk2   (dout_high[4]),
    .b2     ({dout_high[3:0], dout_low[20:19]}),
    .sd     (dout_low[18:16]),
    .clk2   (dout_low[15]),
    .d      (dout_low[14:5]),
    .df     (dout_low[4:2]),
    .valid  (dout_low[1]),
    .ovr    (dout_low[0])
  );

endmodule
