current_design levwake_ctrl

set period 20.0
set outputs [get_ports {code[*] fire ready fault arb_rst}]

# clock
create_clock -name clk -period $period [get_ports clk]
# the host clock's 100 ps edge
set_input_transition 0.1 [get_ports clk]

# outputs
# every flop launches on the falling edge, and the predecoder gates the wordlines with these
# outputs in the next high phase. Each must settle 1 ns before the rising edge, the macro's own
# input setup.
set_output_delay -max 1.0 -clock clk $outputs
# the same falling edge closes the predecoder's clock gate about two inverter delays later. An
# output that moves within 0.2 ns of it could leave a runt on a line.
set_output_delay -min -0.2 -clock clk -clock_fall -add_delay $outputs
# each output drives one small inverter of the macro and a short wire
set_load 0.005 $outputs

# asynchronous input
# wake low resets every flop at once, and its release passes a two-flop synchroniser. The reset
# keeps a bound on its spread but no hold or removal check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports wake]
set_false_path -hold -from [get_ports wake]
# a zero input delay only gives the port a clock, to keep every endpoint constrained, and the
# bound above replaces it
set_input_delay 0.0 -clock clk [get_ports wake]

# arbiter decision
# early is launched by the fire cycle that follows one falling edge and sampled at the next. The
# macro bench's rows hold it settled 4.5 ns before the sampling edge at ss_cold, 15.5 ns after the
# launching edge, which leaves room for a slow tie at the hot slow crossing, and held 0.35 ns
# after it at ff_hot, until twl has fallen and reset the arbiter.
set_input_delay -max 15.5 -clock clk -clock_fall [get_ports early]
set_input_delay -min 0.35 -clock clk -clock_fall -add_delay [get_ports early]

# edges of a small kit buffer into a short wire
set_input_transition 0.15 [get_ports {wake early}]

# the sign-off derate, here too so that the flow repairs against it
set_timing_derate -early 0.95
set_timing_derate -late 1.05
