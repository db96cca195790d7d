Levwake model bench: timing path in a read of row 0 with both read bitlines held at vdd, firing cells on or off
* by hand, in this folder: set the corner on the .lib line and vdd in .param and in the quoted settings, then ngspice -b held.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../../netlist/levwake_bitcell.sp
.include ../../netlist/levwake_sense.sp
.include ../../netlist/levwake_sense_flop.sp
.include ../../netlist/levwake_predecoder.sp
.include ../../netlist/levwake_wl_driver.sp
.include ../../netlist/levwake_delay_line.sp
.include ../../netlist/levwake_arbiter.sp
.include ../../netlist/levwake_colpair.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}

* precharge and the wordlines follow the clock as in the macro
vclk clksrc 0 pwl(0 0 6.0n 0 6.1n {vdd})
xdrv_clk clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vce ce 0 {vdd}
vready ready 0 {vdd}
vfire fire 0 0
xpre clk ce 0 0 0 0 0 ready fire twl rl0 rl1 rl2 rl3 tl wl0 wl1 wl2 wl3 row0 row1 row2 row3 pcb wen wenb rdy vdd 0 levwake_predecoder

* timing line and row 0 drivers, with the other drivers on their lines
xwlt tl 0 vdd twl wwlt vdd 0 levwake_wl_driver
xwld0 tl 0 0 twld0 wwld0 vdd 0 levwake_wl_driver
xwld1 tl 0 0 twld1 wwld1 vdd 0 levwake_wl_driver
xwld2 tl 0 0 twld2 wwld2 vdd 0 levwake_wl_driver
xwl0 rl0 wl0 row0 rwl0 wwl0 vdd 0 levwake_wl_driver
xwl4 rl0 wl0 row1 rwl4 wwl4 vdd 0 levwake_wl_driver
xwl8 rl0 wl0 row2 rwl8 wwl8 vdd 0 levwake_wl_driver
xwl12 rl0 wl0 row3 rwl12 wwl12 vdd 0 levwake_wl_driver
xwl1 rl1 wl1 row0 rwl1 wwl1 vdd 0 levwake_wl_driver
xwl2 rl2 wl2 row0 rwl2 wwl2 vdd 0 levwake_wl_driver
xwl3 rl3 wl3 row0 rwl3 wwl3 vdd 0 levwake_wl_driver

* wire estimates as in the slice
ctl tl 0 10f
crl0 rl0 0 10f
crow0 row0 0 10f
cwt twl 0 12f
cwr0 rwl0 0 12f
cpc pcb 0 15f
cse se 0 12f
crdy rdy 0 12f

* read-access gates of the 15 other columns on rwl0, drains precharged
xrg1 vdd rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg2 vdd rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg3 vdd rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg4 vdd rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg5 vdd rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg6 vdd rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg7 vdd rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg8 vdd rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg9 vdd rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg10 vdd rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg11 vdd rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg12 vdd rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg13 vdd rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg14 vdd rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrg15 vdd rwl0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge gates of the 15 other columns on pcb
xpg1 vdd pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg2 vdd pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg3 vdd pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg4 vdd pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg5 vdd pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg6 vdd pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg7 vdd pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg8 vdd pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg9 vdd pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg10 vdd pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg11 vdd pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg12 vdd pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg13 vdd pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg14 vdd pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg15 vdd pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the firing cells' lower read gates: on as in a fire cycle for the replica's terms, off as in a
* read for the column's; fire at the predecoder would start twl through the fire path instead
vfire_cells fire_cells 0 {vdd}
xwlf fire_cells 0 vdd firing wwlf vdd 0 levwake_wl_driver
cwfi firing 0 10f
xcp vdd vdd rbl so rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 twl pcb rblr trip firing vdd 0 levwake_colpair

* both read bitlines held at vdd
vhold_rbl rbl 0 {vdd}
vhold_rblr rblr 0 {vdd}

* code held by sources, altered between runs
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
xdl twl c0 c1 c2 c3 se vdd 0 levwake_delay_line

