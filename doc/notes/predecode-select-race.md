# FIRE and READY raced the inverted clock into the predecode lines

Every clocked predecode line is a NOR2 of a select and the inverted clock. In the first cut the
selects were static functions of CE, WE, READY and FIRE. The controller changes FIRE and READY
just after the falling clock edge, the same edge that must close the NOR2s through three clock
inverters, so a select that arrived before the inverted clock could leave a runt on TWL or on an
addressed wordline. The margin was two paths from one edge, and it shrinks at ss_cold where the
gates slow down and the controller's bridges do not.

Fix: the read and write enables and FIRE are ANDed with the buffered clock before they reach the
selects. The clock has closed the selects before FIRE or READY can move them. The same change
lets the write enable follow the clock, so the write drivers turn off before D may change.
