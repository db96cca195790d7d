Levwake energy split bench: the energy bench's reads with one supply for each block group
.include ../netlist/levwake_column.sp
.include ../build/energy_split/levwake_macro_split.sp
.include ctrl_cosim.inc
.include ../build/energy_split/levwake_harness_split.inc
.include energy_stim.inc

.param vdd=1.8

* supplies
* vdd feeds only the macro's tie-offs, each block group has its own source, and the drivers,
* loads and bridges run from vdrv
vvdd vdd 0 {vdd}
vvdd_predecoder vdd_predecoder 0 {vdd}
vvdd_wordline vdd_wordline 0 {vdd}
vvdd_colpair vdd_colpair 0 {vdd}
vvdd_array vdd_array 0 {vdd}
vvdd_sense vdd_sense 0 {vdd}
vvdd_sense_flop vdd_sense_flop 0 {vdd}
vvdd_write vdd_write 0 {vdd}
vvdd_delay_line vdd_delay_line 0 {vdd}
vvdd_arbiter vdd_arbiter 0 {vdd}
vvdrv vdrv 0 {vdd}

xh vdd vdd_predecoder vdd_wordline vdd_colpair vdd_array vdd_sense
+ vdd_sense_flop vdd_write vdd_delay_line vdd_arbiter
+ vdrv clk_src wake_src ce_src we_src a0_src a1_src a2_src a3_src
+ d0_src d1_src d2_src d3_src d4_src d5_src d6_src d7_src d8_src d9_src d10_src d11_src d12_src d13_src d14_src d15_src
+ clk wake ready fault fire code0 code1 code2 code3
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 levwake_harness_split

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
save i(vvdd) i(vvdd_predecoder) i(vvdd_wordline) i(vvdd_colpair) i(vvdd_array) i(vvdd_sense) i(vvdd_sense_flop) i(vvdd_write) i(vvdd_delay_line) i(vvdd_arbiter)
tran 0.1n 392n
let i_ties = i(vvdd)
let i_predecoder = i(vvdd_predecoder)
let i_wordline = i(vvdd_wordline)
let i_colpair = i(vvdd_colpair)
let i_array = i(vvdd_array)
let i_sense = i(vvdd_sense)
let i_sense_flop = i(vvdd_sense_flop)
let i_write = i(vvdd_write)
let i_delay_line = i(vvdd_delay_line)
let i_arbiter = i(vvdd_arbiter)
wrdata energy_split_wave.txt i_ties i_predecoder i_wordline i_colpair i_array i_sense i_sense_flop i_write i_delay_line i_arbiter
.endc
.end
