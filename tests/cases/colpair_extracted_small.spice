* levwake_colpair, a hand-typed extraction for tests of scripts/colpair_coupling.py
.subckt levwake_colpair rbl rblr twl rwl0 vdd vss
X0 rblr twl x0_rs vss sky130_fd_pr__nfet_01v8 ad=0.1197 pd=1.41 as=0.0588 ps=0.7 w=0.42 l=0.15
C0 rbl vss 2.0e-15
C1 rbl rwl0 1.5e-16
C2 rblr vss 40f
C3 twl rblr 0.5fF
C4 rblr rwl0 3.0e-16
C5 rbl rblr 1.0e-16
C6 rblr x0_rs 2.0e-18
C7 rwl0 twl 1.0e-15
Cw8 rblr vdd 1.0e-14
.ends levwake_colpair
