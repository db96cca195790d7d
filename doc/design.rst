Levwake design
==============

Levwake is a 16-word by 16-bit 8T SRAM macro in SKY130 with a sense timing that is calibrated at
every wake. This page records where the built design differs from, or adds to, the plan it was
drawn from. Everything else follows that plan.

Column pair
-----------

Column 0 and the replica column are one drawn cell, levwake_colpair, which the macro and the slice
instantiate in place of column 0's cells and sense front and of the replica. It is typed out flat
in devices by scripts/gen_colpair.py, which copies every device from levwake_bitcell and
levwake_sense, so the sizes have one home. scripts/draw_colpair.py draws it from the same plan
constants (rows, firing rows, load and trim columns), so a change of the plan moves schematic
and layout together.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - part
     - contents
   * - column 0
     - 16 cells on wbl, wblb and rbl, a dummy cell at each end with both wordlines on vss and q
       tied to vss, the precharge pfet and the skewed inverter (output so)
   * - replica column
     - 18 cells on rblr, every one forced to hold 0 through its write port (wbl on vss, wblb on
       vdd, wwl on vdd); the cells of rows 0, 5, 10 and 15 fire on twl, the others have their read
       gate on vss; its precharge and skewed inverter (output trip)
   * - load columns
     - five, each with 16 read ports on rblr (a cell's read-access nfet, gate and source on vss), an
       off precharge pfet and a copy of the sense inverter whose output is a net of its own
       (ld0 to ld4), so that LVS compares it and the simulation sees its gate as a column's
   * - trim columns
     - three, each with 16 more read ports on rblr

The column sense is split in two leaf cells. levwake_sense is the precharge pfet and the skewed
inverter, which the column pair draws. levwake_sense_flop is the sense-enable gate, the flop and
the Q driver, which stay schematic beside the drawn cell. The other 15 columns instantiate both.

The bit cell is 4.46 by 2.25 um under the kit's ordinary logic rules: three vertical diffusions
(write access and pull-down of q with the read stack, the two pull-ups in the nwell, pull-down and
write access of qb), horizontal gates, vss on metal1 at both side edges, vdd on metal1 over the
pfets and the bitlines on metal2. The replica lies against column 0 in the same orientation and
pitch. The load and trim columns have a 1.6 um pitch and carry their own rblr wire over the full
height of the array, so the replica bitline carries the wire of nine columns. Each load and trim
column's read ports reach the strap on a stub of their own, so a port left out of the drawing
changes a device that LVS compares (the load_port fault). A row of well ties crosses every column
below the bottom dummy, between rows 7 and 8, and above the top dummy. In a bit column's tap row
the right ptap's psdm stops 0.125 um over the tap and nsdm fills the 0.175 um strip above it: the
C diffusion of the cell above starts 0.105 um over the row, and nsd.5a asks 0.125 um of nsdm
round it. The top tap row is the same cell mirrored, so that strip lies against the dummy row
and not alone at the array's edge, where it would be under nsdm's 0.38 um width. The kit's
KLayout deck here holds no implant enclosure rule; scripts/implant_rules.py checks nsd.5a and
psd.5a on the drawing in make test, with a planted fault (tests/faults/tap_implant.patch) that
draws the ptap's psdm over the whole row and must give four nsd.5a markers. The senses sit below the
array under a metal3 strap that joins the rblr wires.

RWL and WWL run as continuous metal3 tracks over all ten columns, on the layer that the array
will use, so every read bitline carries its 32 wordline crossings as a column of the array does.
TWL runs on metal4 over the replica's vdd rail and drops to the four firing cells through vias.
The replica's write-bitline track, which lay 0.25 um from rblr, is a vss shield, as quiet as
column 0's write bitline beside rbl. The cell is 1175.5 um2 (signoff run signoff/colpair.toml,
drc, lvs and pex).

Once the layout key is set, the benches simulate the capacitance-only extraction of the cell, and
scripts/gen_netlists.py no longer puts wire estimates on rbl0, wbl0, wblb0 and rblr at the level
above. The drawn nets' capacitances, from build/extracted/levwake_colpair.spice, against the
estimates they replace:

