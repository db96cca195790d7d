`timescale 1ns / 1ps

module levwake_ctrl_tb;

  localparam int HALF_PERIOD = 10;
  localparam int DECISION_NS = 3;
  // twl falls this long after clk falls, and its fall resets the arbiter
  localparam real TWL_FALL_NS = 0.4;
  localparam int WAKE_TO_READY_CYCLES = 20;
  localparam int WINDOW = 32;
  localparam int TRACE_CYCLES = 1 << 15;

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

  // bookkeeping
  string case_name = "power-up";
  int    failures = 0;
  int    checks = 0;
  int    cases = 0;
  int    slowest_wake = 0;

  // every failure is counted, and the first three of each case are printed
  string reported_case = "";
  int    reported = 0;

  task automatic fail(input string message);
    failures++;
    if (case_name != reported_case) begin
      reported_case = case_name;
      reported = 0;
    end
    if (reported < 3) $display("fail: %s: %s", case_name, message);
    reported++;
  endtask

  task automatic check(input bit ok, input string message);
    checks++;
    if (!ok) fail(message);
  endtask

  function automatic bit is_known(input logic [3:0] bits);
    for (int i = 0; i < 4; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  // clock
  bit clock_running = 1'b0;
  always #(HALF_PERIOD) if (clock_running) clk = !clk;

  // trace of every cycle, sampled at the rising edge
  // outputs move only on falling edges, so the rising edge sees the whole cycle's value
  int         falls = 0;
  realtime    last_fall = -1.0;
  logic [3:0] trace_code   [TRACE_CYCLES];
  logic       trace_fire   [TRACE_CYCLES];
  logic       trace_ready  [TRACE_CYCLES];
  logic       trace_fault  [TRACE_CYCLES];
  logic       trace_arb    [TRACE_CYCLES];
  logic       trace_wake   [TRACE_CYCLES];
  realtime    trace_time   [TRACE_CYCLES];

  always @(negedge clk) begin
    falls++;
    last_fall = $realtime;
    if (falls >= TRACE_CYCLES) $fatal(1, "trace full after %0d cycles", falls);
  end

  always @(posedge clk) begin
    trace_code[falls]  = code;
    trace_fire[falls]  = fire;
    trace_ready[falls] = ready;
    trace_fault[falls] = fault;
    trace_arb[falls]   = arb_rst;
    trace_wake[falls]  = wake;
    trace_time[falls]  = $realtime;
  end

  // replica race and arbiter
  // right_code is the largest code whose SE still comes after TRIP; -1 is early at every code
  // and 16 late at every code
  int right_code = 0;
  bit arbiter_held = 1'b0;

  function automatic logic race_early(input logic [3:0] trial);
    int value;
    if (!is_known(trial)) return 1'bx;
    value = trial;
    return value > right_code;
  endfunction

  always @(posedge clk)
    if (fire === 1'b1) begin : race
      logic [3:0] trial;
      trial = code;
      #(DECISION_NS);
      if (arb_rst === 1'b0 && wake === 1'b1 && !arbiter_held) begin
        arbiter_held = 1'b1;
        early = race_early(trial);
      end
    end

  always @(posedge arb_rst or negedge wake) begin
    arbiter_held = 1'b0;
    early = 1'b0;
  end

  always @(negedge clk) begin
    #(TWL_FALL_NS);
    arbiter_held = 1'b0;
    early = 1'b0;
  end

  // asleep values
  // WAKE low must reset every output at once, with or without a clock
  task automatic check_asleep(input string when);
    check(ready === 1'b0 && fire === 1'b0 && fault === 1'b0 && arb_rst === 1'b1 && is_known(code),
          $sformatf("%s: code %b fire %b ready %b fault %b arb_rst %b, not the reset values",
                    when, code, fire, ready, fault, arb_rst));
  endtask

  always @(negedge wake) begin
    #0.5;
    if (wake === 1'b0) check_asleep("0.5 ns after WAKE fell");
  end

  always @(clk)
    if (wake === 1'b0) begin
      #0.5;
      if (wake === 1'b0) check_asleep("clock edge while WAKE is low");
    end

  // while awake, outputs move only on a falling clock edge
  always @(code or fire or ready or fault or arb_rst)
    if (wake === 1'b1 && $realtime != last_fall)
      fail($sformatf("an output moved at %0.1f ns, away from a falling clock edge", $realtime));

  // sequencing helpers
  int wake_fall = 0;
  realtime wake_time = 0.0;

  task automatic start_clock;
    clock_running = 1'b1;
  endtask

  task automatic stop_clock_low;
    @(negedge clk);
    #1;
    clock_running = 1'b0;
  endtask

  task automatic stop_clock_high;
    @(posedge clk);
    #1;
    clock_running = 1'b0;
  endtask

  task automatic raise_wake(input int right);
    right_code = right;
    wake = 1'b1;
    wake_fall = falls;
    wake_time = $realtime;
  endtask

  // puts the controller to sleep and wakes it 5 ns into a low phase
  task automatic fresh_wake(input int right);
    if (wake !== 1'b0) begin
      @(negedge clk);
      #5;
      wake = 1'b0;
    end
    repeat (2) @(negedge clk);
    #5;
    raise_wake(right);
  endtask

  task automatic wait_falls(input int count, input real delay_ns);
    repeat (count) @(negedge clk);
    #(delay_ns);
  endtask

  // plan of one search
  int         planned_trials[5];
  int         planned_count;
  int         planned_code;
  logic       planned_ready;
  logic       planned_fault;

  task automatic plan_search(input int right);
    int decided;
    int trial;
    decided = 0;
    planned_count = 0;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      trial = decided | (1 << bit_index);
      planned_trials[planned_count++] = trial;
      if (trial <= right) decided = trial;
    end
    if (decided != 0) begin
      planned_code  = decided - 1;
      planned_ready = 1'b1;
      planned_fault = 1'b0;
    end else begin
      // a search that ends at 0 compares code 0 once more
      planned_trials[planned_count++] = 0;
      planned_code  = 0;
      planned_ready = (right >= 0);
      planned_fault = 1'b1;
    end
  endtask

  // judged window of the search that began when WAKE last rose
  int first;
  int last;
  int fire_at[8];
  int fire_count;
  int search_end;

  task automatic judge_fires;
    fire_count = 0;
    for (int i = first; i <= last; i++) begin
      if (trace_fire[i] === 1'b1) begin
        if (fire_count < 8) fire_at[fire_count] = i;
        fire_count++;
      end else if (trace_fire[i] !== 1'b0) begin
        fail($sformatf("FIRE unknown in cycle %0d after WAKE", i - wake_fall));
      end
    end
    check(fire_count == planned_count,
          $sformatf("%0d fires, expected %0d", fire_count, planned_count));
    if (fire_count > 8) fire_count = 8;
    for (int k = 0; k < fire_count && k < planned_count; k++)
      check(trace_code[fire_at[k]] === 4'(planned_trials[k]),
            $sformatf("trial %0d fired code %b, expected %0d", k, trace_code[fire_at[k]],
                      planned_trials[k]));
    // the four bit trials run back to back; a check of code 0 fires after one cycle without a fire
    for (int k = 1; k < fire_count; k++)
      check(fire_at[k] - fire_at[k-1] == (k < 4 ? 1 : 2),
            $sformatf("trial %0d fired %0d cycles after the one before, expected %0d",
                      k, fire_at[k] - fire_at[k-1], k < 4 ? 1 : 2));
    if (fire_count > 0)
      check(fire_at[0] == wake_fall + 3,
            $sformatf("first trial fired in cycle %0d after WAKE, expected 3",
                      fire_at[0] - wake_fall));
  endtask

  // two synchroniser flops: nothing can move before the third falling edge after WAKE
  task automatic judge_release;
    for (int i = first; i <= wake_fall + 2; i++)
      check(trace_fire[i] === 1'b0 && trace_ready[i] === 1'b0
            && trace_fault[i] === 1'b0 && trace_arb[i] === 1'b1,
            $sformatf("outputs moved in cycle %0d after WAKE, before the synchroniser released",
                      i - wake_fall));
  endtask

  // arbiter released for the search's fire cycles alone; twl resets it between them
  task automatic judge_arbiter;
    bit firing;
    check(trace_arb[fire_at[0] - 1] === 1'b1, "the first trial fired out of an arbiter not in reset");
    for (int i = first; i <= last; i++) begin
      firing = 1'b0;
      for (int k = 0; k < fire_count; k++) if (i == fire_at[k]) firing = 1'b1;
      if (firing && trace_arb[i] !== 1'b0)
        fail($sformatf("arb_rst %b in the fire cycle %0d after WAKE", trace_arb[i], i - wake_fall));
      if (!firing && trace_arb[i] !== 1'b1)
        fail($sformatf("arb_rst %b in cycle %0d after WAKE, away from a fire", trace_arb[i],
                       i - wake_fall));
    end
  endtask

  // end of the search: READY, or FAULT alone
  // READY rises on the second edge after the last fire cycle, never while its SE may be high;
  // FAULT on the edge that samples a check of code 0
  task automatic judge_end;
    int settled;
    settled = -1;
    for (int i = last; i >= first; i--)
      if (trace_ready[i] !== 1'b0 || trace_fault[i] !== 1'b0) settled = i;
    check(settled >= 0, $sformatf("neither READY nor FAULT within %0d cycles", WINDOW));
    search_end = fire_at[fire_count-1] + 2;

    if (settled >= 0) begin
      check(settled == search_end - (planned_fault ? 1 : 0),
            $sformatf("READY or FAULT first in cycle %0d, expected %0d", settled - wake_fall,
                      search_end - (planned_fault ? 1 : 0) - wake_fall));
      for (int i = first; i < search_end; i++)
        check(trace_ready[i] === 1'b0,
              $sformatf("READY %b in cycle %0d, before the search ended", trace_ready[i],
                        i - wake_fall));
      check(search_end - wake_fall <= WAKE_TO_READY_CYCLES,
            $sformatf("wake to end of search %0d cycles, limit %0d", search_end - wake_fall,
                      WAKE_TO_READY_CYCLES));
      if (search_end - wake_fall > slowest_wake) slowest_wake = search_end - wake_fall;

      for (int i = search_end; i <= last; i++) begin
        check(trace_ready[i] === planned_ready && trace_fault[i] === planned_fault,
              $sformatf("READY %b FAULT %b in cycle %0d, expected %b %b", trace_ready[i],
                        trace_fault[i], i - wake_fall, planned_ready, planned_fault));
        check(trace_code[i] === 4'(planned_code),
              $sformatf("final code %b in cycle %0d, expected %0d", trace_code[i],
                        i - wake_fall, planned_code));
        check(trace_fire[i] === 1'b0,
              $sformatf("FIRE %b in cycle %0d, after the search ended", trace_fire[i],
                        i - wake_fall));
      end
    end
  endtask

  // judges the search once WINDOW cycles have passed since WAKE rose
  task automatic judge_search(input int right);
    plan_search(right);
    cases++;
    wait_falls(WINDOW - (falls - wake_fall), 1);

    first = wake_fall;
    if (!(trace_time[first] > wake_time)) first++;
    last = wake_fall + WINDOW - 1;
    for (int i = first; i <= last; i++)
      if (trace_wake[i] !== 1'b1) $fatal(1, "%s: WAKE fell inside the judged window", case_name);

    judge_fires();
    if (fire_count > 0) begin
      judge_release();
      judge_arbiter();
      judge_end();
    end
  endtask

  // WAKE dropped once in every state
  localparam int STATES = 6;
  bit dropped_in[STATES];

  function automatic string state_name(input int index);
    case (index)
      0: return "ASLEEP";
      1: return "SEARCH";
      2: return "GUARD";
      3: return "ZERO_CHECK";
      4: return "FINISH";
      default: return "DONE";
    endcase
  endfunction

  task automatic note_state;
    string name;
    name = dut.state.name();
    for (int i = 0; i < STATES; i++) if (name == state_name(i)) dropped_in[i] = 1'b1;
  endtask

  task automatic drop_during_search(input int right, input int cycle, input int offset_ns,
                                    input int next_right);
    case_name = $sformatf("WAKE dropped %0d ns into cycle %0d of the search for %0d", offset_ns,
                          cycle, right);
    fresh_wake(right);
    if (cycle == 0) #(offset_ns - 5);
    else wait_falls(cycle, offset_ns);
    note_state();
    wake = 1'b0;

    #25;
    @(negedge clk);
    #5;
    raise_wake(next_right);
    case_name = $sformatf("search for %0d after WAKE dropped %0d ns into cycle %0d", next_right,
                          offset_ns, cycle);
    judge_search(next_right);
  endtask

  // WAKE low for less than a clock period, the clock running
  task automatic short_pulse(input int right, input int cycle, input int offset_ns,
                             input real width_ns, input int next_right);
    case_name = $sformatf("%0.1f ns WAKE pulse %0d ns into cycle %0d of the search for %0d",
                          width_ns, offset_ns, cycle, right);
    fresh_wake(right);
    wait_falls(cycle, offset_ns);
    wake = 1'b0;
    #(width_ns);
    raise_wake(next_right);
    case_name = {case_name, ", then the search"};
    judge_search(next_right);
  endtask

  // WAKE low for less than a clock period, the clock stopped
  task automatic stopped_pulse(input int right, input int cycle, input bit stop_high,
                               input int next_right);
    string level;
    if (stop_high) level = "high";
    else level = "low";
    case_name = $sformatf("5 ns WAKE pulse, clock stopped %s in cycle %0d of the search for %0d",
                          level, cycle, right);
    fresh_wake(right);
    wait_falls(cycle - 1, 0);
    if (stop_high) stop_clock_high();
    else stop_clock_low();
    #40;
    wake = 1'b0;
    #5;
    raise_wake(next_right);
    #100;
    check(falls == wake_fall, "the clock did not stay stopped");
    check_asleep("100 ns after the pulse, clock stopped");
    #7;
    start_clock();
    case_name = {case_name, ", then the search"};
    judge_search(next_right);
  endtask

  initial begin
    // WAKE unknown while the supply ramps, then low
    // the RTL resets on an edge of WAKE, which X to 0 gives after time 0
    #2 wake = 1'b0;
    #3 start_clock();

    // every right code, early at every code, and late at every code
    for (int right = -1; right <= 16; right++) begin
      if (right < 0) case_name = "early at every code";
      else if (right > 15) case_name = "late at every code";
      else case_name = $sformatf("right code %0d", right);
      fresh_wake(right);
      judge_search(right);
    end

    // a wake that stays high starts no second search
    case_name = "WAKE held high after a search";
    fresh_wake(9);
    judge_search(9);
    wait_falls(WINDOW, 0);
    for (int i = wake_fall + WINDOW; i < falls; i++)
      check(trace_fire[i] === 1'b0 && trace_ready[i] === 1'b1
            && trace_code[i] === 4'(planned_code),
            $sformatf("cycle %0d after WAKE: FIRE %b READY %b code %b", i - wake_fall,
                      trace_fire[i], trace_ready[i], trace_code[i]));

    // WAKE dropped in every cycle of a search, in the low and the high phase
    for (int cycle = 0; cycle <= 21; cycle++) begin
      drop_during_search(6, cycle, 7, 11);
      drop_during_search(6, cycle, 15, 2);
      drop_during_search(0, cycle, 7, 3);
      drop_during_search(-1, cycle, 15, 13);
    end
    case_name = "drops in every state";
    for (int i = 0; i < STATES; i++)
      check(dropped_in[i], $sformatf("WAKE was never dropped in %s", state_name(i)));

    // short pulses, clock running
    short_pulse(5, 24, 3, 4.0, 12);
    short_pulse(5, 24, 16, 8.0, 1);
    short_pulse(12, 24, 6, 8.0, 7);
    short_pulse(7, 24, 5, 19.0, 15);
    short_pulse(9, 24, 12, 0.5, 4);
    short_pulse(10, 4, 12, 3.0, 10);
    short_pulse(3, 5, 17, 6.0, 14);
    short_pulse(0, 17, 12, 5.0, 8);
    short_pulse(-1, 24, 4, 2.0, 6);

    // short pulses, clock stopped
    stopped_pulse(9, 24, 1'b0, 5);
    stopped_pulse(9, 24, 1'b1, 13);
    stopped_pulse(4, 4, 1'b0, 10);
    stopped_pulse(2, 6, 1'b1, 0);
    stopped_pulse(-1, 24, 1'b0, 16);

    if (checks == 0) $fatal(1, "no check ran");
    $display("%0d checks in %0d searches, wake to end of search at most %0d cycles", checks,
             cases, slowest_wake);
    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin
    #5ms;
    $fatal(1, "time-out in %s", case_name);
  end

endmodule
