# Replica time from its parts

The model computes TRIP as t_WL + alpha C_RBL (VDD - V_trip) / (d I_cell) + t_inv, and no term is
read back from a transistor crossing of the replica bitline. Each term comes from a block run at
the corner:

| term | block run |
|---|---|
| t_WL, d | a read of row 0 with both read bitlines held at VDD by sources, so the rblr source carries the firing cells' current |
| I_cell | effective current from V_trip to VDD of the cell's DC read current against bitline voltage |
| alpha C_RBL | AC capacitance of the drawn replica bitline at six biases |
| V_trip | DC sweep of levwake_sense alone |
| t_inv | the drawn replica bitline, precharge released, discharged by a sink that follows four cells' DC curve times d, to TRIP at the arbiter's latch |

t_WL is the time at which a step of the settled current (d times four cells' DC current at VDD)
would have moved the same charge as the held source did by the end of TWL's edge, counted from
TWL at half VDD. The charge that TWL couples into rblr is counted with it. d is the mean current
just after the edge over the DC current, because the line's starving stacks hold TWL below VDD.
t_WL and d are taken at codes 0 and 15 and follow the ramp's time in between. The race and the
line are timed in a fire cycle (FIRE high, READY low, no RWL), as the search decides.

Every timing deck gives its first edge at 6 ns. At ff, 1.98 V, -40 C the operating point fails,
and true gmin stepping leaves rblr at 0.73 V at 0.5 ns, restored to VDD by 3 ns. A precharged
bitline or the line's ramp below 99% of VDD where TWL reaches a tenth of VDD fails the bench.

## Errors found on the way

A constant-slope ramp on rblr, at the slope the cells give at the trip point, made t_inv 13 ps
short at ff_hot and 35 to 45 ps short at ss_cold against the race deck. The cells' current falls
below the trip point, so the inverter sees a slowing input, and the curve-shaped sink leaves 1 to
10 ps. An onset counted against the DC current at VDD, with the discharge then run at d times
that current, put the replica's crossing 18 to 27 ps late at ff_hot. Counting it against the
settled current leaves 1 to 13 ps there (model bench at the five corners).

## Remaining error

The model's code equals the slice's at six of the ten points (five corners, each at its own
temperature and at the other end of the junction range) and is one step off at the other four.
Every one of the four is flagged as a tie.

| corner | temperature (C) | model | slice | SE less TRIP at the right code and the next (ps) | model error (ps) |
|---|---|---|---|---|---|
| tt | 25 | 3 | 3 | 13.3, -10.0 | 9.2 |
| tt | 125 | 3 | 3 | 21.7, -1.2 | 6.9 |
| ss_cold | -40 | 4 | 3 | 19.1, -14.9 | 43.3 |
| ss_cold | 125 | 3 | 3 | 24.0, -15.1 | 27.2 |
| ff_hot | 125 | 4 | 4 | 1.5, -12.4 | 8.5 |
| ff_hot | -40 | 3 | 4 | 7.7, -7.2 | 12.5 |
| sf_cold | -40 | 5 | 5 | 14.7, -6.5 | 25.5 |
| sf_cold | 125 | 4 | 5 | 6.4, -16.7 | 28.2 |
| fs_hot | 125 | 3 | 3 | 14.8, -17.7 | 17.8 |
| fs_hot | -40 | 3 | 2 | 11.9, -22.8 | 15.7 |

Two errors of opposite sign remain in the replica's crossing. In the race TWL sags as rblr falls
(1.565 V against 1.590 V held, 0.6 ns after TWL at half VDD, ss_cold, -40 C), through the 4.0 fF
that the extraction puts between rblr and TWL on the replica's write-bitline track, and a held
bitline cannot show it, so the model comes early. With that one capacitor moved to ground the
model's TRIP at ss_cold, -40 C comes within 5.3 ps of the race deck's, against 40 ps as drawn.
The same edit leaves the model 17 to 41 ps late at ff_hot and fs_hot (-40 C) and sf_cold (125 C).
There the discharge overlaps TWL's edge, the partly-on cell is saturated and its current hardly
falls with the bitline, and the effective current of the fully-on curve undercounts it. As drawn
the two errors partly cancel. On the edited extraction the slice searches 4, 5, 4 and 7 at those
four points and the model 4, 3, 3 and 4 (block decks and slice of the model bench, run by hand).
Integrating the bitline against the cell's DC current over bitline and gate voltage, under the
measured TWL waveform, would remove the second error.

The model's error on TRIP against the race deck (worst of codes 0 and 15), plus the line's
interpolation error, is printed beside its SE less TRIP on both sides of its right code. A
decision closer than that error is flagged as a tie.
