* levwake_sense_flop: sense-enable gate, capture flop and output driver of one column
* the flop clock is se gated by ready inside each column, so calibration fires and a wake
* that drops ready while se is high never clock the held word

.subckt levwake_sense_flop so se ready q vdd vss

* sense-enable gate
* nand2 of se and ready; the 0.84 um nfet pair matches one 0.42 um pull-down, so the gate
* adds one light stage to se and the arbiter's copy of it sees the same delay
xgp1 ckb se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xgp2 ckb ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xgn1 ckb se gx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xgn2 gx ready vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
* ck drives four of the flop's clock gates and ckb the other four, so one light inverter serves
xcp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* master, transparent while ck is low
* minimum pass gates and inverters: each node of the flop drives only its own next stage
xm1n so ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p so ck m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xm2n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master keeper, a clocked inverter that is off while the master samples
xmkp1 mk1 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xmkp2 m1 ckb mk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.0588 as=0.1218 pd=0.7 ps=1.42
xmkn2 m1 ck mk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xmkn1 mk2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=0.7 ps=1.42

* slave, transparent while ck is high
xs1n m2 ck s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xs2n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xskp1 sk1 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xskp2 s1 ck sk1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.0588 as=0.1218 pd=0.7 ps=1.42
xskn2 s1 ckb sk2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xskn1 sk2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=0.7 ps=1.42

* output driver
* s2 follows so, which is high for a stored 0, so q is its inverse
* sized for a kit flop's d pin and 30 fF of route within 0.3 ns at ss_cold
xqp q s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn q s2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends levwake_sense_flop
