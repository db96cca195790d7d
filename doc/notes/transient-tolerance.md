# Transient truncation tolerance

ngspice's default truncation tolerance (trtol) is 7, but any XSPICE device in a deck lowers it to
1 for the whole circuit. The macro, margin, energy, model and thermal benches hold the
cosimulated controller and its bridges, so they ran at trtol 1, while the two standby benches,
whose controller is mapped onto kit cells, ran at 7. Neither value was written anywhere.

Fix: the [spice] options of signoff/levwake.toml set `trtol=1 xtrtol=1`, so every bench runs at 1
whether or not it holds an XSPICE device. xtrtol is the value ngspice gives trtol when an XSPICE
device is present. With `xtrtol=7` the log says "Override trtol to 7 for xspice 'A' devices".

The setting was chosen from three runs of the margin bench at tt (`signoff sim` margin
--samples 0, extracted column pair), which differ only in their options:

| options | code | access (ns) | replica ratio | zero gap (mV) | one gap (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| trtol=7 xtrtol=7 | 7 | 1.622 | 1.590 | 688.6 | 950.7 | 70 |
| trtol=1 xtrtol=1 | 3 | 1.596 | 1.595 | 790.4 | 953.5 | 85 |
| trtol=1 xtrtol=1 reltol=1e-4 | 3 | 1.590 | 1.583 | 790.4 | 952.0 | 157 |

The run at a tenth of the default reltol agrees with trtol 1. It searches the same code and its
access is 6 ps shorter, where trtol 7 searches code 7, reads 32 ps later and loses 102 mV of the
zero gap. The replica ratio differs by less than 1% between the three, far above its limit of 1.45. trtol 1 costs about a fifth more CPU time than 7 on the slice and the tighter reltol
about twice as much, so trtol 1 is kept with the default reltol.

The standby benches hardly move with trtol 1. At ff_hot (`signoff sim` standby and standby_high)
they leak 1.874 uA with the clock stopped low and 4.136 uA with it stopped high, with a bitline
droop of 0.027 mV, against 1.87 uA, 4.14 uA and 0.027 mV at trtol 7 in the last CI run. They took
3.4 and 1.0 CPU minutes.
