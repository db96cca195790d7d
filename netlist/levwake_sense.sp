* levwake_sense: read-bitline precharge and skewed-inverter sense of one column

.subckt levwake_sense rbl pcb so vdd vss

* precharge
* restores 25 fF from 0 V within 0.5 ns at fs_hot; on through sleep so rbl never floats
xpre rbl pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* skewed inverter
* trip point 0.40 to 0.58 of vdd over the corners (tables/sense_trip.csv); the long nfet
* keeps the trip high and its 0.84 um2 gate holds the trip sigma near 8 mV
xsp so rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn so rbl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends levwake_sense
