Levwake design
==============

Levwake is a 16-word by 16-bit 8T SRAM macro in SKY130 with a sense timing that is calibrated at
every wake. This page records where the built design differs from, or adds to, the plan it was
drawn from. Everything else follows that plan.

Controller timing
-----------------

The controller acts on the falling edge of CLK. Every output (CODE, CAL, FIRE, READY, FAULT and
the arbiter reset) therefore changes in the middle of the low phase and is stable through the
following high phase, in which the predecoder ANDs FIRE and READY with the clock. A controller on
the rising edge would change FIRE and READY while the clock is already high, and the timing line
would glitch at the end of every fire cycle.

A search step takes three cycles: a fire cycle, then two cycles in which the arbiter's decision
passes two flip-flops. The first flop samples at the falling edge that ends the fire cycle and the
second one edge later. The trial code, FIRE and the release of the arbiter reset change on the
same falling edge, half a cycle before the timing wordline rises. The arbiter reset is low through
the fire cycle and the first sampling cycle, so it never rises on the edge that samples the
arbiter, and high through the second sampling cycle, from controller reset until the first fire,
and after the search. READY rises on the 17th falling edge after WAKE rises (code 0 path: 19th).
CAL is high for the whole search.

Sense enable and the held word
------------------------------

SE from the delay line drives every column ungated. Each column ANDs it with READY in front of its
own flop. The arbiter judges SE after a copy of that gate with its READY input tied high, so it
sees the edge that clocks the column flops. A calibration
fire and a WAKE fall that drops READY while SE is high give the column flops no rising edge, so
Q holds through calibration, sleep and an aborted calibration. READY only rises two cycles after
the last fire, when SE has long fallen.

Predecode and the timing line
-----------------------------

Every clocked predecode line (four read lines, the timing line and four write lines) is a NOR2 of
its own select and the shared inverted clock, and carries four wordline-driver inputs. The read
and write enables and FIRE are ANDed with the buffered clock before they reach the selects.
READY and FIRE change just after the falling edge, and the clock has closed the selects by then,
so a late inverted clock cannot let them through as a runt. The timing line's select is a read or
a FIRE. TWL comes from a copy of a row's read driver with the same wire as a row. It carries the
replica's four firing gates and the delay line's 25 starving-unit gates and precharge gate, more
than a row's 16 access gates, so TWL is expected to lag a real RWL. No run has measured that lag
yet, and the margin bench does not yet read the row with the latest RWL (margin_latest_rwl in
signoff/pending). A lag starts the replica and the delay line late against the real bitline,
which widens the zero gap.

Precharge and write enable
--------------------------

The precharge is on while the clock is low and TWL is low, so it never fights a read stack and
it holds every read bitline at VDD through sleep. Sleep therefore requires the clock stopped low.
The write drivers follow the clock-qualified write enable. They turn off before D may change 1 ns
after the falling edge: in a scratch run of the macro at tt (schematic), WEN fell 0.79 ns after
the edge and WWL closed 0.62 ns after it. The margin is 0.21 ns at tt; no bench changes D at the
hold time yet (write_hold_bench in signoff/pending). The write bitlines float at the written
levels while WWL closes. They are tri-stated in sleep.
