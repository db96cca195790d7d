Levwake energy bench: wake, calibrate, then steady reads of a word whose 16 bits are 0
.include ../netlist/levwake_column.sp
.include ../netlist/levwake_macro.sp
.include ctrl_cosim.inc
.include macro_harness.inc
.include energy_stim.inc

.param vdd=1.8

* supplies
* only the macro draws from vdd; drivers, loads and bridges run from vdrv
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}

xh vdd vdrv clk_src wake_src ce_src we_src a0_src a1_src a2_src a3_src
+ d0_src d1_src d2_src d3_src d4_src d5_src d6_src d7_src d8_src d9_src d10_src d11_src d12_src d13_src d14_src d15_src
+ clk wake ready fault fire code0 code1 code2 code3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 levwake_harness

* row 0 holds 0x0000
.ic
+ v(xh.xmacro.xcp.c0_q)=0 v(xh.xmacro.xcp.c0_qb)={vdd}
+ v(xh.xmacro.xcol1.xc0.q)=0 v(xh.xmacro.xcol1.xc0.qb)={vdd}
+ v(xh.xmacro.xcol2.xc0.q)=0 v(xh.xmacro.xcol2.xc0.qb)={vdd}
+ v(xh.xmacro.xcol3.xc0.q)=0 v(xh.xmacro.xcol3.xc0.qb)={vdd}
+ v(xh.xmacro.xcol4.xc0.q)=0 v(xh.xmacro.xcol4.xc0.qb)={vdd}
+ v(xh.xmacro.xcol5.xc0.q)=0 v(xh.xmacro.xcol5.xc0.qb)={vdd}
+ v(xh.xmacro.xcol6.xc0.q)=0 v(xh.xmacro.xcol6.xc0.qb)={vdd}
+ v(xh.xmacro.xcol7.xc0.q)=0 v(xh.xmacro.xcol7.xc0.qb)={vdd}
+ v(xh.xmacro.xcol8.xc0.q)=0 v(xh.xmacro.xcol8.xc0.qb)={vdd}
+ v(xh.xmacro.xcol9.xc0.q)=0 v(xh.xmacro.xcol9.xc0.qb)={vdd}
+ v(xh.xmacro.xcol10.xc0.q)=0 v(xh.xmacro.xcol10.xc0.qb)={vdd}
+ v(xh.xmacro.xcol11.xc0.q)=0 v(xh.xmacro.xcol11.xc0.qb)={vdd}
+ v(xh.xmacro.xcol12.xc0.q)=0 v(xh.xmacro.xcol12.xc0.qb)={vdd}
+ v(xh.xmacro.xcol13.xc0.q)=0 v(xh.xmacro.xcol13.xc0.qb)={vdd}
+ v(xh.xmacro.xcol14.xc0.q)=0 v(xh.xmacro.xcol14.xc0.qb)={vdd}
+ v(xh.xmacro.xcol15.xc0.q)=0 v(xh.xmacro.xcol15.xc0.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(vvdd)
tran 0.1n 392n
let isupply = i(vvdd)
wrdata energy_wave.txt isupply
.endc
.end
