* the devices leak femtoamperes at the cold corners, so gmin comes down from 1 pS, which across
* the 16 access drains of a read bitline alone would pull it down with about 25 pA
.option gmin=1e-15

* supplies
* the macro and its controller share vdd, whose current is the figure; drivers and loads run from vdrv
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}

* asleep: wake low, no access, inputs low
xdrv_ce 0 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2
xdrv_we 0 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
xdrv_a0 0 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xdrv_a1 0 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xdrv_a2 0 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xdrv_a3 0 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
xdrv_d0 0 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
xdrv_d1 0 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
xdrv_d2 0 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
xdrv_d3 0 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
xdrv_d4 0 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2
xdrv_d5 0 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_2
xdrv_d6 0 0 0 vdrv vdrv d6 sky130_fd_sc_hd__buf_2
xdrv_d7 0 0 0 vdrv vdrv d7 sky130_fd_sc_hd__buf_2
xdrv_d8 0 0 0 vdrv vdrv d8 sky130_fd_sc_hd__buf_2
xdrv_d9 0 0 0 vdrv vdrv d9 sky130_fd_sc_hd__buf_2
xdrv_d10 0 0 0 vdrv vdrv d10 sky130_fd_sc_hd__buf_2
xdrv_d11 0 0 0 vdrv vdrv d11 sky130_fd_sc_hd__buf_2
xdrv_d12 0 0 0 vdrv vdrv d12 sky130_fd_sc_hd__buf_2
xdrv_d13 0 0 0 vdrv vdrv d13 sky130_fd_sc_hd__buf_2
xdrv_d14 0 0 0 vdrv vdrv d14 sky130_fd_sc_hd__buf_2
xdrv_d15 0 0 0 vdrv vdrv d15 sky130_fd_sc_hd__buf_2
xdrv_wake 0 0 0 vdrv vdrv wake sky130_fd_sc_hd__buf_2

xctrl vdd 0 clk wake early code0 code1 code2 code3 fire ready fault arb_rst levwake_ctrl_cells
xmacro vdd 0 clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ code0 code1 code2 code3 fire ready arb_rst early levwake_macro
xload0 0 q0 0 0 vdrv vdrv qload0 sky130_fd_sc_hd__dfxtp_1
xload1 0 q1 0 0 vdrv vdrv qload1 sky130_fd_sc_hd__dfxtp_1
xload2 0 q2 0 0 vdrv vdrv qload2 sky130_fd_sc_hd__dfxtp_1
xload3 0 q3 0 0 vdrv vdrv qload3 sky130_fd_sc_hd__dfxtp_1
xload4 0 q4 0 0 vdrv vdrv qload4 sky130_fd_sc_hd__dfxtp_1
xload5 0 q5 0 0 vdrv vdrv qload5 sky130_fd_sc_hd__dfxtp_1
xload6 0 q6 0 0 vdrv vdrv qload6 sky130_fd_sc_hd__dfxtp_1
xload7 0 q7 0 0 vdrv vdrv qload7 sky130_fd_sc_hd__dfxtp_1
xload8 0 q8 0 0 vdrv vdrv qload8 sky130_fd_sc_hd__dfxtp_1
xload9 0 q9 0 0 vdrv vdrv qload9 sky130_fd_sc_hd__dfxtp_1
xload10 0 q10 0 0 vdrv vdrv qload10 sky130_fd_sc_hd__dfxtp_1
xload11 0 q11 0 0 vdrv vdrv qload11 sky130_fd_sc_hd__dfxtp_1
xload12 0 q12 0 0 vdrv vdrv qload12 sky130_fd_sc_hd__dfxtp_1
xload13 0 q13 0 0 vdrv vdrv qload13 sky130_fd_sc_hd__dfxtp_1
xload14 0 q14 0 0 vdrv vdrv qload14 sky130_fd_sc_hd__dfxtp_1
xload15 0 q15 0 0 vdrv vdrv qload15 sky130_fd_sc_hd__dfxtp_1

