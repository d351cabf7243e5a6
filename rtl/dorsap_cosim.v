module dorsap_cosim (
  input  [4:0]  din,
  output [35:0] dout
);

  dorsap_ctrl control (
    .clk    (din[4]),
    .rst_n  (din[3]),
    .comp1  (din[2]),
    .comp2  (din[1]),
    .cal_en (din[0]),
    .sh1    (dout[35]),
    .trk1   (dout[34]),
    .b1     (dout[33:29]),
    .hb     (dout[28]),
    .dp     (dout[27]),
    .dm     (dout[26]),
    .clk1   (dout[25]),
    .rst    (dout[24]),
    .sh2    (dout[23]),
    .trk2   (dout[22]),
    .b2     (dout[21:16]),
    .sd     (dout[15:13]),
    .clk2   (dout[12]),
    .d      (dout[11:2]),
    .valid  (dout[1]),
    .ovr    (dout[0])
  );

endmodule
