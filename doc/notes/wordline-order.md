# Which wordline rises first, RWL or TWL

The margin bench reads its selected zero on the row whose RWL rises latest against TWL, because a
late RWL starts the column after the replica and the delay line and narrows the zero gap. That row
has changed twice with the drawing, because RWL and TWL come from identical drivers and differ only
in their loads, by a few femtofarads.

Before the wordline tracks were drawn, every RWL reached half VDD 13.6 to 16.4 ps before TWL at
ff_hot (write_hold bench, extracted column pair), and rows 6 and 14 were latest. Drawing the tracks
added 4.2 to 4.9 fF of metal3 to every RWL inside the column pair, on top of the 12 fF estimate that
the level above keeps for the whole row, while TWL left the replica's write-bitline track, where
4.0 fF of coupling to rblr had loaded it (R5-1). TWL then led: by up to 13.6 ps at ss_cold and
2.8 ps at ff_hot in the CI run of that landing, with rows 2, 10 and 6 latest at different corners.
The margin bench kept reading row 6 until this was noticed.

The replica's resting gate moved the order back. TWL now also drives the arbiter's reset gate, and
the drawn firing line runs beside TWL's via stack (3.16 fF between them, static during a fire
cycle), so TWL's own capacitance in the column pair rose from 9.6 to 10.8 fF and TWL crosses half
VDD 12 to 15 ps later after CLK at tt (slice, extracted). Every RWL now leads TWL: by 3.2 to 13.0 ps
at tt, 6.8 to 20.2 ps at ss_cold and 5.9 to 11.0 ps at ff_hot (macro bench, extracted column pair,
`signoff sim` macro at each corner). Row 10 is latest at tt and ff_hot, with row 2 within 0.1 ps of
it at ff_hot, and row 2 at ss_cold. A later TWL starts the replica and the delay line after the
selected cell, which widens the zero gap again.

Fix: the margin bench reads its selected zero on row 10 (levwake/stimulus.py, MARGIN_ZERO_ROW) and
the macro bench prints every row's lag at every corner (row0_lag_ps to row15_lag_ps), so the next
change of the drawing shows in the figures.