* every column flop holds a read 0; left to the operating point, a slave latch can settle at
* its metastable point, which the transient never leaves, and its q driver then conducts
.ic
+ v(xmacro.xsf0.m1)={vdd} v(xmacro.xsf0.m2)=0 v(xmacro.xsf0.s1)=0 v(xmacro.xsf0.s2)={vdd}
+ v(xmacro.xsf1.m1)={vdd} v(xmacro.xsf1.m2)=0 v(xmacro.xsf1.s1)=0 v(xmacro.xsf1.s2)={vdd}
+ v(xmacro.xsf2.m1)={vdd} v(xmacro.xsf2.m2)=0 v(xmacro.xsf2.s1)=0 v(xmacro.xsf2.s2)={vdd}
+ v(xmacro.xsf3.m1)={vdd} v(xmacro.xsf3.m2)=0 v(xmacro.xsf3.s1)=0 v(xmacro.xsf3.s2)={vdd}
+ v(xmacro.xsf4.m1)={vdd} v(xmacro.xsf4.m2)=0 v(xmacro.xsf4.s1)=0 v(xmacro.xsf4.s2)={vdd}
+ v(xmacro.xsf5.m1)={vdd} v(xmacro.xsf5.m2)=0 v(xmacro.xsf5.s1)=0 v(xmacro.xsf5.s2)={vdd}
+ v(xmacro.xsf6.m1)={vdd} v(xmacro.xsf6.m2)=0 v(xmacro.xsf6.s1)=0 v(xmacro.xsf6.s2)={vdd}
+ v(xmacro.xsf7.m1)={vdd} v(xmacro.xsf7.m2)=0 v(xmacro.xsf7.s1)=0 v(xmacro.xsf7.s2)={vdd}
+ v(xmacro.xsf8.m1)={vdd} v(xmacro.xsf8.m2)=0 v(xmacro.xsf8.s1)=0 v(xmacro.xsf8.s2)={vdd}
+ v(xmacro.xsf9.m1)={vdd} v(xmacro.xsf9.m2)=0 v(xmacro.xsf9.s1)=0 v(xmacro.xsf9.s2)={vdd}
+ v(xmacro.xsf10.m1)={vdd} v(xmacro.xsf10.m2)=0 v(xmacro.xsf10.s1)=0 v(xmacro.xsf10.s2)={vdd}
+ v(xmacro.xsf11.m1)={vdd} v(xmacro.xsf11.m2)=0 v(xmacro.xsf11.s1)=0 v(xmacro.xsf11.s2)={vdd}
+ v(xmacro.xsf12.m1)={vdd} v(xmacro.xsf12.m2)=0 v(xmacro.xsf12.s1)=0 v(xmacro.xsf12.s2)={vdd}
+ v(xmacro.xsf13.m1)={vdd} v(xmacro.xsf13.m2)=0 v(xmacro.xsf13.s1)=0 v(xmacro.xsf13.s2)={vdd}
+ v(xmacro.xsf14.m1)={vdd} v(xmacro.xsf14.m2)=0 v(xmacro.xsf14.s1)=0 v(xmacro.xsf14.s2)={vdd}
+ v(xmacro.xsf15.m1)={vdd} v(xmacro.xsf15.m2)=0 v(xmacro.xsf15.s1)=0 v(xmacro.xsf15.s2)={vdd}

* the read bitlines start precharged, as the last low phase before the clock stopped left them
.ic v(xmacro.rbl0)={vdd} v(xmacro.rbl1)={vdd} v(xmacro.rbl2)={vdd} v(xmacro.rbl3)={vdd}
+ v(xmacro.rbl4)={vdd} v(xmacro.rbl5)={vdd} v(xmacro.rbl6)={vdd} v(xmacro.rbl7)={vdd}
+ v(xmacro.rbl8)={vdd} v(xmacro.rbl9)={vdd} v(xmacro.rbl10)={vdd} v(xmacro.rbl11)={vdd}
+ v(xmacro.rbl12)={vdd} v(xmacro.rbl13)={vdd} v(xmacro.rbl14)={vdd} v(xmacro.rbl15)={vdd}
+ v(xmacro.rblr)={vdd}

