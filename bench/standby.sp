Levwake standby bench: whole macro asleep with its controller as kit cells
.include ../netlist/levwake_column.sp
.include ../netlist/levwake_replica.sp
.include ../netlist/levwake_macro.sp
.include ../build/ctrl/levwake_ctrl_cells.spice

.param vdd=1.98
.csparam vsup={vdd}

* supplies
* the macro and its controller share vdd, whose current is the figure; drivers and loads run from vdrv
vvdd vdd 0 {vdd}
vvdrv vdrv 0 {vdd}

* asleep: clock stopped low, wake low, no access, inputs low
xdrv_clk 0 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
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

xctrl vdd 0 clk wake early code0 code1 code2 code3 cal fire ready fault arb_rst levwake_ctrl_cells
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

* every cell holds 0, so every read stack has its driver on and its access device leaking
.ic
+ v(xmacro.xcol0.xc0.q)=0 v(xmacro.xcol0.xc0.qb)={vdd}
+ v(xmacro.xcol0.xc1.q)=0 v(xmacro.xcol0.xc1.qb)={vdd}
+ v(xmacro.xcol0.xc2.q)=0 v(xmacro.xcol0.xc2.qb)={vdd}
+ v(xmacro.xcol0.xc3.q)=0 v(xmacro.xcol0.xc3.qb)={vdd}
+ v(xmacro.xcol0.xc4.q)=0 v(xmacro.xcol0.xc4.qb)={vdd}
+ v(xmacro.xcol0.xc5.q)=0 v(xmacro.xcol0.xc5.qb)={vdd}
+ v(xmacro.xcol0.xc6.q)=0 v(xmacro.xcol0.xc6.qb)={vdd}
+ v(xmacro.xcol0.xc7.q)=0 v(xmacro.xcol0.xc7.qb)={vdd}
+ v(xmacro.xcol0.xc8.q)=0 v(xmacro.xcol0.xc8.qb)={vdd}
+ v(xmacro.xcol0.xc9.q)=0 v(xmacro.xcol0.xc9.qb)={vdd}
+ v(xmacro.xcol0.xc10.q)=0 v(xmacro.xcol0.xc10.qb)={vdd}
+ v(xmacro.xcol0.xc11.q)=0 v(xmacro.xcol0.xc11.qb)={vdd}
+ v(xmacro.xcol0.xc12.q)=0 v(xmacro.xcol0.xc12.qb)={vdd}
+ v(xmacro.xcol0.xc13.q)=0 v(xmacro.xcol0.xc13.qb)={vdd}
+ v(xmacro.xcol0.xc14.q)=0 v(xmacro.xcol0.xc14.qb)={vdd}
+ v(xmacro.xcol0.xc15.q)=0 v(xmacro.xcol0.xc15.qb)={vdd}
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

* the current is averaged after 400 ns, once the flops have settled from the operating point;
* the read bitlines must still sit at vdd, held by their precharge through sleep
.control
save i(vvdd) xmacro.rbl0 xmacro.rbl1 xmacro.rbl2 xmacro.rbl3 xmacro.rbl4 xmacro.rbl5 xmacro.rbl6 xmacro.rbl7 xmacro.rbl8 xmacro.rbl9 xmacro.rbl10 xmacro.rbl11 xmacro.rbl12 xmacro.rbl13 xmacro.rbl14 xmacro.rbl15 xmacro.rblr
tran 1n 600n
meas tran ileak avg i(vvdd) from=400n to=600n
let leakage_ua = -ileak * 1e6
print leakage_ua
let rbl_lowest = vsup
meas tran rbl_end0 find v(xmacro.rbl0) at=600n
if rbl_end0 < rbl_lowest
  let rbl_lowest = rbl_end0
end
meas tran rbl_end1 find v(xmacro.rbl1) at=600n
if rbl_end1 < rbl_lowest
  let rbl_lowest = rbl_end1
end
meas tran rbl_end2 find v(xmacro.rbl2) at=600n
if rbl_end2 < rbl_lowest
  let rbl_lowest = rbl_end2
end
meas tran rbl_end3 find v(xmacro.rbl3) at=600n
if rbl_end3 < rbl_lowest
  let rbl_lowest = rbl_end3
end
meas tran rbl_end4 find v(xmacro.rbl4) at=600n
if rbl_end4 < rbl_lowest
  let rbl_lowest = rbl_end4
end
meas tran rbl_end5 find v(xmacro.rbl5) at=600n
if rbl_end5 < rbl_lowest
  let rbl_lowest = rbl_end5
end
meas tran rbl_end6 find v(xmacro.rbl6) at=600n
if rbl_end6 < rbl_lowest
  let rbl_lowest = rbl_end6
end
meas tran rbl_end7 find v(xmacro.rbl7) at=600n
if rbl_end7 < rbl_lowest
  let rbl_lowest = rbl_end7
end
meas tran rbl_end8 find v(xmacro.rbl8) at=600n
if rbl_end8 < rbl_lowest
  let rbl_lowest = rbl_end8
end
meas tran rbl_end9 find v(xmacro.rbl9) at=600n
if rbl_end9 < rbl_lowest
  let rbl_lowest = rbl_end9
end
meas tran rbl_end10 find v(xmacro.rbl10) at=600n
if rbl_end10 < rbl_lowest
  let rbl_lowest = rbl_end10
end
meas tran rbl_end11 find v(xmacro.rbl11) at=600n
if rbl_end11 < rbl_lowest
  let rbl_lowest = rbl_end11
end
meas tran rbl_end12 find v(xmacro.rbl12) at=600n
if rbl_end12 < rbl_lowest
  let rbl_lowest = rbl_end12
end
meas tran rbl_end13 find v(xmacro.rbl13) at=600n
if rbl_end13 < rbl_lowest
  let rbl_lowest = rbl_end13
end
meas tran rbl_end14 find v(xmacro.rbl14) at=600n
if rbl_end14 < rbl_lowest
  let rbl_lowest = rbl_end14
end
meas tran rbl_end15 find v(xmacro.rbl15) at=600n
if rbl_end15 < rbl_lowest
  let rbl_lowest = rbl_end15
end
meas tran rbl_end16 find v(xmacro.rblr) at=600n
if rbl_end16 < rbl_lowest
  let rbl_lowest = rbl_end16
end
let rbl_droop_mv = (vsup - rbl_lowest) * 1000
print rbl_droop_mv
.endc
.end
