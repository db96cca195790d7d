`timescale 1ns / 1ps

module levwake_ctrl_reset_tb;

  logic       clk = 1'b0;
  logic       wake;
  logic       early = 1'b0;
  wire  [3:0] code;
  wire        fire;
  wire        ready;
  wire        fault;
  wire        arb_rst;

  levwake_ctrl dut (
      .clk    (clk),
      .wake   (wake),
      .early  (early),
      .code   (code),
      .fire   (fire),
      .ready  (ready),
      .fault  (fault),
      .arb_rst(arb_rst)
  );

  // bit by bit, because $isunknown on a concatenation of nets returns 1 in Icarus 13
  function automatic int count_unknown(input logic [7:0] bits);
    int count;
    count = 0;
    for (int i = 0; i < 8; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
    return count;
  endfunction

  logic [7:0] outputs;
  int         unknown_bits;

  initial begin
    if (count_unknown(8'bx) != 8 || count_unknown(8'b0110_1001) != 0
        || count_unknown(8'b0z0x_0000) != 2)
      $fatal(1, "the unknown-bit count is wrong on known vectors");

    // WAKE is unknown while the supply ramps, then low with the clock stopped
    // the RTL resets on an edge of WAKE, which X to 0 gives; the silicon flop resets on the level
    #1;
    outputs = {arb_rst, fault, ready, fire, code};
    $display("before reset: %0d unknown output bits", count_unknown(outputs));
    wake = 1'b0;

    #50;
    outputs = {arb_rst, fault, ready, fire, code};
    unknown_bits = count_unknown(outputs);
    $display("after reset: arb_rst %b fault %b ready %b fire %b code %b", outputs[7], outputs[6],
             outputs[5], outputs[4], outputs[3:0]);
    $display("unknown_bits = %0d", unknown_bits);
    $finish(0);
  end

endmodule
