Levwake model bench: replica sense inverter alone, its drawn bitline discharged by a sink that follows four firing cells
* by hand, in this folder: set the corner on the .lib line and vdd in .param and in the quoted settings, then ngspice -b inverter.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../../netlist/levwake_arbiter.sp
.include ../../netlist/levwake_colpair.sp

vvdd vdd 0 {vdd}

vrbl rbl 0 {vdd}
vpcb pcb 0 pwl(0 0 5.8n 0 5.9n {vdd})

* one current sink a temperature, enabled by its own source
* the bench writes its own sinks here, four cells' DC current curve times their drive in the held read
* at code 0; this one is the DC curve alone at tt, 25 C (schematic cell)
ven_p25 en_p25 0 0
bsink_p25 rblr 0 i = v(en_p25) * (time > 6n) * pwl(v(rblr), 0, 0, 0.15, 1.2076e-04, 0.3, 2.2100e-04,
+ 0.45, 2.9958e-04, 0.6, 3.5402e-04, 0.75, 3.8113e-04, 0.9, 3.9413e-04, 1.05, 4.0313e-04, 1.2, 4.1061e-04,
+ 1.35, 4.1732e-04, 1.5, 4.2357e-04, 1.65, 4.2950e-04, 1.8, 4.3520e-04)
xcp vdd vdd rbl so 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pcb rblr trip vdd vdd 0 levwake_colpair

* trip drives the arbiter's input, as in the race, with se held low
varb arbrst 0 pwl(0 {vdd} 5.7n {vdd} 5.8n 0)
xarb 0 trip vdd arbrst early vdd 0 levwake_arbiter

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save rblr xarb.tripd

* each run
set temperature = "25"
set name = "p25"
option temp=$temperature
alter ven_{$name} dc=1
tran 2p 9n 0 10p
wrdata inverter_{$name}.txt rblr xarb.tripd
alter ven_{$name} dc=0
.endc
.end
