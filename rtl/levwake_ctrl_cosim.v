// single input and output vectors keep vlnggen from reordering the ports
module levwake_ctrl_cosim (
    input  wire [2:0] din,
    output wire [7:0] dout
);

  levwake_ctrl ctrl (
      .clk    (din[0]),
      .wake   (din[1]),
      .early  (din[2]),
      .code   (dout[3:0]),
      .fire   (dout[4]),
      .ready  (dout[5]),
      .fault  (dout[6]),
      .arb_rst(dout[7])
  );

endmodule
