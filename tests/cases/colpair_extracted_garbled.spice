* levwake_colpair, a hand-typed extraction with one capacitor value cut short
.subckt levwake_colpair rbl rblr twl vdd vss
C0 rbl vss 2.0e-15
C1 rblr twl 5.0e-
.ends levwake_colpair
