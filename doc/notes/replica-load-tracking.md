# Replica load of bare read ports did not track a column

A first replica loaded rblr with 80 unselected read ports (access nfets with their gates low)
beside its own 16 cells, to make six columns' worth of bitline. Over the five corners its trip
time was 1.37 to 1.54 times a column's, not the 1.5 that the margin budget assumes. A column's
bitline carries the sense inverter's gate (8.1 to 8.9 fF over the corners) and a precharge pfet's
drain as well as its read ports (0.26 to 0.34 fF each), and those parts move differently with
process and temperature, so a load of read ports alone has the wrong mix. These figures come
from scratch runs of the schematic over the five corners, which were not kept.

Fix: the replica's load is five copies of a whole column's bitline (16 read-port drains, an off
precharge pfet, a sense-inverter gate with no output) plus 32 trim read ports. Its capacitance
is 1.51 to 1.62 times four columns', and its trip time 1.49 to 1.52 times a column's, at every
corner (scratch runs of the replica against one column on a wordline driver, schematic). The
dummy sense gates have no output, so they draw no crowbar current in standby.
