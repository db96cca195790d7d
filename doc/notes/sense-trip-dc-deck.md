# Sense trip point from a DC deck of the inverter alone

The margin bench measures both gaps against the trip point of column 0's skewed inverter, the
input at which its output passes half VDD. The sweep that gave it used to run in the margin deck
after the transient, with rbl driven through a switched probe. At ff, 1.98 V, -40 C that sweep
aborts with "too many analog/event-driven solution alternations", because the controller's
XSPICE bridges take part in every DC point, and the thermal bench had left the sweep out there.

A slow triangle on rbl in a second transient of the slice converges wherever the main transient
does and keeps the sample's own inverter, so it was tried first. At ff, 1.98 V, -40 C its output
crossed half VDD at 960.8 mV on the rising ramp and 952.6 mV on the falling ramp. Both lie above
the 948.1 mV of a DC sweep of the same inverter, so the ramp moved the trip point by about 9 mV
rather than lagging symmetrically about it. The cause was not traced, and the ramp was dropped.

Fix: the margin bench's post step writes and runs a DC deck of levwake_sense alone, precharge
off, on the models, temperature, supply and mismatch switch of the run it follows (the lines of
the run's deck before its cells). It sweeps rbl from 0.25 to 0.8 of VDD in 1 mV steps. The deck
holds no XSPICE device and converges at every corner. With mismatch the inverter alone draws a
sample of its own instead of column 0's, which leaves the distribution of each gap unchanged
because the trip point shares no device with the bitline. Its seed is the run's plus 1000,
because with the run's own seed its devices would take the first draws of some device in the
slice and the two would be correlated. The extracted column pair's sense
inverter and the schematic one give the same DC trip point at ff, 1.98 V, -40 C (948.1 mV), so
the schematic cell serves. The thermal bench takes its trip point from the model bench's DC
deck of the same cell at the read temperature.

With the DC deck every corner and the fast corner at -40 C run to the end, with no mismatch
(margin bench, `signoff sim` with `--samples 0`, extracted column pair):

| corner | trip point (mV) | zero gap (mV) | one gap (mV) | margin (mV) | code |
|---|---|---|---|---|---|
| tt | 883.9 | 790.5 | 953.3 | 790.5 | 3 |
| ss_cold | 703.2 | 683.7 | 942.2 | 683.7 | 3 |
| ff_hot | 1150.8 | 842.8 | 876.4 | 842.8 | 4 |
| ff_hot at -40 C | 948.1 | 838.2 | 1068.8 | 838.2 | 4 |
| sf_cold | 652.8 | 639.2 | 995.7 | 639.2 | 5 |
| fs_hot | 943.2 | 721.8 | 710.6 | 710.6 | 3 |

Over the 30 mismatch samples at ff_hot the trip point spreads with a sigma of 5.9 mV (1139.1 to
1164.5 mV), and the margin's mean less three sigma is 643.4 mV (margin bench, `signoff sim` at
ff_hot, seeds 1 to 30).
