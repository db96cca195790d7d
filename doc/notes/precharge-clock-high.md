# Read bitlines floated in sleep with the clock stopped high

The predecoder made the precharge control pcb as a NOR2 of the buffered clock and TWL, followed
by an inverter, so the read-bitline precharge was on only while the clock was low. Nothing in the
controller or at the ports stops the clock low before sleep. With the clock stopped high, every
read bitline, the replica bitline included, floated on its skewed inverter for the whole sleep.
The standby bench stopped the clock low, so no run showed it.

## Cause

A floating bitline settles where the leakage of its read stacks (or, on the replica bitline, of
its load column) meets the leakage of its off precharge pfet. Where the nfets out-leak the pfet,
the bitline falls through the sense trip point, and near the trip point its skewed inverter
conducts from vdd to vss.

The before-fix figures come from bench/standby_high.sp: the whole macro asleep, WAKE low, every
cell holding 0, the read bitlines precharged at the start, the clock stopped high for 2 s. They
were run with `signoff sim` on a copy of signoff/levwake.toml that adds the standby_high bench and
takes the library cells from a copy of netlist/ made before the fix (schematic, no extraction).
The mean and the peak of the supply current are taken from 1 ms to the end of sleep.

Some runs in this note were made while the deck still changed. One early run after the fix at
ff_hot found every column flop's slave latch at its metastable point in the operating point,
where the transient never leaves it, and drew 1.56 mA through the q drivers; the deck now starts
each flop holding a read 0. The tt, ss_cold, sf_cold and fs_hot runs before the fix left the
column flops to the operating point; their currents stay at the level of the other runs, so no
flop sat at its metastable point in them. For the tt and sf_cold
runs before the fix the deck averaged only the last half second, and the mean and peak below
were taken from the waveform each run wrote, over the same 1 ms to 2 s.

| corner | lowest bitline below vdd after 2 s (mV) | mean current (uA) | peak current (uA) |
|---|---|---|---|
| tt | 12.4 | 0.0032 | 0.0032 |
| ss_cold | 1217 | 1.81 | 8.43 |
| ff_hot | 15.0 | 4.40 | 4.40 |
| sf_cold | 1265 | 1.29 | 16.0 |
| fs_hot | 0.9 | 1.79 | 1.79 |

At tt and the hot corners the pfet leaks enough to hold every bitline within 16 mV of vdd. At
the cold corners the bitlines leak only femtoamperes and take a few tenths of a second (sf_cold)
to a second (ss_cold) to pass the trip point, after which they settle 0.35 to 0.5 V above ground
and the current falls back to nanoamperes. While they cross, the supply current peaks, at 16 uA
at sf_cold against the 10 uA standby limit, and every sleep of more than a second goes through
such a crossing.

Two points of the simulation decide what it shows:

- With ngspice's default gmin of 1 pS, each of the 16 access drains on a bitline adds a path to
  ground that carries about 1.6 pA at 1.6 V, more than the devices themselves leak at the cold
  corners. First runs of the deck with the default gmin, the bitlines started at the operating
  point and 4 ms of sleep put the lowest bitline 802 mV below vdd at tt with 42.8 uA of supply
  current; with gmin at 1e-15 S the tt bitlines stay within 13 mV of vdd. The standby decks
  therefore set gmin to 1e-15. The leakage columns of tables/read_stack.csv read 1.6 to 2.0 pA
  for every nfet at ss_cold and tt, which is gmin times vdd rather than the devices' leakage.
- With real leakage the droop at ss_cold takes most of a second: a 4 ms run of the same deck
  moved the lowest bitline by 6.6 mV. The bench therefore sleeps for 2 s with steps of up to
  20 ms, which costs little more than 4 ms because nothing switches.

## Fix

The precharge now turns off in the high phase only while READY or FIRE is high, and the
controller holds both low from WAKE's fall. In levwake_predecoder a NAND2 of the inverted READY
and FIRE makes awake, and an AOI21 takes the place of the NOR2:

    pcn = not((ckt and awake) or twl),    pcb = not(pcn)

Asleep, awake is low, so pcb is low and every read bitline is held at vdd whatever level the
clock stopped at. Awake, the gate switches as the NOR2 did. The series nfets on ckt and awake are
each twice the 1 um nfet on twl, so pcb rises as early as before; the pfets on ckt and twl match
the NOR2's two 4 um devices in series, so pcb falls only once TWL has fallen. FIRE falling after
the falling clock edge cannot turn the precharge on under a read stack, because TWL alone holds
pcn low until it falls. The pfet on awake pulls up only after a wake abort and holds pcn in sleep,
so it is 1 um. In the calibration cycles without a fire the precharge now stays on through the
high phase, when no wordline rises.

## Results after the fix

Standby with the clock stopped high, bench/standby_high.sp on this tree's netlists, run as
above with the cells taken from netlist/ (schematic):

| corner | lowest bitline below vdd after 2 s (mV) | mean current (uA) | peak current (uA) |
|---|---|---|---|
| tt | 0.00 | 0.0030 | 0.0032 |
| ss_cold | 0.00 | 0.0004 | 0.0006 |
| ff_hot | 0.03 | 4.14 | 4.14 |
| sf_cold | 0.00 | 0.0003 | 0.0007 |
| fs_hot | 0.003 | 1.84 | 1.84 |

At ff_hot the macro draws 4.1 uA with the clock stopped high against 1.72 uA with it stopped low
(bench/standby.sp, schematic, with the fix); the difference is in the clocked gates, not the
bitlines, whose droop is 0.03 mV in both.

Reads are unchanged. The margin bench, one plain run at each corner (`signoff sim ... margin
--corner CORNER --samples 0` on the same two copies of signoff/levwake.toml, schematic; the
slice in it holds the predecoder):

| corner | predecoder | code | margin_mv | access_ns |
|---|---|---|---|---|
| ss_cold | before | 4 | 650.5 | 2.415 |
| ss_cold | after | 4 | 650.8 | 2.423 |
| ff_hot | before | 6 | 699.4 | 1.061 |
| ff_hot | after | 6 | 701.1 | 1.064 |

The order of pcb and the wordlines was read from a copy of the margin bench that writes pcb, TWL
and every RWL (schematic, scratch run at each corner). The margin bench fires four times during
calibration (FIRE high, READY low) and reads twice after READY. The table gives the least time
by which pcb reached 90% of vdd before a wordline reached 10% of it on the rise, and by which
the wordline fell below 10% before pcb fell below 90% on the fall:

| corner | fire: pcb before TWL (ns) | read: pcb before RWL (ns) | fire: TWL down before pcb (ns) | read: RWL down before pcb (ns) |
|---|---|---|---|---|
| tt | 0.117 | 0.191 | 0.009 | 0.083 |
| ss_cold | 0.226 | 0.326 | 0.063 | 0.148 |
| ff_hot | 0.061 | 0.115 | -0.029 | 0.047 |
| sf_cold | 0.180 | 0.266 | 0.059 | 0.125 |
| fs_hot | 0.150 | 0.243 | -0.035 | 0.087 |

At ff_hot and fs_hot pcb starts to fall while TWL is still just above 10% of vdd, where the
replica's firing stacks are already off; every real RWL has fallen first at every corner. The
same copy of the bench run on the predecoder before the fix gave the NOR2 slightly less margin
on the rise and the same on the fall: for the fires 0.103 and 0.009 ns at tt and 0.205 and
0.059 ns at ss_cold, for the reads 0.174 and 0.078 ns at tt and 0.309 and 0.137 ns at ss_cold.
