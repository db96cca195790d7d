* levwake_delay_line: starved ramp whose discharge current is set by a 4-bit code, ending in a copy of the sense inverter
* the ramp is discharged by stacks of the read stack's own devices and loaded like the replica's bitline,
* so its delay follows the replica's trip time over the corners. A higher code adds stacks and shortens the delay

.subckt levwake_delay_unit top twl en vdd vss
* one starving unit: a read stack (access on twl, drive on en) lengthened to eight minimum nfets
* eight in series carry 1/3.55 to 1/4.05 of a read stack's current over the corners, where a
* single 0.42/2 nfet of about the same current spans 1/3.0 to 1/4.8
xn0 top twl s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7
xn1 s1 en s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
xn2 s2 vdd s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
xn3 s3 vdd s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
xn4 s4 vdd s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
xn5 s5 vdd s6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
xn6 s6 vdd s7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.0588 pd=0.7 ps=0.7
xn7 s7 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=0.7 ps=1.42
.ends levwake_delay_unit

.subckt levwake_delay_load ramp vdd vss
* one column's load on the ramp, as the replica sees it
* the ramp is loaded like rblr so that both capacitances move alike over the corners
* 16 read-port drains folded into one device
xports ramp vss vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=22.72 ps=22.72
* stands in for a column's 8 fF of wire, its gate capacitance moves by 1% over the corners
xwire vss ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the sense inverter's gate, with no output so it draws no crowbar current
xsp vdd ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn vss ramp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends levwake_delay_load

.subckt levwake_delay_line twl code0 code1 code2 code3 se vdd vss

* code buffers
* minimum inverter pairs: the codes are static during a fire and each drives at most eight gates
xc0p1 cb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc0n1 cb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc0p2 en0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc0n2 en0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p1 cb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1n1 cb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p2 en1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1n2 en1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p1 cb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2n1 cb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p2 en2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2n2 en2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3p1 cb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3n1 cb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3p2 en3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3n2 en3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge
* brings the ramp back to 95% of vdd within 4 ns at ss_cold, and its fight with the stacks while
* twl rises costs 0.2% of the delay
xpre ramp twl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* starving bank
* ten base units keep one code step within 5% of the delay from code 2 up at every corner
xbase0 ramp twl vdd vdd vss levwake_delay_unit
xbase1 ramp twl vdd vdd vss levwake_delay_unit
xbase2 ramp twl vdd vdd vss levwake_delay_unit
xbase3 ramp twl vdd vdd vss levwake_delay_unit
xbase4 ramp twl vdd vdd vss levwake_delay_unit
xbase5 ramp twl vdd vdd vss levwake_delay_unit
xbase6 ramp twl vdd vdd vss levwake_delay_unit
xbase7 ramp twl vdd vdd vss levwake_delay_unit
xbase8 ramp twl vdd vdd vss levwake_delay_unit
xbase9 ramp twl vdd vdd vss levwake_delay_unit
* weighted units
xw0_0 ramp twl en0 vdd vss levwake_delay_unit
xw1_0 ramp twl en1 vdd vss levwake_delay_unit
xw1_1 ramp twl en1 vdd vss levwake_delay_unit
xw2_0 ramp twl en2 vdd vss levwake_delay_unit
xw2_1 ramp twl en2 vdd vss levwake_delay_unit
xw2_2 ramp twl en2 vdd vss levwake_delay_unit
xw2_3 ramp twl en2 vdd vss levwake_delay_unit
xw3_0 ramp twl en3 vdd vss levwake_delay_unit
xw3_1 ramp twl en3 vdd vss levwake_delay_unit
xw3_2 ramp twl en3 vdd vss levwake_delay_unit
xw3_3 ramp twl en3 vdd vss levwake_delay_unit
xw3_4 ramp twl en3 vdd vss levwake_delay_unit
xw3_5 ramp twl en3 vdd vss levwake_delay_unit
xw3_6 ramp twl en3 vdd vss levwake_delay_unit
xw3_7 ramp twl en3 vdd vss levwake_delay_unit

* ramp load
* six columns' load centres the calibrated code over the corners against the extracted replica,
* whose wordline crossings and three trim columns slowed trip; four left the code at 0
xload0 ramp vdd vss levwake_delay_load
xload1 ramp vdd vss levwake_delay_load
xload2 ramp vdd vss levwake_delay_load
xload3 ramp vdd vss levwake_delay_load
xload4 ramp vdd vss levwake_delay_load
xload5 ramp vdd vss levwake_delay_load

* skewed inverter, as in levwake_sense
xsp sx ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn sx ramp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* se driver
* the first stage matches the arbiter's input inverter, so sx and trip carry the same load
xb1p sb sx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1n sb sx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 12 fF of wire, 16 nand2 inputs and the arbiter, rising 10-90% within 160 ps at every corner
xb2p se sb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb2n se sb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends levwake_delay_line
