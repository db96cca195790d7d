# Replica ratio found no TRIP in a read

replica_ratio timed TRIP and column 0's sense output from TWL, both in the slice's selected-zero
read. Once the firing cells' lower read gates moved from their storage node to the firing line,
which follows FIRE and is low in reads, rblr stays precharged in every read and TRIP no longer rises
there. The figure was then not measured at all ("no TRIP rise in the selected_zero read", slice at
tt on the drawn firing gate, extracted).

Fix: TRIP is taken from the search's last fire cycle, the last TWL rise that came while FIRE was
high before READY rose, and timed from that cycle's own TWL rise at VDD/2. The column's sense output
is still taken in the selected-zero read, from that read's TWL rise. The rule holds for one FIRE
pulse a step and for FIRE held high through the whole search. On the design before the firing gate,
where TRIP rose in fire cycles and reads alike, both rules give the same figure (1.5660 against
1.5657, slice at tt, extracted).

With the firing gate drawn the ratio is 1.652 at tt, against 1.566 before. Most of the rise is in
the reference edge rather than the replica. TWL now also drives the arbiter's reset gate, and the
drawn firing line raises TWL's own capacitance in the column pair from 9.6 to 10.8 fF, so TWL
crosses VDD/2 12 to 15 ps later after CLK with a 10 to 90% edge 17 to 35 ps slower. Column 0's RWL
is not loaded by either, so its sense output comes 18 ps sooner after TWL (0.449 against 0.467 ns)
while TRIP comes 10 ps later (0.742 against 0.732 ns). A scratch run with the arbiter's TWL input
tied high gives 1.595 (slice at tt, extracted).

The row's bar stays at 1.45, and the replica with one of its five load columns left out no longer
falls below it at any corner (1.521 tt, 1.558 ss_cold, 1.491 ff_hot, 1.612 sf_cold, 1.469 fs_hot,
slice, extracted). That fault is not caught by replica_ratio as the row stands, which is left open
here. The replica with all five load columns left out still falls far below the bar (0.918 at tt).