.. list-table::
   :header-rows: 1

   * - net
     - extracted wire (fF)
     - schematic estimate (fF)
   * - rbl
     - 13.2
     - 8
   * - wbl
     - 13.7
     - 8
   * - wblb
     - 8.6
     - 8
   * - rblr
     - 86.1
     - 48 (six columns)
   * - twl
     - 9.6
     - 12, at the level above, kept
   * - rwl0 to rwl15
     - 4.2 to 4.8
     - 12 each, at the level above, kept
   * - wwl0 to wwl15
     - 5.3
     - 12 each, at the level above, kept

These are the sums of Magic's capacitors on each net, coupling included, from the extraction of
the colpair configuration's run (signoff run signoff/colpair.toml, pex). The wordline tracks
inside the cell cross ten columns, and the row estimates at the level above are kept whole, so
column 0's share of a wordline (about 0.4 fF) is counted twice, which slows the wordlines
slightly. Before the tracks were drawn rbl was 10.6 fF and rblr 49.4 fF, with 4.00 fF of rblr
to TWL; that coupling is now 0.77 fF, the four firing cells' own crossings.

Calibration in the slice and the macro
--------------------------------------

The margin bench judges the read margin on levwake_slice, so the slice must search the same code
as the macro. The slice now loads SE with 15 copies of a column's sense-enable NAND2 and its
clock inverter, the read wordlines with the 15 absent columns' read-access devices with their
drains at VDD as a precharged bitline holds them, the write wordlines with both write-access
gates of those columns, and pcb with their 15 precharge gates. Before this the slice had bare
gate copies on SE and searched code 6 at tt where the macro searched 5 (schematic). The codes of
both benches on the extracted column pair:

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - macro (both searches)
     - 4
     - 3
     - 4
     - 4
     - 4
   * - slice in the colpair configuration (margin deck, no mismatch)
     - 4
     - 3
     - 4
     - 5
     - 4
   * - slice in the model bench (the same deck)
     - 4
     - 3
     - 4
     - 4
     - 4

The figures come from the clean-clone CI run recorded in README.md. The 30 mismatch samples of
the margin bench at ff_hot searched codes 3 to 6 in the same run. At sf_cold the trial at code 6
is a tie within a picosecond: the colpair configuration's slice took it as late and the model
bench's run of the same deck as early, with TRIP 0.4 ps apart (doc/notes/model-line-sf-cold.md).
The macro agrees with the second. With the search at three cycles a step, all three searched 5
there.

Margin bench run time
---------------------

The margin deck steps at 0.5 ns, as the macro deck does. At tt the two gaps moved by 1.6 mV
(zero gap) and 0.2 mV (one gap) when the step went from 0.1 to 0.5 ns (`signoff sim` margin
--samples 0, before and after). The sense trip point comes from a DC deck of levwake_sense alone,
which the bench's post step runs with the sample's models, temperature and supply and a mismatch
seed of its own (doc/notes/sense-trip-dc-deck.md). A plain run takes about 67 to 90 s of CPU at
the corners, and the 31 runs at ff_hot, 30 samples and the plain one, took 2431 s of CPU and
21 minutes on two jobs beside other simulations (`signoff sim` margin --corner ff_hot -j 2,
extracted column pair).

Crossings
---------

