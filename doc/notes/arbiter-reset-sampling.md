# Arbiter reset rose on the edge that sampled the arbiter

The first controller raised the arbiter reset on the falling edge that ends a fire cycle, the
same edge at which the first synchroniser flop samples EARLY. The decision then survived only by
the delay of the bridge and the arbiter's reset buffer, a hold margin that no timing analysis can
see because the path runs through the analog arbiter. A reviewer showed that a flop sampling one
edge later reads the cleared value at every step, so all four trial bits go the same way.

Fix: the reset stays low through the fire cycle and the first sampling cycle, rises one edge
after the sample, and is released on the edge that raises the next FIRE. It is also held high
from controller reset until the first fire and after the search.
