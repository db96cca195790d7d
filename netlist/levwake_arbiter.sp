* levwake_arbiter: decides whether se or trip rose first and holds the decision until twl falls
* early is high when se came first. Each input is caught by its own latch, so the mutex keeps
* its decision after the inputs fall or when trip never comes. The latches are reset while twl is
* low or rst is high, so a decision lasts from its fire cycle's race until twl falls after the
* clock edge that samples it, and the arbiter stays idle in reads, where rst is high

.subckt levwake_arbiter se trip twl rst early vdd vss

* input buffers
* the first inverter on trip is the load that levwake_delay_line puts on its own sx, so the two
* skewed inverters see the same load
* copy of a column's sense-enable gate with its ready input high, so se is judged at the
* moment the column flops are clocked and the se net sees one more column's load
xgp1 gckb se vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xgp2 gckb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xgn1 gckb se gx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xgn2 gx vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
* as levwake_sense; its load is the input inverter below instead of the flop's clock gates
xgcp gck gckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgcn gck gckb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xsip1 seb gck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsin1 seb gck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the second inverters only drive one latch input each; half the first stage keeps the
* two paths equal at a small load
xsip2 sed seb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsin2 sed seb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtip1 tripb trip vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtin1 tripb trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtip2 tripd tripb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtin2 tripd tripb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset gate
* rsti = nand(rstb, twl). Its release at twl's rise must come before se or trip reaches a latch,
* a whole delay line or replica discharge later, so one small gate serves and twl's extra load
* stays at two gates
xrp1 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn1 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp2 rsti rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp3 rsti twl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair at twice the single device's width
xrn2 rsti twl rx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xrn3 rx rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26

* request latches
* nor latches in which reset wins, because rst rises while se and trip are still high
* the pfets are twice the nfets' width as they stack two deep, and speed is not needed here
* se side: rqs = nor(rsti, rqsb), rqsb = nor(sed, rqs)
xqsp1 qs1 rsti vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xqsp2 rqs rqsb qs1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xqsn1 rqs rsti vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqsn2 rqs rqsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqsp3 qs2 sed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xqsp4 rqsb rqs qs2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xqsn3 rqsb sed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqsn4 rqsb rqs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trip side: rqt = nor(rsti, rqtb), rqtb = nor(tripd, rqt)
xqtp1 qt1 rsti vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xqtp2 rqt rqtb qt1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xqtn1 rqt rsti vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqtn2 rqt rqtb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqtp3 qt2 tripd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xqtp4 rqtb rqt qt2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xqtn3 rqtb tripd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqtn4 rqtb rqt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mutex
* cross-coupled nand2s: os = nand(rqs, ot), ot = nand(rqt, os)
* 0.84 um devices against the filter's load give a resolution time constant near 50 ps at tt, and
* inputs 5 ps apart resolve within 0.51 ns at tt and 0.91 ns at ss_cold
xmsp1 os rqs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsp2 os ot vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsn1 os rqs ms vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xmsn2 ms ot vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
xmtp1 ot rqt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtp2 ot os vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtn1 ot rqt mt vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xmtn2 mt os vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26

* metastability filter
* a grant rises only once the mutex outputs are a pfet threshold apart, so early never shows a
* half level while the mutex resolves
xfsp gs os ot vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfsn gs os vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xftp gt ot os vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xftn gt ot vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output
* the trip grant drives an unused inverter so both mutex outputs see the same load
xop1 eb gs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon1 eb gs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp1 db gt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 db gt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the adc bridge and a short route
xop2 early eb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon2 early eb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends levwake_arbiter
