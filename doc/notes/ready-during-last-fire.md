# READY rose while the last fire cycle's SE was high

With the search at one cycle a step, the first controller raised READY on the falling edge that
samples the last bit trial. That edge ends a fire cycle, and SE is still high after it: TWL falls
about 0.4 ns after the clock at ff_hot and later at the slow corners, and SE follows it a delay
line later. Each column gates its flop clock with READY (levwake_sense_flop), so READY rising
inside that window gives every column a clock edge while its bitline is precharged, and Q takes
the precharged value on every wake. The macro bench counts such a move as a stray Q change, and
the word held across sleep would be lost. The old search raised READY three cycles after its last
fire, so nothing showed it. A reviewer found it on the plan, and a macro run at tt with the
schematic column pair, already under way, showed it: every Q bit moved at 201.0 ns, 0.6 ns after
READY rose at the end of the first search, and again at the second wake (`signoff sim` macro at tt
with a copy of signoff/levwake.toml whose column pair had no layout key).

The same edge also fed EARLY into all four CODE flops through the guard step's decrement, so a
decision still resolving at the edge could leave a code that no trial chose.

Fix: the edge that samples the last trial stores that one bit, lowers FIRE and raises the
arbiter reset. The next edge, which follows a cycle without a fire, applies the guard step and
raises READY. EARLY now enters one flop at every edge, and READY rises on the 8th falling edge
after WAKE, 20 ns later than planned. The controller's testbench checks that READY never rises on
an edge that ends a fire cycle.
