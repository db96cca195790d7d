# Replica time from its parts

The model computes TRIP as t_WL + alpha C_RBL (VDD - V_trip) / (d I_cell) + t_inv, and no term is
read back from a transistor crossing of the replica bitline. Each term comes from a block run at
the corner:

| term | block run |
|---|---|
| t_WL | a read of row 0 with both read bitlines held at VDD by sources, so the rblr source carries the firing cells' current |
| I_cell | effective current from V_trip to VDD of the cell's DC read current against bitline voltage |
| alpha C_RBL | the drawn replica bitline, precharge released, discharged from 6 ns by a sink that follows four cells' DC curve, in the time it takes to reach V_trip |
| d | the held read's current, integrated onto alpha C_RBL with the cell's DC current over bitline and gate voltage (36 gate steps from 0.3 VDD) under the read's own TWL |
| V_trip | DC sweep of levwake_sense alone |
| t_inv | the same discharge as alpha C_RBL, from rblr at V_trip to TRIP at the arbiter's latch |

t_WL is the time at which a step of the settled current (four cells' DC current at VDD, times
their drive just after TWL's edge) would have moved the same charge as the held source did by the
end of that edge, counted from TWL at half VDD. The charge that TWL couples into rblr is counted
with it. d is then the drive that puts the model's bitline at V_trip when the integrated one gets
there. The integration scales the held source's current at each 0.5 ps step by the cell's DC
current at the bitline's voltage over that at VDD, both at TWL's level at that moment, and divides
by the bitline's capacitance at its voltage, which the inverter deck gives as the sink's current
over the bitline's slope. t_WL and d are taken at codes 0 and 15 and follow the ramp's time in
between. The race and the line are timed in a fire cycle (FIRE high, READY low, no RWL), as the
search decides.

Every timing deck gives its first edge at 6 ns. At ff, 1.98 V, -40 C the operating point fails,
and true gmin stepping leaves rblr at 0.73 V at 0.5 ns, restored to VDD by 3 ns. A precharged
bitline or the line's ramp below 99% of VDD where TWL reaches a tenth of VDD fails the bench.

The model's error on TRIP against the race deck (worst of codes 0 and 15), plus the line's
interpolation error, is printed beside its SE less TRIP on both sides of its right code. A
decision closer than that error is flagged as a tie.

## Errors found on the way

A constant-slope ramp on rblr, at the slope the cells give at the trip point, made t_inv 13 ps
short at ff_hot and 35 to 45 ps short at ss_cold against the race deck. The cells' current falls
below the trip point, so the inverter sees a slowing input, and the curve-shaped sink leaves 1 to
10 ps. An onset counted against the DC current at VDD, with the discharge then run at d times
that current, put the replica's crossing 18 to 27 ps late at ff_hot. Counting it against the
settled current leaves 1 to 13 ps there (model bench at the five corners).

## On the extraction with 4.0 fF between rblr and TWL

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

## Attempts on this extraction

With TWL on metal4 away from rblr (0.77 fF left between them) and six columns' load on the
line's ramp, the model as merged gave the slice's code at four of the ten points. It came late by
up to 25 ps. The attempts below were judged on the block decks and slices of the model bench at
the five corners, the model recomputed from the decks' outputs, and the chosen one was then run
through the bench. TRIP errors are the model's against the race deck's at codes 0 and 15, in ps,
positive where the model is late. A blank cell was not run.

| attempt | tt 25 C | tt 125 C | ss_cold -40 C | ss_cold 125 C | ff_hot 125 C | ff_hot -40 C | sf_cold -40 C | sf_cold 125 C | fs_hot 125 C | fs_hot -40 C |
|---|---|---|---|---|---|---|---|---|---|---|
| slice | 4 | 4 | 3 | 3 | 4 | 4 | 5 | 5 | 4 | 3 |
| 0 as merged | 3 | 3 | 3 | 3 | 4 | 3 | 4 | 4 | 3 | 3 |
| 1 alpha C_RBL from the discharge | 4 | 4 | 3 | 3 | 4 | 4 | 4 | 5 | 4 | 3 |
| 2 and d from the integration, constant C | 4 | 4 | 3 | 3 | 4 | 4 | 5 | 5 | 3 | 3 |
| 3 and C against voltage | 4 | 4 | 3 | 3 | 4 | 4 | 5 | 5 | 4 | 3 |
| 4 and TWL from a sag read | 4 | 4 | 3 | 3 | 4 | 4 | 4 | 5 | 4 | 3 |
| 5 and t_inv on the integrated current | | | | | | | 4 | 5 | 3 | 3 |

| attempt | tt 25 C | tt 125 C | ss_cold -40 C | ss_cold 125 C | ff_hot 125 C | ff_hot -40 C | sf_cold -40 C | sf_cold 125 C | fs_hot 125 C | fs_hot -40 C |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | +15.8, +15.1 | +10.9, +8.0 | -9.5, -9.8 | +5.6, -0.5 | +8.3, +7.0 | +13.5, +15.4 | -2.5, +10.2 | +25.2, +24.9 | +13.1, +4.4 | +16.4, +12.5 |
| 1 | -4.8, -6.6 | -1.1, -4.6 | -11.2, -11.7 | -3.8, -10.3 | +2.4, +0.9 | -1.2, +1.1 | -4.6, +8.2 | +0.4, -0.2 | -3.8, -13.0 | -6.5, -11.8 |
| 2 | +0.7, -0.3 | +1.0, -2.2 | -0.2, -1.0 | +2.5, -2.2 | +3.4, +1.6 | +0.0, -0.8 | +1.2, +2.1 | +0.1, -1.8 | +7.3, +1.9 | +2.0, -1.1 |
| 3 | -3.8, -4.8 | -2.0, -4.7 | -7.2, -8.0 | -3.0, -7.7 | -1.1, -2.9 | -1.5, -2.3 | -2.8, -2.4 | -3.4, -5.3 | -1.7, -7.6 | -3.5, -6.6 |
| 4 | -0.8, -1.8 | +0.5, -2.2 | -1.7, -2.5 | +1.5, -3.7 | +0.4, -1.4 | +0.5, +0.2 | +1.7, +3.1 | +0.1, -1.8 | +1.8, -4.1 | +1.0, -2.6 |
| 5 | | | | | | | +8.9, +7.7 | +1.6, +1.1 | +3.0, +2.2 | +3.9, +2.9 |

Attempt 1. The AC capacitance of rblr at 0.5 VDD was 246 fF at tt, 25 C against 180 to 190 fF at
the other five biases, because that bias lies 16 mV above the trip point, where the sense
inverter's gain multiplies its gate-drain capacitance. The mean over six biases was 193.5 fF. In a
discharge the inverter's output has hardly moved when rblr crosses V_trip, and the drawn bitline
discharged by the sink takes a capacitance of 184.4 fF from the same swing. The late error
followed the trip point's distance from 0.5 VDD over temperature (tt: +1, +17 and +11 ps at -40,
25 and 125 C), and this step removes it. The capacitance taken as charge over the swing, instead
of time, came 2 to 4 ps lower and put ss_cold at -40 C one step high, so time was kept. Attempt 1
leaves the model up to 13 ps early at ss_cold and fs_hot and 8 ps late at sf_cold, -40 C, code 15.

