module dorsap_cosim (
  input  [3:0]  din,
  output [30:0] dout
);

  dorsap_ctrl control (
    .clk   (din[3]),
    .rst_n (din[2]),
    .comp1 (din[1]),
    .comp2 (din[0]),
    .sh1   (dout[30]),
    .trk1  (dout[29]),
    .b1    (dout[28:24]),
    .hb    (dout[23]),
    .clk1  (dout[22]),
    .rst   (dout[21]),
    .sh2   (dout[20]),
    .trk2  (dout[19]),
    .b2    (dout[18:13]),
    .clk2  (dout[12]),
    .d     (dout[11:2]),
    .valid (dout[1]),
    .ovr   (dout[0])
  );

endmodule
