* levwake_wl_driver: read and write wordline drivers of one row
* a read line and a write line from the predecoder meet the row line, so a read never raises wwl

.subckt levwake_wl_driver rl wl row rwl wwl vdd vss

* read wordline
* nand2 pull-down stack at twice the inverter's input width keeps the two edges even
xrnp1 rwlb rl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrnp2 rwlb row vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrnn1 rwlb rl rx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28
xrnn2 rx row vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.28 ps=2.58
* 16 read-access gates and 12 fF of wire, 0.15 ns rise at ss_cold; l=0.18 holds the off pfet near 20 nA at ff_hot
xrip rwl rwlb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrin rwl rwlb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* write wordline
xwnp1 wwlb wl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwnp2 wwlb row vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwnn1 wwlb wl wx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28
xwnn2 wx row vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.28 ps=2.58
* 32 write-access gates and 12 fF of wire; the write has the whole high phase, so the same size serves
xwip wwl wwlb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwin wwl wwlb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends levwake_wl_driver