* se clocks column 0's flop, the 15 other columns' sense-enable gates and the arbiter
xsf0 so se rdy q0 vdd 0 levwake_sense_flop
xsg1p1 sgb1 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg1p2 sgb1 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg1n1 sgb1 se sgx1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xsg1n2 sgx1 rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xsg1cp sg1 sgb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg1cn sg1 sgb1 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg2p1 sgb2 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg2p2 sgb2 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg2n1 sgb2 se sgx2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xsg2n2 sgx2 rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xsg2cp sg2 sgb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg2cn sg2 sgb2 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg3p1 sgb3 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg3p2 sgb3 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg3n1 sgb3 se sgx3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xsg3n2 sgx3 rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xsg3cp sg3 sgb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg3cn sg3 sgb3 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg4p1 sgb4 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg4p2 sgb4 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg4n1 sgb4 se sgx4 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xsg4n2 sgx4 rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xsg4cp sg4 sgb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg4cn sg4 sgb4 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg5p1 sgb5 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg5p2 sgb5 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg5n1 sgb5 se sgx5 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xsg5n2 sgx5 rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xsg5cp sg5 sgb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg5cn sg5 sgb5 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg6p1 sgb6 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg6p2 sgb6 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg6n1 sgb6 se sgx6 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xsg6n2 sgx6 rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xsg6cp sg6 sgb6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg6cn sg6 sgb6 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg7p1 sgb7 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg7p2 sgb7 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg7n1 sgb7 se sgx7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xsg7n2 sgx7 rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xsg7cp sg7 sgb7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg7cn sg7 sgb7 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg8p1 sgb8 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg8p2 sgb8 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg8n1 sgb8 se sgx8 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xsg8n2 sgx8 rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xsg8cp sg8 sgb8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg8cn sg8 sgb8 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg9p1 sgb9 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg9p2 sgb9 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg9n1 sgb9 se sgx9 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xsg9n2 sgx9 rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xsg9cp sg9 sgb9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg9cn sg9 sgb9 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg10p1 sgb10 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg10p2 sgb10 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg10n1 sgb10 se sgx10 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xsg10n2 sgx10 rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xsg10cp sg10 sgb10 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg10cn sg10 sgb10 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg11p1 sgb11 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg11p2 sgb11 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg11n1 sgb11 se sgx11 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xsg11n2 sgx11 rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xsg11cp sg11 sgb11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg11cn sg11 sgb11 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg12p1 sgb12 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg12p2 sgb12 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg12n1 sgb12 se sgx12 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xsg12n2 sgx12 rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xsg12cp sg12 sgb12 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg12cn sg12 sgb12 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg13p1 sgb13 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg13p2 sgb13 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg13n1 sgb13 se sgx13 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xsg13n2 sgx13 rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xsg13cp sg13 sgb13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg13cn sg13 sgb13 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg14p1 sgb14 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg14p2 sgb14 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg14n1 sgb14 se sgx14 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xsg14n2 sgx14 rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xsg14cp sg14 sgb14 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg14cn sg14 sgb14 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg15p1 sgb15 se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg15p2 sgb15 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsg15n1 sgb15 se sgx15 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xsg15n2 sgx15 rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xsg15cp sg15 sgb15 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg15cn sg15 sgb15 0 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
varb arbrst 0 pwl(0 {vdd} 5.7n {vdd} 5.8n 0)
xarb se trip twl arbrst early vdd 0 levwake_arbiter

* row 0 holds the selected zero and every other row the leakiest data, 0
.ic v(xcp.c0_q)=0 v(xcp.c0_qb)={vdd}
.ic v(xcp.c1_q)=0 v(xcp.c1_qb)={vdd}
.ic v(xcp.c2_q)=0 v(xcp.c2_qb)={vdd}
.ic v(xcp.c3_q)=0 v(xcp.c3_qb)={vdd}
.ic v(xcp.c4_q)=0 v(xcp.c4_qb)={vdd}
.ic v(xcp.c5_q)=0 v(xcp.c5_qb)={vdd}
.ic v(xcp.c6_q)=0 v(xcp.c6_qb)={vdd}
.ic v(xcp.c7_q)=0 v(xcp.c7_qb)={vdd}
.ic v(xcp.c8_q)=0 v(xcp.c8_qb)={vdd}
.ic v(xcp.c9_q)=0 v(xcp.c9_qb)={vdd}
.ic v(xcp.c10_q)=0 v(xcp.c10_qb)={vdd}
.ic v(xcp.c11_q)=0 v(xcp.c11_qb)={vdd}
.ic v(xcp.c12_q)=0 v(xcp.c12_qb)={vdd}
.ic v(xcp.c13_q)=0 v(xcp.c13_qb)={vdd}
.ic v(xcp.c14_q)=0 v(xcp.c14_qb)={vdd}
.ic v(xcp.c15_q)=0 v(xcp.c15_qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save twl rwl0 xdl.ramp xarb.sed i(vhold_rbl) i(vhold_rblr)

* each run
set temperature = "25"
set name = "p25"
set code = "0"
* code bits in volts, least significant first
set c0 = "0"
set c1 = "0"
set c2 = "0"
set c3 = "0"
* the firing cells' driver input in volts, and the file it goes to: held with the cells on, read
* with them off
set cells = "1.8"
set kind = "held"
option temp=$temperature
alter vfire_cells dc=$cells
alter vc0 dc=$c0
alter vc1 dc=$c1
alter vc2 dc=$c2
alter vc3 dc=$c3
tran 2p 10n 0 10p
wrdata {$kind}_{$name}_{$code}.txt twl rwl0 xdl.ramp xarb.sed i(vhold_rbl) i(vhold_rblr)
.endc
.end