* every cell holds 0, so every read stack has its driver on and its access device leaking;
* the dummy cells of column 0 hold 0 through their tie to vss
.ic
+ v(xmacro.xcp.c0_q)=0 v(xmacro.xcp.c0_qb)={vdd}
+ v(xmacro.xcp.c1_q)=0 v(xmacro.xcp.c1_qb)={vdd}
+ v(xmacro.xcp.c2_q)=0 v(xmacro.xcp.c2_qb)={vdd}
+ v(xmacro.xcp.c3_q)=0 v(xmacro.xcp.c3_qb)={vdd}
+ v(xmacro.xcp.c4_q)=0 v(xmacro.xcp.c4_qb)={vdd}
+ v(xmacro.xcp.c5_q)=0 v(xmacro.xcp.c5_qb)={vdd}
+ v(xmacro.xcp.c6_q)=0 v(xmacro.xcp.c6_qb)={vdd}
+ v(xmacro.xcp.c7_q)=0 v(xmacro.xcp.c7_qb)={vdd}
+ v(xmacro.xcp.c8_q)=0 v(xmacro.xcp.c8_qb)={vdd}
+ v(xmacro.xcp.c9_q)=0 v(xmacro.xcp.c9_qb)={vdd}
+ v(xmacro.xcp.c10_q)=0 v(xmacro.xcp.c10_qb)={vdd}
+ v(xmacro.xcp.c11_q)=0 v(xmacro.xcp.c11_qb)={vdd}
+ v(xmacro.xcp.c12_q)=0 v(xmacro.xcp.c12_qb)={vdd}
+ v(xmacro.xcp.c13_q)=0 v(xmacro.xcp.c13_qb)={vdd}
+ v(xmacro.xcp.c14_q)=0 v(xmacro.xcp.c14_qb)={vdd}
+ v(xmacro.xcp.c15_q)=0 v(xmacro.xcp.c15_qb)={vdd}
+ v(xmacro.xcol1.xc0.q)=0 v(xmacro.xcol1.xc0.qb)={vdd}
+ v(xmacro.xcol1.xc1.q)=0 v(xmacro.xcol1.xc1.qb)={vdd}
+ v(xmacro.xcol1.xc2.q)=0 v(xmacro.xcol1.xc2.qb)={vdd}
+ v(xmacro.xcol1.xc3.q)=0 v(xmacro.xcol1.xc3.qb)={vdd}
+ v(xmacro.xcol1.xc4.q)=0 v(xmacro.xcol1.xc4.qb)={vdd}
+ v(xmacro.xcol1.xc5.q)=0 v(xmacro.xcol1.xc5.qb)={vdd}
+ v(xmacro.xcol1.xc6.q)=0 v(xmacro.xcol1.xc6.qb)={vdd}
+ v(xmacro.xcol1.xc7.q)=0 v(xmacro.xcol1.xc7.qb)={vdd}
+ v(xmacro.xcol1.xc8.q)=0 v(xmacro.xcol1.xc8.qb)={vdd}
+ v(xmacro.xcol1.xc9.q)=0 v(xmacro.xcol1.xc9.qb)={vdd}
+ v(xmacro.xcol1.xc10.q)=0 v(xmacro.xcol1.xc10.qb)={vdd}
+ v(xmacro.xcol1.xc11.q)=0 v(xmacro.xcol1.xc11.qb)={vdd}
+ v(xmacro.xcol1.xc12.q)=0 v(xmacro.xcol1.xc12.qb)={vdd}
+ v(xmacro.xcol1.xc13.q)=0 v(xmacro.xcol1.xc13.qb)={vdd}
+ v(xmacro.xcol1.xc14.q)=0 v(xmacro.xcol1.xc14.qb)={vdd}
+ v(xmacro.xcol1.xc15.q)=0 v(xmacro.xcol1.xc15.qb)={vdd}
+ v(xmacro.xcol2.xc0.q)=0 v(xmacro.xcol2.xc0.qb)={vdd}
+ v(xmacro.xcol2.xc1.q)=0 v(xmacro.xcol2.xc1.qb)={vdd}
+ v(xmacro.xcol2.xc2.q)=0 v(xmacro.xcol2.xc2.qb)={vdd}
+ v(xmacro.xcol2.xc3.q)=0 v(xmacro.xcol2.xc3.qb)={vdd}
+ v(xmacro.xcol2.xc4.q)=0 v(xmacro.xcol2.xc4.qb)={vdd}
+ v(xmacro.xcol2.xc5.q)=0 v(xmacro.xcol2.xc5.qb)={vdd}
+ v(xmacro.xcol2.xc6.q)=0 v(xmacro.xcol2.xc6.qb)={vdd}
+ v(xmacro.xcol2.xc7.q)=0 v(xmacro.xcol2.xc7.qb)={vdd}
+ v(xmacro.xcol2.xc8.q)=0 v(xmacro.xcol2.xc8.qb)={vdd}
+ v(xmacro.xcol2.xc9.q)=0 v(xmacro.xcol2.xc9.qb)={vdd}
+ v(xmacro.xcol2.xc10.q)=0 v(xmacro.xcol2.xc10.qb)={vdd}
+ v(xmacro.xcol2.xc11.q)=0 v(xmacro.xcol2.xc11.qb)={vdd}
+ v(xmacro.xcol2.xc12.q)=0 v(xmacro.xcol2.xc12.qb)={vdd}
+ v(xmacro.xcol2.xc13.q)=0 v(xmacro.xcol2.xc13.qb)={vdd}
+ v(xmacro.xcol2.xc14.q)=0 v(xmacro.xcol2.xc14.qb)={vdd}
+ v(xmacro.xcol2.xc15.q)=0 v(xmacro.xcol2.xc15.qb)={vdd}
+ v(xmacro.xcol3.xc0.q)=0 v(xmacro.xcol3.xc0.qb)={vdd}
+ v(xmacro.xcol3.xc1.q)=0 v(xmacro.xcol3.xc1.qb)={vdd}
+ v(xmacro.xcol3.xc2.q)=0 v(xmacro.xcol3.xc2.qb)={vdd}
+ v(xmacro.xcol3.xc3.q)=0 v(xmacro.xcol3.xc3.qb)={vdd}
+ v(xmacro.xcol3.xc4.q)=0 v(xmacro.xcol3.xc4.qb)={vdd}
+ v(xmacro.xcol3.xc5.q)=0 v(xmacro.xcol3.xc5.qb)={vdd}
+ v(xmacro.xcol3.xc6.q)=0 v(xmacro.xcol3.xc6.qb)={vdd}
+ v(xmacro.xcol3.xc7.q)=0 v(xmacro.xcol3.xc7.qb)={vdd}
+ v(xmacro.xcol3.xc8.q)=0 v(xmacro.xcol3.xc8.qb)={vdd}
+ v(xmacro.xcol3.xc9.q)=0 v(xmacro.xcol3.xc9.qb)={vdd}
+ v(xmacro.xcol3.xc10.q)=0 v(xmacro.xcol3.xc10.qb)={vdd}
+ v(xmacro.xcol3.xc11.q)=0 v(xmacro.xcol3.xc11.qb)={vdd}
+ v(xmacro.xcol3.xc12.q)=0 v(xmacro.xcol3.xc12.qb)={vdd}
+ v(xmacro.xcol3.xc13.q)=0 v(xmacro.xcol3.xc13.qb)={vdd}
+ v(xmacro.xcol3.xc14.q)=0 v(xmacro.xcol3.xc14.qb)={vdd}
+ v(xmacro.xcol3.xc15.q)=0 v(xmacro.xcol3.xc15.qb)={vdd}
+ v(xmacro.xcol4.xc0.q)=0 v(xmacro.xcol4.xc0.qb)={vdd}
+ v(xmacro.xcol4.xc1.q)=0 v(xmacro.xcol4.xc1.qb)={vdd}
+ v(xmacro.xcol4.xc2.q)=0 v(xmacro.xcol4.xc2.qb)={vdd}
+ v(xmacro.xcol4.xc3.q)=0 v(xmacro.xcol4.xc3.qb)={vdd}
+ v(xmacro.xcol4.xc4.q)=0 v(xmacro.xcol4.xc4.qb)={vdd}
+ v(xmacro.xcol4.xc5.q)=0 v(xmacro.xcol4.xc5.qb)={vdd}
+ v(xmacro.xcol4.xc6.q)=0 v(xmacro.xcol4.xc6.qb)={vdd}
+ v(xmacro.xcol4.xc7.q)=0 v(xmacro.xcol4.xc7.qb)={vdd}
+ v(xmacro.xcol4.xc8.q)=0 v(xmacro.xcol4.xc8.qb)={vdd}
+ v(xmacro.xcol4.xc9.q)=0 v(xmacro.xcol4.xc9.qb)={vdd}
+ v(xmacro.xcol4.xc10.q)=0 v(xmacro.xcol4.xc10.qb)={vdd}
+ v(xmacro.xcol4.xc11.q)=0 v(xmacro.xcol4.xc11.qb)={vdd}
+ v(xmacro.xcol4.xc12.q)=0 v(xmacro.xcol4.xc12.qb)={vdd}
+ v(xmacro.xcol4.xc13.q)=0 v(xmacro.xcol4.xc13.qb)={vdd}
+ v(xmacro.xcol4.xc14.q)=0 v(xmacro.xcol4.xc14.qb)={vdd}
+ v(xmacro.xcol4.xc15.q)=0 v(xmacro.xcol4.xc15.qb)={vdd}
+ v(xmacro.xcol5.xc0.q)=0 v(xmacro.xcol5.xc0.qb)={vdd}
+ v(xmacro.xcol5.xc1.q)=0 v(xmacro.xcol5.xc1.qb)={vdd}
+ v(xmacro.xcol5.xc2.q)=0 v(xmacro.xcol5.xc2.qb)={vdd}
+ v(xmacro.xcol5.xc3.q)=0 v(xmacro.xcol5.xc3.qb)={vdd}
+ v(xmacro.xcol5.xc4.q)=0 v(xmacro.xcol5.xc4.qb)={vdd}
+ v(xmacro.xcol5.xc5.q)=0 v(xmacro.xcol5.xc5.qb)={vdd}
+ v(xmacro.xcol5.xc6.q)=0 v(xmacro.xcol5.xc6.qb)={vdd}
+ v(xmacro.xcol5.xc7.q)=0 v(xmacro.xcol5.xc7.qb)={vdd}
+ v(xmacro.xcol5.xc8.q)=0 v(xmacro.xcol5.xc8.qb)={vdd}
+ v(xmacro.xcol5.xc9.q)=0 v(xmacro.xcol5.xc9.qb)={vdd}
+ v(xmacro.xcol5.xc10.q)=0 v(xmacro.xcol5.xc10.qb)={vdd}
+ v(xmacro.xcol5.xc11.q)=0 v(xmacro.xcol5.xc11.qb)={vdd}
+ v(xmacro.xcol5.xc12.q)=0 v(xmacro.xcol5.xc12.qb)={vdd}
+ v(xmacro.xcol5.xc13.q)=0 v(xmacro.xcol5.xc13.qb)={vdd}
+ v(xmacro.xcol5.xc14.q)=0 v(xmacro.xcol5.xc14.qb)={vdd}
+ v(xmacro.xcol5.xc15.q)=0 v(xmacro.xcol5.xc15.qb)={vdd}
+ v(xmacro.xcol6.xc0.q)=0 v(xmacro.xcol6.xc0.qb)={vdd}
+ v(xmacro.xcol6.xc1.q)=0 v(xmacro.xcol6.xc1.qb)={vdd}
+ v(xmacro.xcol6.xc2.q)=0 v(xmacro.xcol6.xc2.qb)={vdd}
+ v(xmacro.xcol6.xc3.q)=0 v(xmacro.xcol6.xc3.qb)={vdd}
+ v(xmacro.xcol6.xc4.q)=0 v(xmacro.xcol6.xc4.qb)={vdd}
+ v(xmacro.xcol6.xc5.q)=0 v(xmacro.xcol6.xc5.qb)={vdd}
+ v(xmacro.xcol6.xc6.q)=0 v(xmacro.xcol6.xc6.qb)={vdd}
+ v(xmacro.xcol6.xc7.q)=0 v(xmacro.xcol6.xc7.qb)={vdd}
+ v(xmacro.xcol6.xc8.q)=0 v(xmacro.xcol6.xc8.qb)={vdd}
+ v(xmacro.xcol6.xc9.q)=0 v(xmacro.xcol6.xc9.qb)={vdd}
+ v(xmacro.xcol6.xc10.q)=0 v(xmacro.xcol6.xc10.qb)={vdd}
+ v(xmacro.xcol6.xc11.q)=0 v(xmacro.xcol6.xc11.qb)={vdd}
+ v(xmacro.xcol6.xc12.q)=0 v(xmacro.xcol6.xc12.qb)={vdd}
+ v(xmacro.xcol6.xc13.q)=0 v(xmacro.xcol6.xc13.qb)={vdd}
+ v(xmacro.xcol6.xc14.q)=0 v(xmacro.xcol6.xc14.qb)={vdd}
+ v(xmacro.xcol6.xc15.q)=0 v(xmacro.xcol6.xc15.qb)={vdd}
+ v(xmacro.xcol7.xc0.q)=0 v(xmacro.xcol7.xc0.qb)={vdd}
+ v(xmacro.xcol7.xc1.q)=0 v(xmacro.xcol7.xc1.qb)={vdd}
+ v(xmacro.xcol7.xc2.q)=0 v(xmacro.xcol7.xc2.qb)={vdd}
+ v(xmacro.xcol7.xc3.q)=0 v(xmacro.xcol7.xc3.qb)={vdd}
+ v(xmacro.xcol7.xc4.q)=0 v(xmacro.xcol7.xc4.qb)={vdd}
+ v(xmacro.xcol7.xc5.q)=0 v(xmacro.xcol7.xc5.qb)={vdd}
+ v(xmacro.xcol7.xc6.q)=0 v(xmacro.xcol7.xc6.qb)={vdd}
+ v(xmacro.xcol7.xc7.q)=0 v(xmacro.xcol7.xc7.qb)={vdd}
+ v(xmacro.xcol7.xc8.q)=0 v(xmacro.xcol7.xc8.qb)={vdd}
+ v(xmacro.xcol7.xc9.q)=0 v(xmacro.xcol7.xc9.qb)={vdd}
+ v(xmacro.xcol7.xc10.q)=0 v(xmacro.xcol7.xc10.qb)={vdd}
+ v(xmacro.xcol7.xc11.q)=0 v(xmacro.xcol7.xc11.qb)={vdd}
+ v(xmacro.xcol7.xc12.q)=0 v(xmacro.xcol7.xc12.qb)={vdd}
+ v(xmacro.xcol7.xc13.q)=0 v(xmacro.xcol7.xc13.qb)={vdd}
+ v(xmacro.xcol7.xc14.q)=0 v(xmacro.xcol7.xc14.qb)={vdd}
+ v(xmacro.xcol7.xc15.q)=0 v(xmacro.xcol7.xc15.qb)={vdd}
+ v(xmacro.xcol8.xc0.q)=0 v(xmacro.xcol8.xc0.qb)={vdd}
+ v(xmacro.xcol8.xc1.q)=0 v(xmacro.xcol8.xc1.qb)={vdd}
+ v(xmacro.xcol8.xc2.q)=0 v(xmacro.xcol8.xc2.qb)={vdd}
+ v(xmacro.xcol8.xc3.q)=0 v(xmacro.xcol8.xc3.qb)={vdd}
+ v(xmacro.xcol8.xc4.q)=0 v(xmacro.xcol8.xc4.qb)={vdd}
+ v(xmacro.xcol8.xc5.q)=0 v(xmacro.xcol8.xc5.qb)={vdd}
+ v(xmacro.xcol8.xc6.q)=0 v(xmacro.xcol8.xc6.qb)={vdd}
+ v(xmacro.xcol8.xc7.q)=0 v(xmacro.xcol8.xc7.qb)={vdd}
+ v(xmacro.xcol8.xc8.q)=0 v(xmacro.xcol8.xc8.qb)={vdd}
+ v(xmacro.xcol8.xc9.q)=0 v(xmacro.xcol8.xc9.qb)={vdd}
+ v(xmacro.xcol8.xc10.q)=0 v(xmacro.xcol8.xc10.qb)={vdd}
+ v(xmacro.xcol8.xc11.q)=0 v(xmacro.xcol8.xc11.qb)={vdd}
+ v(xmacro.xcol8.xc12.q)=0 v(xmacro.xcol8.xc12.qb)={vdd}
+ v(xmacro.xcol8.xc13.q)=0 v(xmacro.xcol8.xc13.qb)={vdd}
+ v(xmacro.xcol8.xc14.q)=0 v(xmacro.xcol8.xc14.qb)={vdd}
+ v(xmacro.xcol8.xc15.q)=0 v(xmacro.xcol8.xc15.qb)={vdd}
+ v(xmacro.xcol9.xc0.q)=0 v(xmacro.xcol9.xc0.qb)={vdd}
+ v(xmacro.xcol9.xc1.q)=0 v(xmacro.xcol9.xc1.qb)={vdd}
+ v(xmacro.xcol9.xc2.q)=0 v(xmacro.xcol9.xc2.qb)={vdd}
+ v(xmacro.xcol9.xc3.q)=0 v(xmacro.xcol9.xc3.qb)={vdd}
+ v(xmacro.xcol9.xc4.q)=0 v(xmacro.xcol9.xc4.qb)={vdd}
+ v(xmacro.xcol9.xc5.q)=0 v(xmacro.xcol9.xc5.qb)={vdd}
+ v(xmacro.xcol9.xc6.q)=0 v(xmacro.xcol9.xc6.qb)={vdd}
+ v(xmacro.xcol9.xc7.q)=0 v(xmacro.xcol9.xc7.qb)={vdd}
+ v(xmacro.xcol9.xc8.q)=0 v(xmacro.xcol9.xc8.qb)={vdd}
+ v(xmacro.xcol9.xc9.q)=0 v(xmacro.xcol9.xc9.qb)={vdd}
+ v(xmacro.xcol9.xc10.q)=0 v(xmacro.xcol9.xc10.qb)={vdd}
+ v(xmacro.xcol9.xc11.q)=0 v(xmacro.xcol9.xc11.qb)={vdd}
+ v(xmacro.xcol9.xc12.q)=0 v(xmacro.xcol9.xc12.qb)={vdd}
+ v(xmacro.xcol9.xc13.q)=0 v(xmacro.xcol9.xc13.qb)={vdd}
+ v(xmacro.xcol9.xc14.q)=0 v(xmacro.xcol9.xc14.qb)={vdd}
+ v(xmacro.xcol9.xc15.q)=0 v(xmacro.xcol9.xc15.qb)={vdd}
+ v(xmacro.xcol10.xc0.q)=0 v(xmacro.xcol10.xc0.qb)={vdd}
+ v(xmacro.xcol10.xc1.q)=0 v(xmacro.xcol10.xc1.qb)={vdd}
+ v(xmacro.xcol10.xc2.q)=0 v(xmacro.xcol10.xc2.qb)={vdd}
+ v(xmacro.xcol10.xc3.q)=0 v(xmacro.xcol10.xc3.qb)={vdd}
+ v(xmacro.xcol10.xc4.q)=0 v(xmacro.xcol10.xc4.qb)={vdd}
+ v(xmacro.xcol10.xc5.q)=0 v(xmacro.xcol10.xc5.qb)={vdd}
+ v(xmacro.xcol10.xc6.q)=0 v(xmacro.xcol10.xc6.qb)={vdd}
+ v(xmacro.xcol10.xc7.q)=0 v(xmacro.xcol10.xc7.qb)={vdd}
+ v(xmacro.xcol10.xc8.q)=0 v(xmacro.xcol10.xc8.qb)={vdd}
+ v(xmacro.xcol10.xc9.q)=0 v(xmacro.xcol10.xc9.qb)={vdd}
+ v(xmacro.xcol10.xc10.q)=0 v(xmacro.xcol10.xc10.qb)={vdd}
+ v(xmacro.xcol10.xc11.q)=0 v(xmacro.xcol10.xc11.qb)={vdd}
+ v(xmacro.xcol10.xc12.q)=0 v(xmacro.xcol10.xc12.qb)={vdd}
+ v(xmacro.xcol10.xc13.q)=0 v(xmacro.xcol10.xc13.qb)={vdd}
+ v(xmacro.xcol10.xc14.q)=0 v(xmacro.xcol10.xc14.qb)={vdd}
+ v(xmacro.xcol10.xc15.q)=0 v(xmacro.xcol10.xc15.qb)={vdd}
+ v(xmacro.xcol11.xc0.q)=0 v(xmacro.xcol11.xc0.qb)={vdd}
+ v(xmacro.xcol11.xc1.q)=0 v(xmacro.xcol11.xc1.qb)={vdd}
+ v(xmacro.xcol11.xc2.q)=0 v(xmacro.xcol11.xc2.qb)={vdd}
+ v(xmacro.xcol11.xc3.q)=0 v(xmacro.xcol11.xc3.qb)={vdd}
+ v(xmacro.xcol11.xc4.q)=0 v(xmacro.xcol11.xc4.qb)={vdd}
+ v(xmacro.xcol11.xc5.q)=0 v(xmacro.xcol11.xc5.qb)={vdd}
+ v(xmacro.xcol11.xc6.q)=0 v(xmacro.xcol11.xc6.qb)={vdd}
+ v(xmacro.xcol11.xc7.q)=0 v(xmacro.xcol11.xc7.qb)={vdd}
+ v(xmacro.xcol11.xc8.q)=0 v(xmacro.xcol11.xc8.qb)={vdd}
+ v(xmacro.xcol11.xc9.q)=0 v(xmacro.xcol11.xc9.qb)={vdd}
+ v(xmacro.xcol11.xc10.q)=0 v(xmacro.xcol11.xc10.qb)={vdd}
+ v(xmacro.xcol11.xc11.q)=0 v(xmacro.xcol11.xc11.qb)={vdd}
+ v(xmacro.xcol11.xc12.q)=0 v(xmacro.xcol11.xc12.qb)={vdd}
+ v(xmacro.xcol11.xc13.q)=0 v(xmacro.xcol11.xc13.qb)={vdd}
+ v(xmacro.xcol11.xc14.q)=0 v(xmacro.xcol11.xc14.qb)={vdd}
+ v(xmacro.xcol11.xc15.q)=0 v(xmacro.xcol11.xc15.qb)={vdd}
+ v(xmacro.xcol12.xc0.q)=0 v(xmacro.xcol12.xc0.qb)={vdd}
+ v(xmacro.xcol12.xc1.q)=0 v(xmacro.xcol12.xc1.qb)={vdd}
+ v(xmacro.xcol12.xc2.q)=0 v(xmacro.xcol12.xc2.qb)={vdd}
+ v(xmacro.xcol12.xc3.q)=0 v(xmacro.xcol12.xc3.qb)={vdd}
+ v(xmacro.xcol12.xc4.q)=0 v(xmacro.xcol12.xc4.qb)={vdd}
+ v(xmacro.xcol12.xc5.q)=0 v(xmacro.xcol12.xc5.qb)={vdd}
+ v(xmacro.xcol12.xc6.q)=0 v(xmacro.xcol12.xc6.qb)={vdd}
+ v(xmacro.xcol12.xc7.q)=0 v(xmacro.xcol12.xc7.qb)={vdd}
+ v(xmacro.xcol12.xc8.q)=0 v(xmacro.xcol12.xc8.qb)={vdd}
+ v(xmacro.xcol12.xc9.q)=0 v(xmacro.xcol12.xc9.qb)={vdd}
+ v(xmacro.xcol12.xc10.q)=0 v(xmacro.xcol12.xc10.qb)={vdd}
+ v(xmacro.xcol12.xc11.q)=0 v(xmacro.xcol12.xc11.qb)={vdd}
+ v(xmacro.xcol12.xc12.q)=0 v(xmacro.xcol12.xc12.qb)={vdd}
+ v(xmacro.xcol12.xc13.q)=0 v(xmacro.xcol12.xc13.qb)={vdd}
+ v(xmacro.xcol12.xc14.q)=0 v(xmacro.xcol12.xc14.qb)={vdd}
+ v(xmacro.xcol12.xc15.q)=0 v(xmacro.xcol12.xc15.qb)={vdd}
+ v(xmacro.xcol13.xc0.q)=0 v(xmacro.xcol13.xc0.qb)={vdd}
+ v(xmacro.xcol13.xc1.q)=0 v(xmacro.xcol13.xc1.qb)={vdd}
+ v(xmacro.xcol13.xc2.q)=0 v(xmacro.xcol13.xc2.qb)={vdd}
+ v(xmacro.xcol13.xc3.q)=0 v(xmacro.xcol13.xc3.qb)={vdd}
+ v(xmacro.xcol13.xc4.q)=0 v(xmacro.xcol13.xc4.qb)={vdd}
+ v(xmacro.xcol13.xc5.q)=0 v(xmacro.xcol13.xc5.qb)={vdd}
+ v(xmacro.xcol13.xc6.q)=0 v(xmacro.xcol13.xc6.qb)={vdd}
+ v(xmacro.xcol13.xc7.q)=0 v(xmacro.xcol13.xc7.qb)={vdd}
+ v(xmacro.xcol13.xc8.q)=0 v(xmacro.xcol13.xc8.qb)={vdd}
+ v(xmacro.xcol13.xc9.q)=0 v(xmacro.xcol13.xc9.qb)={vdd}
+ v(xmacro.xcol13.xc10.q)=0 v(xmacro.xcol13.xc10.qb)={vdd}
+ v(xmacro.xcol13.xc11.q)=0 v(xmacro.xcol13.xc11.qb)={vdd}
+ v(xmacro.xcol13.xc12.q)=0 v(xmacro.xcol13.xc12.qb)={vdd}
+ v(xmacro.xcol13.xc13.q)=0 v(xmacro.xcol13.xc13.qb)={vdd}
+ v(xmacro.xcol13.xc14.q)=0 v(xmacro.xcol13.xc14.qb)={vdd}
+ v(xmacro.xcol13.xc15.q)=0 v(xmacro.xcol13.xc15.qb)={vdd}
+ v(xmacro.xcol14.xc0.q)=0 v(xmacro.xcol14.xc0.qb)={vdd}
+ v(xmacro.xcol14.xc1.q)=0 v(xmacro.xcol14.xc1.qb)={vdd}
+ v(xmacro.xcol14.xc2.q)=0 v(xmacro.xcol14.xc2.qb)={vdd}
+ v(xmacro.xcol14.xc3.q)=0 v(xmacro.xcol14.xc3.qb)={vdd}
+ v(xmacro.xcol14.xc4.q)=0 v(xmacro.xcol14.xc4.qb)={vdd}
+ v(xmacro.xcol14.xc5.q)=0 v(xmacro.xcol14.xc5.qb)={vdd}
+ v(xmacro.xcol14.xc6.q)=0 v(xmacro.xcol14.xc6.qb)={vdd}
+ v(xmacro.xcol14.xc7.q)=0 v(xmacro.xcol14.xc7.qb)={vdd}
+ v(xmacro.xcol14.xc8.q)=0 v(xmacro.xcol14.xc8.qb)={vdd}
+ v(xmacro.xcol14.xc9.q)=0 v(xmacro.xcol14.xc9.qb)={vdd}
+ v(xmacro.xcol14.xc10.q)=0 v(xmacro.xcol14.xc10.qb)={vdd}
+ v(xmacro.xcol14.xc11.q)=0 v(xmacro.xcol14.xc11.qb)={vdd}
+ v(xmacro.xcol14.xc12.q)=0 v(xmacro.xcol14.xc12.qb)={vdd}
+ v(xmacro.xcol14.xc13.q)=0 v(xmacro.xcol14.xc13.qb)={vdd}
+ v(xmacro.xcol14.xc14.q)=0 v(xmacro.xcol14.xc14.qb)={vdd}
+ v(xmacro.xcol14.xc15.q)=0 v(xmacro.xcol14.xc15.qb)={vdd}
+ v(xmacro.xcol15.xc0.q)=0 v(xmacro.xcol15.xc0.qb)={vdd}
+ v(xmacro.xcol15.xc1.q)=0 v(xmacro.xcol15.xc1.qb)={vdd}
+ v(xmacro.xcol15.xc2.q)=0 v(xmacro.xcol15.xc2.qb)={vdd}
+ v(xmacro.xcol15.xc3.q)=0 v(xmacro.xcol15.xc3.qb)={vdd}
+ v(xmacro.xcol15.xc4.q)=0 v(xmacro.xcol15.xc4.qb)={vdd}
+ v(xmacro.xcol15.xc5.q)=0 v(xmacro.xcol15.xc5.qb)={vdd}
+ v(xmacro.xcol15.xc6.q)=0 v(xmacro.xcol15.xc6.qb)={vdd}
+ v(xmacro.xcol15.xc7.q)=0 v(xmacro.xcol15.xc7.qb)={vdd}
+ v(xmacro.xcol15.xc8.q)=0 v(xmacro.xcol15.xc8.qb)={vdd}
+ v(xmacro.xcol15.xc9.q)=0 v(xmacro.xcol15.xc9.qb)={vdd}
+ v(xmacro.xcol15.xc10.q)=0 v(xmacro.xcol15.xc10.qb)={vdd}
+ v(xmacro.xcol15.xc11.q)=0 v(xmacro.xcol15.xc11.qb)={vdd}
+ v(xmacro.xcol15.xc12.q)=0 v(xmacro.xcol15.xc12.qb)={vdd}
+ v(xmacro.xcol15.xc13.q)=0 v(xmacro.xcol15.xc13.qb)={vdd}
+ v(xmacro.xcol15.xc14.q)=0 v(xmacro.xcol15.xc14.qb)={vdd}
+ v(xmacro.xcol15.xc15.q)=0 v(xmacro.xcol15.xc15.qb)={vdd}
