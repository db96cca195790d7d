# Calibrated code at the bottom of the delay line

With the wordline crossings drawn and three trim columns on the replica, SE is early at the
trial codes 8, 4, 2 and 1 at tt, ss_cold and fs_hot. The search ends at code 0, compares it once
more, finds SE late there and raises READY with FAULT high, because no guard step fits. At ff_hot
and sf_cold the largest late code is 1 and the guard step leaves 0 (slice bench at the five
corners, extracted, no mismatch). The plan's range of 2 to 13 is missed everywhere, and reads
after a wake with FAULT high are not guaranteed.

Mismatch makes it worse. Of the margin bench's 30 samples at ff_hot, 6 end at code 0 with FAULT
high and one never raises READY, because SE is early even at code 0; the other 23 keep code 0 or 1
after the guard step.

The slice's search_in_range figure was 1 at all five corners all the same, because the comparison
repeated at code 0 was counted as the late trial that a search in range must see. The figure now
judges the four bit trials alone (levwake/figures.py), so a search whose bit trials were all early
gives 0.

Cause: the delay line's ramp carries four columns' load, which was set against the replica as
extracted before the crossings were drawn. The replica now needs more load to stay 1.45 times
slower than column 0 (replica-trim-wordline-crossings.md), so TRIP comes later against the same
line and the code falls. With one trim column the code was still 2 at tt and 1 at fs_hot, but the
ratio missed its row at fs_hot.

The trim cannot fix both rows, so the fix is in the delay line: its ramp carries six columns'
load (netlist/levwake_delay_line.sp). Five gave code 2 at tt. With six the codes are back inside 2
to 13 and the ratio is still met (slice bench, extracted, no mismatch, runs in copies of the tree
before the change was made here).

| corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| code, four ramp loads (as drawn) | 0, FAULT | 0, FAULT | 0 | 0 | 0, FAULT |
| code, six ramp loads | 4 | 3 | 4 | 5 | 4 |
| replica_ratio, six ramp loads | 1.566 | 1.603 | 1.559 | 1.625 | 1.538 |
| code before the crossings were drawn | 3 | 3 | 4 | 5 | 3 |

The whole-macro bench at tt (`signoff sim signoff/levwake.toml macro --corner tt`) confirms it.
With four ramp loads FAULT is high after both wakes and all 592 judged bits are counted wrong.
With six, 624 bits read back right, with no error, code 4 and 1.687 ns access.

In the tree with six ramp loads the 30 mismatch samples at ff_hot searched codes 2 to 6, every
search stayed in range, none raised FAULT, and replica_ratio was 1.459 at least (`signoff sim`
margin --corner ff_hot, extracted).
