// Every flop changes on the falling edge of clk, so the outputs are stable
// through the high phase in which the predecoder gates the wordlines.
module levwake_ctrl (
    input  logic       clk,
    input  logic       wake,
    input  logic       early,
    output logic [3:0] code,
    output logic       cal,
    output logic       fire,
    output logic       ready,
    output logic       fault,
    output logic       arb_rst
);

  typedef enum logic [2:0] {
    ASLEEP,
    START,
    FIRE,
    WAIT1,
    WAIT2,
    GUARD,
    DONE
  } state_t;

  state_t     state;
  logic       wake_meta;
  logic       wake_synced;
  logic       early_meta;
  logic       early_synced;
  logic [1:0] trial_bit;
  logic       zero_check;
  logic [3:0] trial_mask;
  logic [3:0] decided;

  // bit under trial, resolved from the synchronised arbiter decision
  always_comb begin
    trial_mask = 4'b0001 << trial_bit;
    decided    = early_synced ? (code & ~trial_mask) : code;
  end

  always_ff @(negedge clk or negedge wake) begin
    if (!wake) begin
      state        <= ASLEEP;
      wake_meta    <= 1'b0;
      wake_synced  <= 1'b0;
      early_meta   <= 1'b0;
      early_synced <= 1'b0;
      trial_bit    <= 2'd0;
      zero_check   <= 1'b0;
      code         <= 4'd0;
      cal          <= 1'b0;
      fire         <= 1'b0;
      ready        <= 1'b0;
      fault        <= 1'b0;
      arb_rst      <= 1'b1;
    end else begin
      wake_meta    <= 1'b1;
      wake_synced  <= wake_meta;

      // the decision taken at the edge that ends a fire cycle is used two
      // edges later; the arbiter is held one more cycle, so arb_rst never
      // rises on the edge that samples it
      early_meta   <= early;
      early_synced <= early_meta;

      case (state)
        ASLEEP:
        if (wake_synced) begin
          state     <= START;
          cal       <= 1'b1;
          code      <= 4'b1000;
          trial_bit <= 2'd3;
        end

        START: begin
          state   <= FIRE;
          fire    <= 1'b1;
          arb_rst <= 1'b0;
        end

        FIRE: begin
          state <= WAIT1;
          fire  <= 1'b0;
        end

        WAIT1: begin
          state   <= WAIT2;
          arb_rst <= 1'b1;
        end

        WAIT2:
        if (zero_check) begin
          state <= DONE;
          cal   <= 1'b0;
          ready <= !early_synced;
          fault <= 1'b1;
        end else if (trial_bit != 2'd0) begin
          state     <= FIRE;
          code      <= decided | (trial_mask >> 1);
          trial_bit <= trial_bit - 2'd1;
          fire      <= 1'b1;
          arb_rst   <= 1'b0;
        end else if (decided != 4'd0) begin
          state <= GUARD;
          code  <= decided - 4'd1;
        end else begin
          // code 1 was early too: try code 0 once before giving up
          state      <= FIRE;
          code       <= 4'd0;
          zero_check <= 1'b1;
          fire       <= 1'b1;
          arb_rst    <= 1'b0;
        end

        GUARD: begin
          state <= DONE;
          cal   <= 1'b0;
          ready <= 1'b1;
        end

        default: ;
      endcase
    end
  end

endmodule
