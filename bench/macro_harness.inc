* levwake_harness: the macro between kit drivers, the cosimulated controller and kit flop loads
* the macro has its own supply vdd; the drivers, loads and bridges run from vdrv so that the
* supply current of the macro alone can be measured

.subckt levwake_harness vdd vdrv clk_src wake_src ce_src we_src a0_src a1_src a2_src a3_src
+ d0_src d1_src d2_src d3_src d4_src d5_src d6_src d7_src d8_src d9_src d10_src d11_src d12_src d13_src d14_src d15_src
+ clk wake ready fault fire code0 code1 code2 code3 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

* input drivers, kit buffers with real edges and output resistance
xdrv_clk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xdrv_wake wake_src 0 0 vdrv vdrv wake sky130_fd_sc_hd__buf_2
xdrv_ce ce_src 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2
xdrv_we we_src 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
xdrv_a0 a0_src 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
xdrv_a1 a1_src 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xdrv_a2 a2_src 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xdrv_a3 a3_src 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
xdrv_d0 d0_src 0 0 vdrv vdrv d0 sky130_fd_sc_hd__buf_2
xdrv_d1 d1_src 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
xdrv_d2 d2_src 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
xdrv_d3 d3_src 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
xdrv_d4 d4_src 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2
xdrv_d5 d5_src 0 0 vdrv vdrv d5 sky130_fd_sc_hd__buf_2
xdrv_d6 d6_src 0 0 vdrv vdrv d6 sky130_fd_sc_hd__buf_2
xdrv_d7 d7_src 0 0 vdrv vdrv d7 sky130_fd_sc_hd__buf_2
xdrv_d8 d8_src 0 0 vdrv vdrv d8 sky130_fd_sc_hd__buf_2
xdrv_d9 d9_src 0 0 vdrv vdrv d9 sky130_fd_sc_hd__buf_2
xdrv_d10 d10_src 0 0 vdrv vdrv d10 sky130_fd_sc_hd__buf_2
xdrv_d11 d11_src 0 0 vdrv vdrv d11 sky130_fd_sc_hd__buf_2
xdrv_d12 d12_src 0 0 vdrv vdrv d12 sky130_fd_sc_hd__buf_2
xdrv_d13 d13_src 0 0 vdrv vdrv d13 sky130_fd_sc_hd__buf_2
xdrv_d14 d14_src 0 0 vdrv vdrv d14 sky130_fd_sc_hd__buf_2
xdrv_d15 d15_src 0 0 vdrv vdrv d15 sky130_fd_sc_hd__buf_2

* controller
xctrl vdrv 0 clk wake early code0 code1 code2 code3 fire ready fault arb_rst levwake_ctrl_bridge

* macro
xmacro vdd 0 clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ code0 code1 code2 code3 fire ready arb_rst early levwake_macro


* each q loads a kit flop's d pin and 20 fF of route
xload0 0 q0 0 0 vdrv vdrv qload0 sky130_fd_sc_hd__dfxtp_1
croute0 q0 0 20f
xload1 0 q1 0 0 vdrv vdrv qload1 sky130_fd_sc_hd__dfxtp_1
croute1 q1 0 20f
xload2 0 q2 0 0 vdrv vdrv qload2 sky130_fd_sc_hd__dfxtp_1
croute2 q2 0 20f
xload3 0 q3 0 0 vdrv vdrv qload3 sky130_fd_sc_hd__dfxtp_1
croute3 q3 0 20f
xload4 0 q4 0 0 vdrv vdrv qload4 sky130_fd_sc_hd__dfxtp_1
croute4 q4 0 20f
xload5 0 q5 0 0 vdrv vdrv qload5 sky130_fd_sc_hd__dfxtp_1
croute5 q5 0 20f
xload6 0 q6 0 0 vdrv vdrv qload6 sky130_fd_sc_hd__dfxtp_1
croute6 q6 0 20f
xload7 0 q7 0 0 vdrv vdrv qload7 sky130_fd_sc_hd__dfxtp_1
croute7 q7 0 20f
xload8 0 q8 0 0 vdrv vdrv qload8 sky130_fd_sc_hd__dfxtp_1
croute8 q8 0 20f
xload9 0 q9 0 0 vdrv vdrv qload9 sky130_fd_sc_hd__dfxtp_1
croute9 q9 0 20f
xload10 0 q10 0 0 vdrv vdrv qload10 sky130_fd_sc_hd__dfxtp_1
croute10 q10 0 20f
xload11 0 q11 0 0 vdrv vdrv qload11 sky130_fd_sc_hd__dfxtp_1
croute11 q11 0 20f
xload12 0 q12 0 0 vdrv vdrv qload12 sky130_fd_sc_hd__dfxtp_1
croute12 q12 0 20f
xload13 0 q13 0 0 vdrv vdrv qload13 sky130_fd_sc_hd__dfxtp_1
croute13 q13 0 20f
xload14 0 q14 0 0 vdrv vdrv qload14 sky130_fd_sc_hd__dfxtp_1
croute14 q14 0 20f
xload15 0 q15 0 0 vdrv vdrv qload15 sky130_fd_sc_hd__dfxtp_1
croute15 q15 0 20f
.ends levwake_harness
