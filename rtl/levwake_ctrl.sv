// Every flop changes on the falling edge of clk, so the outputs are stable
// through the high phase in which the predecoder gates the wordlines.
module levwake_ctrl (
    input  logic       clk,
    input  logic       wake,
    input  logic       early,
    output logic [3:0] code,
    output logic       fire,
    output logic       ready,
    output logic       fault,
    output logic       arb_rst
);

  typedef enum logic [2:0] {
    ASLEEP,
    SEARCH,
    GUARD,
    ZERO_CHECK,
    FINISH,
    DONE
  } state_t;

  state_t     state;
  logic       wake_meta;
  logic       wake_synced;
  logic [1:0] trial_bit;
  logic [3:0] trial_mask;
  logic [3:0] decided;
  logic       late_at_zero;

  // an early SE clears the bit under trial
  always_comb begin
    trial_mask = 4'b0001 << trial_bit;
    decided    = early ? (code & ~trial_mask) : code;
  end

  always_ff @(negedge clk or negedge wake) begin
    if (!wake) begin
      state        <= ASLEEP;
      wake_meta    <= 1'b0;
      wake_synced  <= 1'b0;
      trial_bit    <= 2'd0;
      late_at_zero <= 1'b0;
      code         <= 4'd0;
      fire         <= 1'b0;
      ready        <= 1'b0;
      fault        <= 1'b0;
      arb_rst      <= 1'b1;
    end else begin
      wake_meta   <= 1'b1;
      wake_synced <= wake_meta;

      // early is taken without a synchroniser: the arbiter's latches and metastability filter
      // settle it several nanoseconds before this edge, and twl's fall after it resets them.
      // It enters one flop at each edge, so a decision that resolves at the edge cannot split
      // the code.
      case (state)
        ASLEEP:
        if (wake_synced) begin
          state     <= SEARCH;
          fire      <= 1'b1;
          arb_rst   <= 1'b0;
          code      <= 4'b1000;
          trial_bit <= 2'd3;
        end

        SEARCH:
        if (trial_bit != 2'd0) begin
          code      <= decided | (trial_mask >> 1);
          trial_bit <= trial_bit - 2'd1;
        end else begin
          state   <= GUARD;
          code    <= decided;
          fire    <= 1'b0;
          arb_rst <= 1'b1;
        end

        // no fire cycle has run since the last decision, so ready can rise here while se is
        // low, and the column flops are not clocked by a late se of the search
        GUARD:
        if (code != 4'd0) begin
          state <= DONE;
          code  <= code - 4'd1;
          ready <= 1'b1;
        end else begin
          // code 1 was early too: try code 0 once before giving up
          state   <= ZERO_CHECK;
          fire    <= 1'b1;
          arb_rst <= 1'b0;
        end

        ZERO_CHECK: begin
          state        <= FINISH;
          fire         <= 1'b0;
          arb_rst      <= 1'b1;
          fault        <= 1'b1;
          late_at_zero <= !early;
        end

        FINISH: begin
          state <= DONE;
          ready <= late_at_zero;
        end

        default: ;
      endcase
    end
  end

endmodule
