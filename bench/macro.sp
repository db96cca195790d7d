Levwake macro bench: wake, calibrate, checkerboard at the setup and hold times, inverse, sleep, aborted wake, second wake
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
+ clk wake ready fault fire code0 code1 code2 code3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 levwake_harness

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save clk wake ready fault fire code0 code1 code2 code3 xh.xmacro.se xh.early q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
save xh.xmacro.twl xh.xmacro.rblr xh.xmacro.wen xh.xmacro.wenb
save xh.xmacro.rwl0 xh.xmacro.rwl1 xh.xmacro.rwl2 xh.xmacro.rwl3 xh.xmacro.rwl4 xh.xmacro.rwl5 xh.xmacro.rwl6 xh.xmacro.rwl7 xh.xmacro.rwl8 xh.xmacro.rwl9 xh.xmacro.rwl10 xh.xmacro.rwl11 xh.xmacro.rwl12 xh.xmacro.rwl13 xh.xmacro.rwl14 xh.xmacro.rwl15
save xh.xmacro.wwl0 xh.xmacro.wwl1 xh.xmacro.wwl2 xh.xmacro.wwl3 xh.xmacro.wwl4 xh.xmacro.wwl5 xh.xmacro.wwl6 xh.xmacro.wwl7 xh.xmacro.wwl8 xh.xmacro.wwl9 xh.xmacro.wwl10 xh.xmacro.wwl11 xh.xmacro.wwl12 xh.xmacro.wwl13 xh.xmacro.wwl14 xh.xmacro.wwl15
save xh.ce xh.we xh.a0 xh.a1 xh.a2 xh.a3 xh.d0 xh.d1 xh.d2 xh.d3 xh.d4 xh.d5 xh.d6 xh.d7 xh.d8 xh.d9 xh.d10 xh.d11 xh.d12 xh.d13 xh.d14 xh.d15
* steps of up to 2 ns move no figure and save about a tenth of the iterations
tran 0.5n 1952n 0 2n
let se = xh.xmacro.se
let early = xh.early
let twl = xh.xmacro.twl
let rblr = xh.xmacro.rblr
let wen = xh.xmacro.wen
let wenb = xh.xmacro.wenb
let rwl0 = xh.xmacro.rwl0
let rwl1 = xh.xmacro.rwl1
let rwl2 = xh.xmacro.rwl2
let rwl3 = xh.xmacro.rwl3
let rwl4 = xh.xmacro.rwl4
let rwl5 = xh.xmacro.rwl5
let rwl6 = xh.xmacro.rwl6
let rwl7 = xh.xmacro.rwl7
let rwl8 = xh.xmacro.rwl8
let rwl9 = xh.xmacro.rwl9
let rwl10 = xh.xmacro.rwl10
let rwl11 = xh.xmacro.rwl11
let rwl12 = xh.xmacro.rwl12
let rwl13 = xh.xmacro.rwl13
let rwl14 = xh.xmacro.rwl14
let rwl15 = xh.xmacro.rwl15
let wwl0 = xh.xmacro.wwl0
let wwl1 = xh.xmacro.wwl1
let wwl2 = xh.xmacro.wwl2
let wwl3 = xh.xmacro.wwl3
let wwl4 = xh.xmacro.wwl4
let wwl5 = xh.xmacro.wwl5
let wwl6 = xh.xmacro.wwl6
let wwl7 = xh.xmacro.wwl7
let wwl8 = xh.xmacro.wwl8
let wwl9 = xh.xmacro.wwl9
let wwl10 = xh.xmacro.wwl10
let wwl11 = xh.xmacro.wwl11
let wwl12 = xh.xmacro.wwl12
let wwl13 = xh.xmacro.wwl13
let wwl14 = xh.xmacro.wwl14
let wwl15 = xh.xmacro.wwl15
let pin_ce = xh.ce
let pin_we = xh.we
let pin_a0 = xh.a0
let pin_a1 = xh.a1
let pin_a2 = xh.a2
let pin_a3 = xh.a3
let pin_d0 = xh.d0
let pin_d1 = xh.d1
let pin_d2 = xh.d2
let pin_d3 = xh.d3
let pin_d4 = xh.d4
let pin_d5 = xh.d5
let pin_d6 = xh.d6
let pin_d7 = xh.d7
let pin_d8 = xh.d8
let pin_d9 = xh.d9
let pin_d10 = xh.d10
let pin_d11 = xh.d11
let pin_d12 = xh.d12
let pin_d13 = xh.d13
let pin_d14 = xh.d14
let pin_d15 = xh.d15
wrdata macro_wave.txt clk wake ready fault code0 code1 code2 code3 se fire early q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 twl rblr wen wenb rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 pin_ce pin_we pin_a0 pin_a1 pin_a2 pin_a3 pin_d0 pin_d1 pin_d2 pin_d3 pin_d4 pin_d5 pin_d6 pin_d7 pin_d8 pin_d9 pin_d10 pin_d11 pin_d12 pin_d13 pin_d14 pin_d15
.endc
.end
