* levwake_write_driver: tri-state drivers of one column's write bitlines
* wbl follows d and wblb its inverse while wen is high; both float while wen is low

.subckt levwake_write_driver d wen wenb wbl wblb vdd vss

* data inverter
* drives only the two gates of the wbl stack; d is driven from outside the macro
xdp db d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wbl tri-state inverter
* 1 um nfets pull 20 fF and a cell's pull-up down well within 3 ns at sf_cold; the pfets only
* have to lift the other side past the cell's trip point
xbp1 bp db vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.21 pd=3.58 ps=1.78
xbp2 wbl wenb bp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.21 as=0.435 pd=1.78 ps=3.58
xbn2 wbl wen bn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28
xbn1 bn db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.28 ps=2.58

* wblb tri-state inverter
xcp1 cp d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.21 pd=3.58 ps=1.78
xcp2 wblb wenb cp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.21 as=0.435 pd=1.78 ps=3.58
xcn2 wblb wen cn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.14 pd=2.58 ps=1.28
xcn1 cn d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.14 as=0.29 pd=1.28 ps=2.58
.ends levwake_write_driver
