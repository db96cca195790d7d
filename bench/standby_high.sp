Levwake standby bench: whole macro asleep with its controller as kit cells, clock stopped high
.include ../netlist/levwake_column.sp
.include ../netlist/levwake_macro.sp
.include ../build/ctrl/levwake_ctrl_cells.spice
.include standby_macro.inc

.param vdd=1.98
.csparam vsup={vdd}

* clock stopped high
xdrv_clk vdrv 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

* 2 s of sleep: a floating read bitline at ss_cold, leaking only femtoamperes, takes most of a
* second to pass the sense trip point. Nothing switches, so the step may grow to 20 ms once the
* flops have settled. The current is averaged, and its peak taken, from 1 ms to the end, so that
* a bitline crossing the trip point in the middle of sleep is seen.
.control
save i(vvdd) xmacro.rbl0 xmacro.rbl1 xmacro.rbl2 xmacro.rbl3 xmacro.rbl4 xmacro.rbl5 xmacro.rbl6 xmacro.rbl7 xmacro.rbl8 xmacro.rbl9 xmacro.rbl10 xmacro.rbl11 xmacro.rbl12 xmacro.rbl13 xmacro.rbl14 xmacro.rbl15 xmacro.rblr
tran 1m 2 0 20m
meas tran ileak avg i(vvdd) from=1m to=2
meas tran ipeak min i(vvdd) from=1m to=2
let leakage_ua = -ileak * 1e6
let leakage_peak_ua = -ipeak * 1e6
print leakage_ua
print leakage_peak_ua

* lowest read bitline at the end
let last = length(time) - 1
let rbl_lowest = vsup
foreach net rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rblr
  let rbl_end = v(xmacro.$net)[last]
  if rbl_end < rbl_lowest
    let rbl_lowest = rbl_end
  end
end
let rbl_droop_mv = (vsup - rbl_lowest) * 1000
print rbl_droop_mv

* waveforms for inspection
set wr_singlescale
set wr_vecnames
wrdata standby_high_wave.txt i(vvdd) xmacro.rbl0 xmacro.rbl1 xmacro.rbl2 xmacro.rbl3 xmacro.rbl4 xmacro.rbl5 xmacro.rbl6 xmacro.rbl7 xmacro.rbl8 xmacro.rbl9 xmacro.rbl10 xmacro.rbl11 xmacro.rbl12 xmacro.rbl13 xmacro.rbl14 xmacro.rbl15 xmacro.rblr
.endc
.end
