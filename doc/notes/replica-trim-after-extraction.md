# Replica trim moved after extraction

On the schematic, with the replica's load as five load columns, 32 trim ports and 48 fF of
estimated wire, TRIP came 1.38 to 1.42 times later than column 0's sense output in a
selected-zero read, both from TWL (margin bench with no mismatch at the five corners, schematic
column pair). That misses the 1.45 that the replica_ratio row asks for. The older figure of 1.49
to 1.52 had been taken on the bitlines, before the two skewed inverters' own delays, which are
alike on both sides and pull the ratio towards 1.

The drawn column pair moved the replica much further. Extracted with two trim columns, the ratio
was 1.66 at tt, 1.68 at ss_cold and 1.57 at fs_hot, and the search ended at code 2 at all three
corners (margin bench, no mismatch, extracted). The drawn devices' diffusions and the wire of eight
columns on rblr add more than the estimates did, and the delay line, which stays schematic, did
not move with them. Code 2 is the lowest code that the plan allows.

Fix: one trim column instead of two. With it the extracted ratio is 1.51 (fs_hot) to 1.71
(sf_cold), and the codes are 3 at tt, ss_cold and fs_hot, 4 at ff_hot and 5 at sf_cold (the same
bench and settings, run in a copy of the tree before the change was made here). With no trim
column the ratio at fs_hot fell to 1.46, too close to its limit.