Attempt 2. TWL's edge lasts most of the discharge (at ss_cold, -40 C it reaches 1.575 V of 1.62 V
550 ps after half VDD, with rblr crossing at 872 ps), and at sf_cold, code 15 it stalls near
1.4 V while the ramp falls. A cell whose gate is that low is saturated and its current hardly
falls with the bitline, while the onset and settled drive assume the fully-on curve. Integrating
the bitline with the cell's current over bitline and gate voltage under the held read's TWL
brings the replica's crossing within 0.1 to 3.3 ps of the race deck's at every point but fs_hot,
125 C (7.8 ps).

Attempt 3. The remaining fs_hot error comes from a constant capacitance. The drawn bitline's
capacitance rises from about 185 fF near VDD to 212 fF near the trip point there (trip point
0.58 VDD), and the race spends relatively longer at the top than the sink does, so the race
sees less of the rise. With the capacitance against voltage from the inverter deck every point
agrees, and the model is 1 to 8 ps early.

Attempt 4. The remaining early error is TWL's sag in the race. As rblr falls it pulls TWL down
through the firing cells' gates, 4 to 11 mV below the held read's TWL at the same time, which a
held bitline cannot show. Running the integration with the race deck's own TWL, for diagnosis
only, took the crossing to within +0.4 to +1.8 ps at tt, ss_cold and fs_hot. A sag read, the
held read with rblr driven along the integrated discharge by a PWL source, gives that TWL from a
block run, and the model's TRIP then comes within 4.1 ps at all ten points. The sense
inverter's delay from the inverter deck is then 1 to 3 ps longer than the race's at sf_cold,
-40 C, and the model's SE less TRIP one step above its right code there is -0.2 ps, so the model
calibrates one step below the slice.

Attempt 5. Driving the inverter deck with the integrated current at each end code, so that the
inverter sees the race's input slope, made t_inv 1 to 7 ps longer rather than shorter and moved
fs_hot at 125 C one step low as well. Neither the sag read nor this deck is kept in the bench.

Attempt 3 is the one the bench runs. Through the model bench (`signoff sim` at each corner) it
gives the slice's code at all ten points, with the same figures as the decks' outputs gave:

| corner | temperature (C) | model | slice | SE less TRIP at the right code and the next (ps) | TRIP error at codes 0 and 15 (ps) | tie |
|---|---|---|---|---|---|---|
| tt | 25 | 4 | 4 | 7.5, -18.8 | -3.8, -4.8 | yes |
| tt | 125 | 4 | 4 | 11.0, -15.2 | -2.0, -4.7 | no |
| ss_cold | -40 | 3 | 3 | 41.7, -9.6 | -7.2, -8.0 | yes |
| ss_cold | 125 | 3 | 3 | 45.3, -6.8 | -3.0, -7.7 | yes |
| ff_hot | 125 | 4 | 4 | 15.0, -2.2 | -1.1, -2.9 | yes |
| ff_hot | -40 | 4 | 4 | 5.4, -10.5 | -1.5, -2.3 | no |
| sf_cold | -40 | 5 | 5 | 5.0, -20.5 | -2.8, -2.4 | yes |
| sf_cold | 125 | 5 | 5 | 12.0, -13.2 | -3.4, -5.3 | yes |
| fs_hot | 125 | 4 | 4 | 4.4, -33.7 | -1.7, -7.6 | yes |
| fs_hot | -40 | 3 | 3 | 30.4, -15.7 | -3.5, -6.6 | no |

The replica capacitance the model takes is 184.4 fF at tt, 25 C, against an AC mean of 193.5 fF,
and 195.1 fF at fs_hot, 125 C, against 200.6 fF. The model leaves TWL's sag out and stays 1 to
8 ps early. An early model sees SE less TRIP larger than it is, so the three smallest figures at
the right code (4.4, 5.0 and 5.4 ps) hold on less than the printed margin. Attempt 4 shows that at
sf_cold, -40 C the real margin one step up is about 2 ps. Attempt 3 errs early there, on the safe
side of that decision, and with the sag counted t_inv's late error of 1 to 3 ps puts it on the
wrong side.
