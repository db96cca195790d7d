# Held read with the firing cells off

The model takes the replica's onset t_WL and the firing cells' drive d from a read of row 0 in
which sources hold both read bitlines at VDD, so that the source on rblr carries the firing cells'
current. Once the firing cells' lower read gates moved from a storage node to the firing net,
driven from FIRE by a copy of a row's read driver, that read (CE and READY high, FIRE low) left
the firing stacks off. The held source then carried only leakage, d came out near zero, and the
replica's discharge deck, whose sink is four cells' DC curve times d, never brought rblr to the
trip point. The bench stopped with "inverter_m40.txt: no rblr crossing" (`signoff sim` model at
tt, schematic column pair).

Raising FIRE at the predecoder together with the read turns the firing cells on, but FIRE there
also starts TWL through the fire path, which is faster than the read path. TWL then rose 42 to
46 ps earlier against CLK, and row 0's RWL lagged TWL by 60 to 69 ps instead of 18 to 22 ps at
-40, 25 and 125 C. The model takes row 0's onset and the read's SE offset against the fire cycle
from the same deck, and the slice's reads run with FIRE low. The firing cells' access gates also
load TWL only while the cells conduct, so even with FIRE at their driver alone the read's SE
offset at 25 C was 3.17 and 4.37 ps at codes 0 and 15, against 1.07 and 2.40 ps with the cells
off.

Fix: held.sp runs each code twice. A source on the firing driver's input is raised for the
replica's terms (files held_*) and lowered for row 0's onset and SE (files read_*), while the
predecoder's FIRE stays low in both. The replica terms do not depend on which path starts TWL
(tt, schematic column pair):

| figure | FIRE at the predecoder and the driver | FIRE at the driver alone |
|---|---|---|
| t_WL at code 0 (ps) | 91.87 | 91.86 |
| t_WL at code 15 (ps) | 85.67 | 85.68 |
| d at code 0 | 0.9808 | 0.9829 |
| d at code 15 | 0.9164 | 0.9162 |
| model's TRIP less the race's, code 15 (ps) | -8.54 | -8.50 |

Row 0's onset had RWL's lag behind TWL added twice, once in the onset, which is a time, and once
more as the lag itself. It is now the onset less TWL's crossing.

With the firing track drawn, the model bench gives these figures at the five corners (`signoff
sim` model at each corner, extracted column pair; the other end of the junction range after the
comma):

| corner | model's code | slice's code | SE error at the slice's code (%) | code difference |
|---|---|---|---|---|
| tt | 4, 4 | 4, 4 | 0.41, 0.63 | 0 |
| ss_cold | 3, 3 | 3, 3 | 0.65, 0.14 | 0 |
| ff_hot | 4, 4 | 4, 4 | 0.56, 0.70 | 0 |
| sf_cold | 4, 5 | 5, 5 | 0.04, 1.12 | -1 |
| fs_hot | 4, 3 | 4, 3 | 0.27, 0.57 | 0 |

The line was monotonic at every corner. The miss at sf_cold comes from the line's equation, not
from the replica (doc/notes/model-line-sf-cold.md). On the schematic column pair the replica
bitline has no wire load, so the replica is fast and the codes are high (14 at tt and ss_cold for
the model and the slice alike).

The race in a fire cycle drives the firing net from its FIRE source through the same driver copy
and 10 fF of wire as the slice and the macro.
