# Model code one or two steps above the slice's

The first model took TRIP from one block run of the timing path at code 0 and compared it with
the line's delay at every code. Its calibrated code was one step above the slice's at tt, ss_cold
and ff_hot and two above at sf_cold (tt: 4 against 3; sf_cold: 7 against 5; model bench, `signoff
sim` at each corner, extracted column pair). The SE delays agreed within 0.5 to 1.1%, so the
code map was not at fault.

The slice's TRIP came 10 to 17 ps after the block run's at tt, in fires and reads alike, and a run
of the slice with a 0.05 ns step cap gave the same code and the same TRIP to 1 ps, so the slice's
0.5 ns step was not the cause. The cause is TWL itself. Every starving unit hangs its top device on
TWL, and as the ramp falls it pulls TWL down through that device's gate-drain capacitance. With
more units on, TWL settles about 25 mV lower while the replica discharges (1.685 V in the slice at
code 4 against 1.711 V in the block run at code 0, tt), the replica's access devices carry less
current, and TRIP comes 22.6 ps later at code 15 than at code 0 (block runs at tt).

An earlier block deck also released the replica's precharge 0.5 ns before TWL rose, where the
predecoder releases it with the clock, and its TWL came from inverters instead of the predecoder.
It now runs the predecoder on a read of row 0 with the slice's loads.

Fix: the replica's onset and inverter terms are taken at both end codes and interpolated with the
line's ramp time, as t_buf is, and the race is judged at each code against its own TRIP. The
model's code now equals the slice's at all five corners.
