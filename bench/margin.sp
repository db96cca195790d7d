Levwake margin bench: slice at the margin condition, searched code, selected zero and selected one
.include ../netlist/levwake_bitcell.sp
.include ../netlist/levwake_sense.sp
.include ../netlist/levwake_sense_flop.sp
.include ../netlist/levwake_write_driver.sp
.include ../netlist/levwake_predecoder.sp
.include ../netlist/levwake_wl_driver.sp
.include ../netlist/levwake_delay_line.sp
.include ../netlist/levwake_arbiter.sp
.include ../netlist/levwake_colpair.sp
.include ../netlist/levwake_column.sp
.include ../netlist/levwake_slice.sp
.include ctrl_cosim.inc
.include margin_stim.inc

.param vdd=1.8

* supplies
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}

* input drivers
xdrv_clk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xdrv_wake wake_src 0 0 vdrv vdrv wake sky130_fd_sc_hd__buf_2
xdrv_ce ce_src 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2
xdrv_we we_src 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
xdrv_a0 a0_src 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xdrv_a1 a1_src 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xdrv_a2 a2_src 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xdrv_a3 a3_src 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2

xctrl vdrv 0 clk wake early code0 code1 code2 code3 cal fire ready fault arb_rst levwake_ctrl_bridge
xs vdd 0 clk ce we a0 a1 a2 a3 q code0 code1 code2 code3 fire ready arb_rst early rbl twl trip levwake_slice
xload 0 q 0 0 vdrv vdrv qload sky130_fd_sc_hd__dfxtp_1
croute q 0 20f

* stored data
* row 14 holds the selected one; every other row holds 0, whose read stack leaks most
* rows 6 and 14 are read because their RWL rises latest against TWL at ff_hot
.ic v(xs.xcp.c0_q)=0 v(xs.xcp.c0_qb)={vdd}
.ic v(xs.xcp.c1_q)=0 v(xs.xcp.c1_qb)={vdd}
.ic v(xs.xcp.c2_q)=0 v(xs.xcp.c2_qb)={vdd}
.ic v(xs.xcp.c3_q)=0 v(xs.xcp.c3_qb)={vdd}
.ic v(xs.xcp.c4_q)=0 v(xs.xcp.c4_qb)={vdd}
.ic v(xs.xcp.c5_q)=0 v(xs.xcp.c5_qb)={vdd}
.ic v(xs.xcp.c6_q)=0 v(xs.xcp.c6_qb)={vdd}
.ic v(xs.xcp.c7_q)=0 v(xs.xcp.c7_qb)={vdd}
.ic v(xs.xcp.c8_q)=0 v(xs.xcp.c8_qb)={vdd}
.ic v(xs.xcp.c9_q)=0 v(xs.xcp.c9_qb)={vdd}
.ic v(xs.xcp.c10_q)=0 v(xs.xcp.c10_qb)={vdd}
.ic v(xs.xcp.c11_q)=0 v(xs.xcp.c11_qb)={vdd}
.ic v(xs.xcp.c12_q)=0 v(xs.xcp.c12_qb)={vdd}
.ic v(xs.xcp.c13_q)=0 v(xs.xcp.c13_qb)={vdd}
.ic v(xs.xcp.c14_q)={vdd} v(xs.xcp.c14_qb)=0
.ic v(xs.xcp.c15_q)=0 v(xs.xcp.c15_qb)={vdd}

* column 0's flop starts at 1, so the selected-zero read moves q
.ic v(xs.xsf0.m1)=0 v(xs.xsf0.m2)={vdd} v(xs.xsf0.s1)={vdd} v(xs.xsf0.s2)=0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save clk ready rbl code0 code1 code2 code3 xs.se xs.so0 q twl trip fire early xs.rblr
tran 0.5n 672n
let se = xs.se
let so = xs.so0
let rblr = xs.rblr
wrdata margin_wave.txt se rbl ready code0 code1 code2 code3 clk q twl trip so fire early rblr
.endc
.end
