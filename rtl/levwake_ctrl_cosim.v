// single input and output vectors keep vlnggen from reordering the ports
module levwake_ctrl_cosim (
    input  wire [2:0] din,
    output wire [8:0] dout
);

  levwake_ctrl ctrl (
      .clk    (din[0]),
      .wake   (din[1]),
      .early  (din[2]),
      .code   (dout[3:0]),
      .cal    (dout[4]),
      .fire   (dout[5]),
      .ready  (dout[6]),
      .fault  (dout[7]),
      .arb_rst(dout[8])
  );

endmodule
