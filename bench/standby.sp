Levwake standby bench: whole macro asleep with its controller as kit cells, clock stopped low
.include ../netlist/levwake_column.sp
.include ../netlist/levwake_macro.sp
.include ../build/ctrl/levwake_ctrl_cells.spice
.include standby_macro.inc

.param vdd=1.98
.csparam vsup={vdd}

* clock stopped low
xdrv_clk 0 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2

* the current is averaged after 400 ns, once the flops have settled from the operating point;
* the read bitlines must still sit at vdd, held by their precharge through sleep
.control
save i(vvdd) xmacro.rbl0 xmacro.rbl1 xmacro.rbl2 xmacro.rbl3 xmacro.rbl4 xmacro.rbl5 xmacro.rbl6 xmacro.rbl7 xmacro.rbl8 xmacro.rbl9 xmacro.rbl10 xmacro.rbl11 xmacro.rbl12 xmacro.rbl13 xmacro.rbl14 xmacro.rbl15 xmacro.rblr
tran 1n 600n
meas tran ileak avg i(vvdd) from=400n to=600n
let leakage_ua = -ileak * 1e6
print leakage_ua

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
.endc
.end
