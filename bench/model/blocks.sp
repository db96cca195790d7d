Levwake model bench: sense trip point, cell and starving-unit currents, read bitline capacitances
* by hand, in this folder: set the corner on the .lib line and vdd in .param and in the quoted settings, then ngspice -b blocks.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include ../../netlist/levwake_bitcell.sp
.include ../../netlist/levwake_sense.sp
.include ../../netlist/levwake_delay_line.sp
.include ../../netlist/levwake_colpair.sp

vvdd vdd 0 {vdd}

* sense inverter, precharge off
vsw swin 0 0
xsense swin vdd sout vdd 0 levwake_sense

* one cell's read port, state forced through the write port
vbl cbl 0 {vdd}
vwbl cwbl 0 0
vwblb cwblb 0 {vdd}
vwwl cwwl 0 {vdd}
vrwl crwl 0 {vdd}
xcell cwbl cwblb cbl cwwl crwl vdd 0 levwake_bitcell

* one starving unit, on
vut utop 0 {vdd}
xunit utop vdd vdd vdd 0 levwake_delay_unit

* the drawn column pair, precharge and wordlines off
vca acrbl 0 dc {vdd} ac 0
vcr acrblr 0 dc {vdd} ac 0
xca vdd vdd acrbl acso 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd acrblr actrip vdd vdd 0 levwake_colpair

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* sweep ends and capacitance biases, as shares of vdd
set vdd = "1.8"
set trip_low = "0.3600"
set trip_high = "1.5300"
set gate_low = "0.5400"
set gate_high = "1.800002"
set gate_step = "0.03600"
set biases = ( "0.9000" "1.0800" "1.2600" "1.4400" "1.6200" "1.8000" )

* each run
set temperature = "25"
set name = "p25"
option temp=$temperature
dc vsw $trip_low $trip_high 2m
wrdata trip_{$name}.txt v(sout)

* cell on, against its bitline and against its gate, then both leakages
alter vwbl dc=0
alter vwblb dc=$vdd
alter vrwl dc=$vdd
dc vbl 0 $vdd 10m
wrdata cell_on_{$name}.txt i(vbl)
dc vbl 0 $vdd 10m vrwl $gate_low $gate_high $gate_step
wrdata cell_gate_{$name}.txt i(vbl) v(crwl)
alter vrwl dc=0
dc vbl 0 $vdd 10m
wrdata cell_leak0_{$name}.txt i(vbl)
alter vwbl dc=$vdd
alter vwblb dc=0
dc vbl 0 $vdd 10m
wrdata cell_leak1_{$name}.txt i(vbl)
dc vut 0 $vdd 10m
wrdata unit_{$name}.txt i(vut)

* bitline capacitances, each line driven with the other at the same bias
set index = 0
foreach bias $biases
  alter vca dc=$bias
  alter vcr dc=$bias
  alter @vca[acmag]=1
  alter @vcr[acmag]=0
  ac lin 1 1e+06 1e+06
  let cap_rbl_{$name}_{$index} = abs(imag(i(vca))) / (2 * pi * 1e+06)
  print cap_rbl_{$name}_{$index}
  alter vcr dc=$bias
  alter vca dc=$bias
  alter @vcr[acmag]=1
  alter @vca[acmag]=0
  ac lin 1 1e+06 1e+06
  let cap_rblr_{$name}_{$index} = abs(imag(i(vcr))) / (2 * pi * 1e+06)
  print cap_rblr_{$name}_{$index}
  let next = $index + 1
  set index = "$&next"
end

alter vwbl dc=0
alter vwblb dc=$vdd
alter vrwl dc=$vdd
alter vca dc=$vdd
alter vcr dc=$vdd
.endc
.end
