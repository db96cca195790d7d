* levwake_replica: replica read column that raises trip when four forced-zero cells pull rblr below the sense trip point
* rblr carries the load of six columns and their wires go on it at the level above (6 x 8 fF), so rblr
* reaches the trip point about 1.5 times later than the bitline of a column with one selected zero

.subckt levwake_replica_ports rblr vss
* read ports of 16 unselected cells, the access drain as in levwake_bitcell
xl0 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xl1 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xl2 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xl3 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xl4 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xl5 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xl6 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xl7 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xl8 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xl9 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xl10 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xl11 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xl12 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xl13 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xl14 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xl15 rblr vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
.ends levwake_replica_ports

.subckt levwake_replica_column rblr vdd vss
* device load of one column: its read ports, an off precharge pfet and the sense inverter's gate
* the sense gate is copied rather than made up with read ports because its capacitance moves
* differently over the corners (8.1 to 8.9 fF, where a read port goes from 0.26 to 0.34 fF)
* the copy has no output, so it draws no crowbar current
xports rblr vss levwake_replica_ports
xpre rblr vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp vdd rblr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn vss rblr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends levwake_replica_column

.subckt levwake_replica twl pcb rblr trip vdd vss

* firing cells
* wwl high with wbl low and wblb high forces q=0, so every cell holds 0 from power-up without a write
xf0 vss vdd rblr vdd twl vdd vss levwake_bitcell
xf1 vss vdd rblr vdd twl vdd vss levwake_bitcell
xf2 vss vdd rblr vdd twl vdd vss levwake_bitcell
xf3 vss vdd rblr vdd twl vdd vss levwake_bitcell

* idle cells, forced the same way so their read stacks leak the most
xi0 vss vdd rblr vdd vss vdd vss levwake_bitcell
xi1 vss vdd rblr vdd vss vdd vss levwake_bitcell
xi2 vss vdd rblr vdd vss vdd vss levwake_bitcell
xi3 vss vdd rblr vdd vss vdd vss levwake_bitcell
xi4 vss vdd rblr vdd vss vdd vss levwake_bitcell
xi5 vss vdd rblr vdd vss vdd vss levwake_bitcell
xi6 vss vdd rblr vdd vss vdd vss levwake_bitcell
xi7 vss vdd rblr vdd vss vdd vss levwake_bitcell
xi8 vss vdd rblr vdd vss vdd vss levwake_bitcell
xi9 vss vdd rblr vdd vss vdd vss levwake_bitcell
xi10 vss vdd rblr vdd vss vdd vss levwake_bitcell
xi11 vss vdd rblr vdd vss vdd vss levwake_bitcell

* five more columns
xcol0 rblr vdd vss levwake_replica_column
xcol1 rblr vdd vss levwake_replica_column
xcol2 rblr vdd vss levwake_replica_column
xcol3 rblr vdd vss levwake_replica_column
xcol4 rblr vdd vss levwake_replica_column

* trim
* 32 more read ports bring the trip time to 1.49 to 1.52 times a column's over the corners
* six columns alone give 1.41 to 1.42, because the wordline edge is part of both times
xtrim0 rblr vss levwake_replica_ports
xtrim1 rblr vss levwake_replica_ports

* precharge, as in levwake_sense
xpre rblr pcb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* skewed inverter, as in levwake_sense
xsp trip rblr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn trip rblr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends levwake_replica
