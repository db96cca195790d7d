Levwake macro bench: wake, calibrate, checkerboard, inverse, sleep, aborted wake, second wake
.include ../netlist/levwake_column.sp
.include ../netlist/levwake_macro.sp
.include ctrl_cosim.inc
.include macro_harness.inc
.include macro_stim.inc

.param vdd=1.8

* supplies
* the macro's supply ramps with wake low; drivers and loads have their own
vvdd vdd 0 pwl(0 0 20n {vdd})
vvdrv vdrv 0 {vdd}

xh vdd vdrv clk_src wake_src ce_src we_src a0_src a1_src a2_src a3_src
+ d0_src d1_src d2_src d3_src d4_src d5_src d6_src d7_src d8_src d9_src d10_src d11_src d12_src d13_src d14_src d15_src
+ clk wake ready fault cal code0 code1 code2 code3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 levwake_harness

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save clk wake ready fault cal code0 code1 code2 code3 xh.xmacro.se xh.fire xh.early q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
tran 0.5n 2812n
let se = xh.xmacro.se
let fire = xh.fire
let early = xh.early
wrdata macro_wave.txt clk wake ready fault cal code0 code1 code2 code3 se fire early q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
.end
