* levwake_bitcell: 8T cell with a decoupled single-ended read port
* q holds the written data; a cell holding 0 has qb high, so its read stack discharges rbl

.subckt levwake_bitcell wbl wblb rbl wwl rwl vdd vss

* storage pair
* pull-up at l=0.25: a 0.42/0.15 pfet leaks 15 nA at ff_hot, 0.37 nA at l=0.25 (tables/read_stack.csv), and a weak pull-up eases the write
xpu_q q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu_qb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum pull-down: the read port cannot disturb the cell, so no beta ratio is needed
xpd_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write access
* minimum nfet against the l=0.25 pull-up flips the cell with margin at sf_cold
xwa_q wbl wwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwa_qb wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read stack
* two minimum nfets give 70 uA at ss_cold against the 30 uA budget and 0.08 nA of leakage at ff_hot
xra rbl rwl rs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xrd rs qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=0.7 ps=1.42
.ends levwake_bitcell