Each block's shortest bench ran once outside CI at the crossings of bench/crossings.toml (`make
crossings` runs them all). The margin bench, on the slice, holds the predecoder, the wordline
drivers, the column pair, the sense, the delay line and the arbiter. These runs used the
extracted column pair with one trim column, and read rows 0 and 1, before the reads moved to
rows 6 and 14 (`signoff sim bench/crossings.toml margin --corner CORNER --samples 0`):

.. list-table::
   :header-rows: 1

   * - crossing
     - process, VDD, temperature, res and cap
     - code
     - margin (mV)
     - access (ns)
     - replica ratio
   * - ss_hot_low
     - ss, 1.62 V, 125 C, typical
     - 3
     - 704.9
     - 2.41
     - 1.54
   * - ff_hot_low
     - ff, 1.62 V, 125 C, typical
     - 5
     - 724.8
     - 1.53
     - 1.57
   * - ss_cold_rc_low
     - ss, 1.62 V, -40 C, low
     - 3
     - 679.0
     - 2.59
     - 1.61
   * - ff_hot_rc_high
     - ff, 1.98 V, 125 C, high
     - 4
     - 844.7
     - 1.13
     - 1.58

Every search stayed in range and every row held. The two res and cap crossings gave exactly the
figures of ss_cold and ff_hot. The design uses none of the kit's resistors or capacitors, the
wire estimates are plain capacitors, and the capacitance-only extraction does not follow the
kit's res and cap corners, so these crossings exercise nothing that the five corners do not.
The standby_high bench, the sleep with the clock stopped high, ran at the two crossings that
differ from the corners (`signoff sim bench/crossings.toml standby_high --corner CORNER`, with
the column dummies tied): at ss_hot_low 0.114 uA and a droop of 0.004 mV, at ff_hot_low 2.56 uA
and 0.025 mV. The write_hold bench, the write driver's shortest bench on the whole macro, ran at
the same two (`signoff sim bench/crossings.toml write_hold --corner CORNER`): 512 bits right and
no error at both, with the inputs moving 0.97 ns after the clock, the written WWL closed 0.85 ns
(ss_hot_low) and 0.61 ns (ff_hot_low) after it, the highest runt 2.1% of VDD, codes 3 and 5, and
rows 14 and 6 again the latest against TWL.

Controller timing
-----------------

The controller acts on the falling edge of CLK. Every output (CODE, FIRE, READY, FAULT and the
arbiter reset) therefore changes in the middle of the low phase and is stable through the
following high phase, in which the predecoder ANDs FIRE and READY with the clock. A controller on
the rising edge would change FIRE and READY while the clock is already high, and the timing line
would glitch at the end of every fire cycle.

A search step takes one cycle. WAKE passes two synchroniser flops, and the edge that sees the
synchronised WAKE sets the first trial code (1000), raises FIRE and releases the arbiter reset.
Each following falling edge ends a fire cycle: it takes EARLY straight from the arbiter, clears
the trial bit when EARLY is high and sets the next trial bit, so CODE has the whole low phase to
settle at the starving bank before the next TWL. The arbiter's latches and metastability filter
take the place of a synchroniser. Inputs 5 ps apart resolve within 0.91 ns at ss_cold, and EARLY
settles about 3 ns after the rising edge there, several nanoseconds before the edge that samples
it. The arbiter is reset while TWL is low and while the arbiter reset is high, so a decision lasts
from its race until TWL falls after the sampling edge, and the arbiter stays idle in reads.

The edge that samples the fourth trial stores that bit, lowers FIRE and raises the arbiter reset.
The next edge, after a cycle without a fire, applies the guard step and raises READY, which is
the 8th falling edge after WAKE. READY must not rise at the edge that ends a fire cycle, because
SE is still high after it and each column gates its flop clock with READY
(doc/notes/ready-during-last-fire.md). EARLY enters one flop at every edge, so a decision that
resolves at the edge cannot leave a code that no trial chose. A search that ends at code 0 fires
code 0 on the next cycle, raises FAULT on the edge that samples it and READY, if that trial was
late, one edge later (10th edge). CAL, which was high for the whole search, is the same signal as
FIRE in this scheme and was removed.

The hold of EARLY at its sampling edge runs through TWL's fall and the analog arbiter, so no
timing analysis sees it. The macro bench therefore measures both sides of the sampling edge, and
the controller's constraints (flow/levwake_ctrl/constraint.sdc) take EARLY as an input that
settles 4.5 ns before the sampling edge and holds 0.35 ns after it. Own rows of signoff/levwake.toml
hold the macro to those bounds: early_settled at ss_cold and early_held at ff_hot. The flow then
shows what the controller itself needs (ctrl_flow's early_setup_slack_slow_ns and
early_hold_slack_fast_ns) and how long CODE takes from its edge (code_clock_to_output_slow_ns).
The figures of the recorded runs are in the Timing section of doc/datasheet.rst.

Timing model
------------

levwake/model.py computes the calibrated sense-enable delay and code from block simulations at
the same corner. SE and TRIP are taken where the arbiter's latches see them: SE after the
arbiter's copy of a column's sense-enable gate and its two input inverters, TRIP after the two
matched inverters on its side. Times run from TWL at half VDD.

.. list-table::
   :header-rows: 1

   * - term
     - equation or source
   * - delay line
     - t_DL(c) = t_0 + K / (I_base + c I_unit) + t_buf(c)
   * - I_unit, I_base
     - one starving unit's current, averaged as (VDD - V_trip) over the integral of dV / I(V)
       from a DC sweep; I_base is ten units, as the bank is drawn
   * - K, t_0
     - from the ramp's crossing of V_trip at codes 0 and 15
   * - t_buf(c)
     - ramp crossing to SE at codes 0 and 15, linear in the ramp's time between them
   * - replica
     - t_R(c) = t_WL(c) + alpha C_RBL (VDD - V_trip) / (d(c) I_cell) + t_inv(c)
   * - t_WL(c)
     - a read of row 0 with the firing cells' driver on FIRE high, as in a fire cycle, and both
       read bitlines held at VDD: the time at which a step of the firing cells' settled current
       would have moved the charge that the held source moved by the end of TWL's edge
   * - I_cell
     - one cell's DC read current against bitline voltage, averaged as (VDD - V_trip) over the
       integral of dV / I(V)
   * - alpha C_RBL
     - the drawn replica bitline, precharge released, discharged by a sink that follows four
       cells' DC curve, from the time it takes to reach V_trip
   * - d(c)
     - the firing cells' drive under TWL's own edge: the held read's current integrated onto the
       bitline with the cell's current over bitline and gate voltage (a DC sweep of 36 gate
       steps)
   * - V_trip
     - DC sweep of levwake_sense alone
   * - t_inv(c)
     - the same discharge, from rblr at V_trip to TRIP at the arbiter's latch
   * - leaking one
     - droop = 15 I_leak t / C_RBL, with I_leak the larger of a cell's two read-stack leakages at
       VDD
   * - local rise
     - Delta T = R_th P_stage

The calibrated code is the largest code whose SE still comes after TRIP, less the guard step. No
term is read back from the replica's crossing in the race, so scaling I_cell, C_RBL or V_trip moves
the code (tests/test_model.py). In the held read the firing cells' driver alone sees FIRE high,
while the predecoder sees a plain read. FIRE at the predecoder would start TWL through the fire
path, 42 ps earlier against CLK than a read does, and would move row 0's onset against TWL by as
much (`signoff sim` model at tt on the schematic column pair, doc/notes/model-held-read-fire.md).
Row 0's onset against TWL and the read's SE offset come from the same read with the firing cells
off, as in a read of the macro, because the cells' access gates load TWL only while they conduct.
t_WL and d depend on the code because the line's starving stacks hang on TWL and hold it lower at
code 15; both are taken at codes 0 and 15 and follow the ramp's time in between. The model's terms
are interpolated linearly in temperature between block runs at -40, 25 and 125 C and the corner's
own temperature.

The model's TRIP comes 0.8 to 7.7 ps before the race's at codes 0 and 15 at the ten points (five
corners, each at its own temperature and at the other end of the junction range), and its code
equals the slice's at all ten in the clean-clone CI run recorded in README.md. At sf_cold, -40 C,
the trial at code 6 is a tie in the race itself: two runs of the same slice deck decided it
differently with TRIP 0.4 ps apart, and the model's line is 7.9 ps early there, within its own
error of 11.4 ps (doc/notes/model-line-sf-cold.md). The error left in TRIP is TWL's sag while rblr
falls, which a held bitline cannot show. The bench prints SE
less TRIP at the model's code and the next, with the model's own error, and flags a decision closer
than that error as a tie. The attempts that led here are in doc/notes/model-replica-parts.md.

The model bench (levwake/model_bench.py, a command bench) runs the decks of bench/model at each
corner through the corner's header and netlists, with the column pair's extraction:

.. list-table::
   :header-rows: 1

   * - deck
     - runs
   * - blocks.sp
     - DC and AC sweeps of the sense inverter, a cell, a starving unit and the column pair
   * - held.sp
     - the timing path in a read of row 0 with both read bitlines held, with the firing cells on
       for the replica's onset and drive and off for row 0's onset and the read's SE, at codes 0
       and 15 at each temperature
   * - inverter.sp
     - the replica's discharge and inverter, for alpha C_RBL and t_inv
   * - fire.sp
     - the timing path in a fire cycle (FIRE high, READY low, no RWL), as the search decides, at
       codes 0 and 15 at each temperature
   * - line.sp
     - the delay line alone at all 16 codes, for its monotonicity and the delay-against-code curve

The timing path is the predecoder, the timing line's and row 0's drivers with their neighbours, the
firing net's driver on FIRE, the column pair, the delay line and the arbiter, loaded as in the
slice. Each deck runs by hand in its folder with the kit's .lib line and the supply set at its top.
The bench puts the corner's header and netlists in their place, and writes its temperatures, codes
and sweep ends into the deck's quoted settings, repeating the lines after ``* each run`` once for
each run. The bench then runs the margin deck without mismatch, controller and all, for the
transistors' code and SE delay, and takes that code where the selected-zero read starts. The line
alone has a lighter TWL than the timing path, so its delays are 40 to 50 ps shorter and serve only
for the curve's shape and the check of the line's equation against all 16 codes.

The thermal bench (levwake/thermal_bench.py, at ff_hot) calibrates the slice at -40 C, then reads
the selected zero and the selected one at 125 C with the controller's outputs held at that code,
and compares the gaps with the model's prediction from its -40 C and 125 C terms. Every timing
deck gives its first edge at 6 ns and fails the bench when a precharged bitline or the line's ramp
is below 99% of VDD as TWL rises, because at ff, 1.98 V, -40 C the operating point fails and gmin
stepping leaves rblr at 0.73 V. The trip points of the margin and thermal benches come from a DC
deck of levwake_sense alone (doc/notes/sense-trip-dc-deck.md), because a sweep beside the
controller's bridges aborts there.

Controller checks
-----------------

The controller's own testbench (bench/ctrl/levwake_ctrl_tb.sv, Icarus) drives the RTL with a
behavioural replica race. A trial at code c is early when c is above the right code R, the
largest code whose SE still comes after TRIP, and the arbiter's decision is held until TWL falls
0.4 ns after the clock, its reset rises or WAKE falls. The bench works out every expected trial, code and flag from the search rules
and not from the RTL, and counts each check that fails:

* every right code from 0 to 15, and a replica that is early or late at every code. A right code
  R of 1 to 15 must end at R - 1 with READY high and FAULT low; R = 0 ends at code 0 with READY
  and FAULT high; always early keeps READY low and raises FAULT; always late ends at code 14 with
  READY high, the same as R = 15, because the search_in_range rows of the analog benches catch a
  line out of range;
* WAKE dropped in each state (asleep, search, guard, zero check, finish and done) and raised
  again, after which a whole new search must give the right code;
* WAKE low pulses shorter than a clock period, with the clock running and stopped. READY, FIRE
  and FAULT must fall and the arbiter reset rise at once, with or without a clock;
* the first trial on the third falling edge after WAKE, the four bit trials in consecutive
  cycles, a check of code 0 two cycles after the last, the arbiter reset low in exactly the fire
  cycles, READY never on an edge that ends a fire cycle, and at most 20 clock cycles from WAKE to
  READY.

`make ctrl-bench` printed 12665 checks in 121 searches and no failure, with READY or FAULT at most
10 cycles after WAKE; the controller with the guard step left out
(tests/faults/ctrl_skip_guard.patch, applied to a copy) gave 2864 failures. The race model has no
metastability, so it cannot show a decision that resolves at the sampling edge.

The reset test (bench/ctrl/levwake_ctrl_reset_tb.sv) starts with WAKE unknown and the clock
stopped, lowers WAKE at 1 ns, because the RTL's reset is written on WAKE's falling edge, and counts
every one of the eight output bits still unknown after it: 0 (`make ctrl-reset`).

scripts/ctrl_flow.sh runs the stock OpenROAD flow (flow/levwake_ctrl/) on the controller with
sky130_fd_sc_hd at 50 MHz, repaired at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries, then times the routed design at each corner alone with a 5% derate and the flow's own
parasitics. It counts the detailed router's DRC entries, the antenna violations and any slew,
capacitance or fanout violation at either corner. The constraints are in
flow/levwake_ctrl/constraint.sdc: outputs settle 1 ns before the rising edge, hold nothing within
0.2 ns of the falling edge, and drive 5 fF. WAKE is bounded only to its first flop, and EARLY is
timed against the falling edge that samples it with the bounds that the macro bench holds (see
Controller timing).
The kit's list of cells that fail its own layout rules is passed to the flow as cells not to use,
because hold repair otherwise picks clkdlybuf4s15_1, which Magic's DRC refuses. The run of the
flow recorded here gave no violation and worst slacks of 0.562 ns (slow, hold at the WAKE
synchroniser) and 0.174 ns (fast, the same path), in about 80 CPU seconds (`make ctrl-flow` on the
one-cycle controller). EARLY's own slacks were 2.75 ns of setup at the slow corner and 0.40 ns of
hold at the fast corner, and CODE left the controller 2.11 ns after its falling edge at the slow
corner.
Both corners are timed on the flow's one nominal extraction.

Sense enable and the held word
------------------------------

SE from the delay line drives every column ungated. Each column ANDs it with READY in front of its
own flop. The arbiter judges SE after a copy of that gate with its READY input tied high, so it
sees the edge that clocks the column flops. A calibration
fire and a WAKE fall that drops READY while SE is high give the column flops no rising edge, so
Q holds through calibration, sleep and an aborted calibration. READY rises one cycle after the
last fire, when that fire's SE has fallen; the first one-cycle controller raised it on the edge
that ended the last fire, and every column took the precharged bitline
(doc/notes/ready-during-last-fire.md).

Predecode and the timing line
-----------------------------

Every clocked predecode line (four read lines, the timing line and four write lines) is a NOR2 of
its own select and the shared inverted clock, and carries four wordline-driver inputs. The read
and write enables and FIRE are ANDed with the buffered clock before they reach the selects.
READY and FIRE change just after the falling edge, and the clock has closed the selects by then,
so a late inverted clock cannot let them through as a runt. The timing line's select is a read or
a FIRE. TWL comes from a copy of a row's read driver with the same wire as a row. It carries the
replica's four firing gates and the delay line's 25 starving-unit gates and precharge gate, more
than a row's 16 access gates, and it also drives the arbiter's reset gate. In the macro bench on
the extracted column pair every row's RWL reaches half VDD before TWL: by 3.2 to 13.0 ps at tt,
6.8 to 20.2 ps at ss_cold and 5.9 to 11.0 ps at ff_hot (the worst read of each row); at fs_hot
row 10 lags TWL by 3.9 ps. Row 10 is latest at tt and ff_hot, with row 2 within 0.1 ps of it at
ff_hot, so the margin bench reads its selected zero on row 10 and its selected one on row 14. A
later TWL starts the replica and the delay line late against the real bitline, which widens the
zero gap. The order has changed twice with the drawing (doc/notes/wordline-order.md), so the macro
bench prints every row's lag at every corner.

The write_hold bench also gives the predecode lines' runts: no RWL, WWL or TWL rose above 2.4% of
VDD in a low phase after its fall, at ss_cold or ff_hot, while FIRE and READY moved at the
controller's edge (own row predecode_runt, 10% at ss_cold).

Precharge and write enable
--------------------------

The precharge turns off in the high phase only while READY or FIRE is high, and stays off until
TWL has fallen, so it never fights a read stack (pcb is an AOI21 of the buffered clock, a NAND2
of the inverted READY and FIRE, and TWL). The controller holds READY and FIRE low from WAKE's
fall, so in sleep every read bitline is held at VDD whichever level the clock stopped at. With
the clock stopped high and the precharge off, as the first design had it, the bitlines at ss_cold
and sf_cold drifted through the sense trip point after a few tenths of a second of sleep, and the
supply current peaked at 16 uA at sf_cold while they crossed (doc/notes/precharge-clock-high.md).
The standby_high bench sleeps for 2 s with the clock stopped high at every corner. Its decks and
the clock-low standby bench set gmin to 1e-15 S, because the default 1 pS on each access drain
carries more current than the devices leak at the cold corners.

The write drivers follow the clock-qualified write enable, and the write bitlines float at the
written levels while WWL closes. They are tri-stated in sleep. The macro bench's checkerboard
cycles give CE, WE, A and D the complement of their values in the low phase and make them valid
only from 1 ns before the rising edge to 1 ns after the falling edge, so the stated setup and
hold times are simulated at every corner (own rows setup_errors at every corner and
write_hold_errors at ss_cold and sf_cold). At the macro's pins the inputs arrive 0.82 to 0.87 ns
before the rising edge and move 0.93 to 0.98 ns after the falling edge, because the bench's clock
buffer is slower than its data buffers, so the check is slightly stricter than the stated times
(`signoff sim` macro at tt, ss_cold and ff_hot, extracted column pair). No bit was wrong in those
runs. The write_hold bench, which writes every row with the inputs moving at the hold time and
reads every word back, runs at the crossings of bench/crossings.toml outside CI (`make
crossings`). Before the macro bench held these cases it showed all 512 bits right at ss_cold and
ff_hot, also with the inputs moving 0.43 ns after the clock at ss_cold, so the hold time had at
least 0.5 ns of margin there.

Read energy by block group
--------------------------

`make energy-split` runs the energy bench's schedule (all 16 bits reading 0 at tt, seven reads in
the window) on a copy of levwake_macro whose blocks each draw from a supply source of their
group (scripts/gen_energy_split.py, bench/energy_split.sp). Column 0 with its sense and the
replica column are one drawn cell with one supply pin, so they are one group. The groups add up
to the total of the same run within 0.05%.

.. list-table::
   :header-rows: 1

   * - group (pJ a read)
     - before
     - after
   * - precharge and sense inverters, columns 1 to 15
     - 1.398
     - 1.399
   * - column pair (column 0 and its sense, the replica)
     - 0.811
     - 0.113
   * - predecoder
     - 0.748
     - 0.745
   * - delay line
     - 0.715
     - 0.714
   * - SE flops and Q drivers
     - 0.563
     - 0.561
   * - wordline and TWL drivers (and the firing-gate driver after)
     - 0.285
     - 0.285
   * - arbiter
     - 0.104
     - 0.067
   * - array, columns 1 to 15, and write drivers
     - 0.000
     - 0.000
   * - total
     - 4.624
     - 3.884

"Before" is the landed design with the replica firing in every read (the tree of the last CI
run, with the split bench added), "after" is this tree, both with the extracted column pair. The
replica no longer discharges rblr in reads, which saves 0.70 pJ, and the arbiter, held in reset
outside the search, saves 0.04 pJ. The energy bench itself gives 3.882 pJ (`signoff sim` energy at
tt), against the specification's 5 pJ and the project's stretch row of 3.5 pJ, which is not met
yet. The largest items left are the sense inverters, the predecoder and the delay line.

Simulation time
---------------

CI runs both configurations on one machine of 8 cores and 23 GB. A whole-macro run holds 3.1 to
3.4 GB from its first step, because the kit's model cards are copied for each transistor, so
`make check` takes one sign-off job for every 4 GB of memory available, at most five and no more
than the cores, and runs signoff/colpair.toml beside them when a core and 1.5 GB are left over.
The five macro runs start first and the shorter benches fill the cores as they end. No
whole-macro run waits for another: the write and hold cases are part of the macro bench's
schedule, and standby_high runs at the four corners its reasons name.

The CPU minutes of each bench in the second clean-clone run of this landing (README.md), read
from the CPU time of each of its simulator processes by sampling them every 15 s, so each figure
may be short by up to a quarter of a minute a process:

.. list-table::
   :header-rows: 1
   :widths: 22 34 14 14

   * - bench
     - runs in CI
     - CPU a run (min)
     - CPU in CI (min)
   * - macro
     - five corners
     - 21.6
     - 108.2
   * - model and thermal
     - model at five corners, each with two slice calibrations, thermal at ff_hot, and the
       starving-bank fault (the model at tt)
     - about 11
     - 75.0
   * - margin
     - ff_hot, 30 samples
     - 0.9
     - 26.8
   * - standby_high
     - ss_cold, sf_cold, fs_hot, ff_hot
     - 8.7 on average
     - 34.8
   * - energy, standby
     - tt, ff_hot
     - 6.4, 2.7
     - 9.1
   * - signoff/colpair.toml
     - DRC, LVS, extraction, slice at five corners, four faults (two rerun the slice at five
       corners)
     - 0.9 a slice
     - 12.9
   * - controller checks, build and tests
     - bench, reset test, flow, cosimulation library, mapping, 367 tests
     -
     - about 2

The search at one cycle a step took the idle cycles out of the macro, margin and energy
schedules, but the cycles it removed were cheap: a macro run that simulates 1950 ns now costs
about what the 2810 ns run did, because every cycle left has switching in it. The first clean-clone
run of this landing took 254 CPU minutes at -j 4 with other simulations beside it for part of the
run, and the second, alone at -j 5, 285 CPU minutes (16822 s user and 278 s system): more runs
side by side share the memory bus and count more CPU time each. Both are over the limit of 220
CPU minutes, so a machine of 2 cores
would not finish CI within its two hours. The largest shares are the five macro runs, the model
bench with its slice calibrations at two temperatures and its held reads with the firing cells
on and off, and the standby_high runs at the cold corners. Cutting them is the next step of the
budget, before the array's extraction adds to every whole-macro run.
