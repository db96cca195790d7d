Levwake margin bench: slice at the margin condition, searched code, selected zero and selected one
.include ../netlist/levwake_column.sp
.include ../netlist/levwake_replica.sp
.include ../netlist/levwake_slice.sp
.include ctrl_cosim.inc
.include margin_stim.inc

.param vdd=1.8
.csparam vsup={vdd}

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
xs vdd 0 clk ce we a0 a1 a2 a3 q code0 code1 code2 code3 fire ready arb_rst early rbl levwake_slice
xload 0 q 0 0 vdrv vdrv qload sky130_fd_sc_hd__dfxtp_1
croute q 0 20f

* trip-point probe
* open during the transient; closed afterwards for a dc sweep of this sample's own sense inverter
rtrip rbl tprobe 1e12
vtrip tprobe 0 0

* stored data
* row 1 holds the selected one; every other row holds 0, whose read stack leaks most
.ic v(xs.xcol0.xc0.q)=0 v(xs.xcol0.xc0.qb)={vdd}
.ic v(xs.xcol0.xc1.q)={vdd} v(xs.xcol0.xc1.qb)=0
.ic v(xs.xcol0.xc2.q)=0 v(xs.xcol0.xc2.qb)={vdd}
.ic v(xs.xcol0.xc3.q)=0 v(xs.xcol0.xc3.qb)={vdd}
.ic v(xs.xcol0.xc4.q)=0 v(xs.xcol0.xc4.qb)={vdd}
.ic v(xs.xcol0.xc5.q)=0 v(xs.xcol0.xc5.qb)={vdd}
.ic v(xs.xcol0.xc6.q)=0 v(xs.xcol0.xc6.qb)={vdd}
.ic v(xs.xcol0.xc7.q)=0 v(xs.xcol0.xc7.qb)={vdd}
.ic v(xs.xcol0.xc8.q)=0 v(xs.xcol0.xc8.qb)={vdd}
.ic v(xs.xcol0.xc9.q)=0 v(xs.xcol0.xc9.qb)={vdd}
.ic v(xs.xcol0.xc10.q)=0 v(xs.xcol0.xc10.qb)={vdd}
.ic v(xs.xcol0.xc11.q)=0 v(xs.xcol0.xc11.qb)={vdd}
.ic v(xs.xcol0.xc12.q)=0 v(xs.xcol0.xc12.qb)={vdd}
.ic v(xs.xcol0.xc13.q)=0 v(xs.xcol0.xc13.qb)={vdd}
.ic v(xs.xcol0.xc14.q)=0 v(xs.xcol0.xc14.qb)={vdd}
.ic v(xs.xcol0.xc15.q)=0 v(xs.xcol0.xc15.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save clk ready rbl code0 code1 code2 code3 xs.se xs.xsa0.so tprobe
tran 0.1n 672n
let se = xs.se
wrdata margin_wave.txt se rbl ready code0 code1 code2 code3
alter rtrip 1
dc vtrip 0 $&vsup 1m
let vin = v(tprobe)
let sense_out = xs.xsa0.so
wrdata margin_trip.txt sense_out
.endc
.end
