# Transient tolerance and maximum step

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
zero gap. The replica ratio differs by less than 1% between the three, far above its limit of 1.45.
trtol 1 costs about a fifth more CPU time than 7 on the slice and the tighter reltol about twice as
much, so trtol 1 is kept with the default reltol.

The standby benches hardly move with trtol 1. At ff_hot (`signoff sim` standby and standby_high)
they leak 1.874 uA with the clock stopped low and 4.136 uA with it stopped high, with a bitline
droop of 0.027 mV, against 1.87 uA, 4.14 uA and 0.027 mV at trtol 7 in the last CI run. They took
3.4 and 1.0 CPU minutes.

## Maximum step

The macro deck's transient steps at 0.5 ns with a maximum step of 2 ns. A maximum of 4 ns was
tried at tt and ss_cold (`signoff sim` macro, trtol 1). No judged figure moved: bits, errors,
searches, codes, setup and hold cases and the wake-to-read time were equal, access moved by 0.1 ps
at tt and 1.6 ps at ss_cold, and the highest runt by 0.002% of VDD. The CPU time did not fall
measurably, with other simulations sharing the machine:

| corner | maximum step | access (ns) | runt (% of VDD) | CPU (s) | peak memory (GB) |
|---|---|---|---|---|---|
| tt | 2 ns | 1.5929 | 1.688 | 1368 | 3.12 |
| tt | 4 ns | 1.5928 | 1.690 | 1206 | 3.12 |
| ss_cold | 2 ns | 2.6003 | 1.292 | 1207 | 3.12 |
| ss_cold | 4 ns | 2.5987 | 1.291 | 1246 | 3.12 |

The 2 ns maximum is kept, because the longer one saved no time that these runs could show.
