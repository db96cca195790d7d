Design review
=============

The plan was reviewed before circuit work, and the changes made while building it were reviewed
again by a reviewer who saw only the specification, the plan and doc/design.rst. A further list
of cases came from reading the plan and the specification. Each finding is kept below with its
failing case, severity, fix and the run that shows it. The state column says what that run
showed at the last landing; "pending" means the part or run does not exist yet and the item is
in signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - DR1
     - Shared predecoders raise WWL on a read, so reading row 0 after row 15 was written flips
       the even rows.
     - serious
     - Read-gated and write-gated lines from A[1:0], row lines from A[3:2]; each row's RWL and
       WWL drivers take different lines.
     - macro bench, function_typical and function rows (checkerboard, then inverse over it).
       Macro bench at all five corners (sim runs of 2026-12-24, schematic): 624 bits right, 0 errors.
   * - DR2
     - A transparent column latch stores the precharged bitline at ss_cold; precharge fights the
       read stack.
     - serious
     - The column flop captures on SE's rising edge; precharge turns on only after TWL falls.
     - macro bench judges Q at SE plus 1 ns and at the end of each cycle. Met in the same runs; no bit moved after SE or before the end of its cycle.
   * - DR3
     - The margin slice had no controller, so mismatch samples ran at one fixed code.
     - serious
     - levwake_slice runs with the cosimulated controller; each sample searches its own code.
     - margin bench, read_margin row, code printed per sample. Each of 30 samples at ff_hot searched its own code, 5 to 10.
   * - DR4
     - A search ending at code 0 never compared code 0 and raised READY without a guard step.
     - serious
     - Code 0 is compared once more; early keeps READY low, late raises READY; both raise FAULT.
       Bits read with FAULT high count as errors.
     - macro bench prints fault; the controller's own bench with always-early and always-late
       replicas (ctrl_bench, controller_bench row). FAULT stayed low at every corner of the macro
       bench; the controller bench's code-0, always-early and always-late cases gave no failure
       (`make ctrl-bench`, 12546 checks).
   * - DR5
     - Calibration fires clocked the column latches, so Q was 0xFFFF at READY and half the first
       read's bits did not move.
     - serious
     - Column SE is gated (by READY, see R2-3); the word read before sleep is the complement of
       the first word after it; access time only on bits expected to change.
     - extractor tests (missing edge, unchanged bits); macro bench. Extractor tests pass; macro bench met at every corner.
   * - DR6
     - With the clock stopped before WAKE falls, a clocked synchroniser never sees the sleep.
     - serious
     - WAKE low resets every controller flop and the arbiter at once; release through two flops.
     - macro bench stops the clock first and prints searches = 2 (own row searches_per_wake).
       searches = 2 at every corner.
   * - DR7
     - One replica cell gives a zero gap of 66 mV at mean minus three sigma.
     - serious
     - Four firing cells on four times alpha column loads, alpha at least 1.5; trip sigma at most
       10 mV.
     - margin bench, 30 samples at ff_hot, read_margin row. 30 samples at ff_hot (sim margin, schematic): zero gap mean minus three sigma 453 mV. Its sigma is 67 mV, above the plan's 35 mV budget, and the mean of 654 mV carries it; the samples searched codes 5 to 10, and the spread has not yet been split into its parts. Trip-point sigma 5.2 mV.
   * - DR8
     - The model left out wordline rise, skewed-inverter delay and SE buffer.
     - serious
     - Model terms from block simulations at each corner.
     - model bench, model_agreement row. Met at every corner in the runs named in README.md;
       the replica's onset had to be taken at both end codes of the line (doc/design.rst, Timing
       model).
   * - DR9
     - A skewed inverter cannot trip at 0.65 of VDD at ss_cold.
     - serious
     - Trip point from a DC sweep at every corner; the delay line ends in a copy of the skewed
       inverter on a starved ramp.
     - tables/sense_trip.csv (0.40 to 0.58 of VDD over the corners for the chosen sizes), tables/delay_line.csv.
       Calibrated codes 5 to 10 in the table and 4 to 8 in the macro bench.
   * - DR10
     - The standby bench's cosimulated controller draws no current.
     - serious
     - The standby bench runs the controller as its Yosys mapping on sky130_fd_sc_hd cells.
     - standby bench, standby_leakage row. Standby bench at ff_hot runs the 84-cell mapping; see README for the figure.
   * - DR11
     - The CPU budget left out the model, the faults and a realistic macro run.
     - moderate
     - Every run budgeted; KLU in transient decks; the tt macro bench is timed.
     - README records the macro bench's CPU time. tt macro bench 23.4 CPU minutes, 17% over its 20-minute budget.

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - R2-1
     - In sleep, precharge off: read bitlines float onto static skewed inverters and can settle
       near their trip point, drawing more than the standby limit.
     - serious
     - Precharge stays on while the clock is stopped low, so the bitlines are held at VDD.
     - standby bench prints rbl_droop_mv at the end of the run (own row rbl_held_in_sleep).
       rbl_droop_mv near 0 at ff_hot; the bench covers 600 ns of sleep, not milliseconds.
   * - R2-2
     - Skew between a real RWL and TWL is invisible to calibration and to a slice without a
       predecoder.
     - serious
     - The timing line is a NOR2 of a select and the inverted clock, exactly as a read line, with
       four driver loads; levwake_slice contains the predecoder.
     - write_hold bench prints each row's TWL-to-RWL lag; the margin bench reads rows 6 and 14,
       whose RWL rose latest at ff_hot (extracted column pair, sim write_hold at ff_hot). Closed;
       the lags are in doc/design.rst.
   * - R2-3
     - Releasing CAL while SE is still high (a WAKE fall during a fire) clocks the column flops.
     - serious
     - Each column ANDs SE with READY in front of its flop; READY rises two cycles after the
       last fire.
     - macro bench aborts a calibration with SE high and counts any Q change (own row
       abort_while_se_high shows the abort hit SE high). aborted = 1 with SE high and no Q change at every corner.
   * - R2-4
     - Most of the replica's load lies outside the drawn cell, so extraction moves alpha.
     - serious
     - The replica's whole load is drawn in levwake_colpair.
     - levwake_colpair drawn with the whole load; the colpair configuration's slice bench prints
       replica_ratio on the extraction. Closed; see R4-1 and R4-3.

Review of the changes made while building
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - R3-1
     - The arbiter reset rose on the same edge that sampled the decision, leaving only bridge
       delay as hold margin.
     - serious
     - The reset stays low through the first sampling cycle and rises one edge later.
     - controller RTL; macro bench searches. Searches end at codes 4 to 8 at every corner; no dedicated controller bench yet.
   * - R3-2
     - FIRE and READY change just after the falling edge, racing the inverted clock into the
       predecode NOR2s; a runt on TWL or an ignored access could result.
     - moderate
     - Read and write enables and FIRE are ANDed with the buffered clock before the selects.
     - write_hold bench, own row predecode_runt (at most 10% of VDD at ss_cold). Highest runt
       1.3% of VDD at ss_cold and 2.3% at ff_hot (sim write_hold, extracted column pair).
   * - R3-3
     - D may change 1 ns after the falling edge while the drivers are still enabled and WWL is
       open.
     - moderate
     - The write enable follows the clock-qualified write enable; the bitlines float at the
       written levels while WWL closes.
     - write_hold bench, own row write_hold_errors at ss_cold and sf_cold. 512 bits right at
       ss_cold and ff_hot, and at ss_cold with inputs moving 0.43 ns after the edge (sim
       write_hold, extracted column pair).
   * - R3-4
     - The arbiter sees SE one gate earlier than the column flops.
     - minor
     - A copy of the column's SE gate, its other input high, in front of the arbiter.
     - The gate copy moved the codes up by about six steps; the delay line's load was cut from six columns to four to centre them.
   * - R3-5
     - The arbiter reset level outside a search step was not stated.
     - minor
     - Reset asserted from controller reset until the first fire and after the search.
     - controller RTL. In the controller RTL; the Icarus reset test is pending.
   * - R3-6
     - Standby depends on the clock being stopped low; with it stopped high the bitlines float.
     - minor
     - Superseded by R4-7: the precharge is held on in sleep whatever the clock level.
     - standby_high bench at every corner; see R4-7.

Review of the layout, model and controller plan
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - R4-1
     - A replica whose load columns are missing (ratio near 1) cannot fail read_margin: the search
       saturates at code 15 and the zero gap stays large.
     - serious
     - The fault is planted in the drawing script and the colpair schematic together and aimed at
       the own row replica_ratio (at least 1.45 at every corner, extracted slice); every search
       prints search_in_range.
     - colpair configuration, slice bench at five corners, [[fault]] replica_load. Met on the extraction at every corner in the runs named in README.md; the fault drops replica_ratio below 1.45.
   * - R4-2
     - A starving bank with a one-unit most significant device moves the code by seven steps, yet
       the calibrated SE stays within 10%.
     - serious
     - The model's code must equal the transistors' at every corner (own row model_code).
     - model bench, own row model_code, [[fault]] starving_bank. The model's code equals the
       slice's at every corner in the runs named in README.md. With the fault applied to a copy
       (`signoff sim` model at tt) the model gives 7 and the slice 10, the line is no longer
       monotonic, and the agreement row still passes at 4.8%, as the review expected.
   * - R4-3
     - The replica's sense-gate copies had drain and source on one rail, so LVS dropped them as
       shorted dummies; one of 112 merged load ports is inside LVS's 1%.
     - serious
     - Each copy drives a net of its own (ld0 to ld4) in schematic and layout; replica_ratio on
       the extracted slice checks the whole load.
     - LVS of levwake_colpair: the five copies are compared as inverters. LVS matches, 348 devices on each side after merging (signoff run signoff/colpair.toml, lvs).
   * - R4-4
     - The CPU budget was far over: the margin deck stepped at 0.1 ns, and the replica fault
       would rerun 30 margin samples.
     - moderate
     - No fault reruns the margin row; the margin deck steps at 0.5 ns and sweeps the trip point
       over a window; CPU times are recorded.
     - Margin bench about 2 CPU minutes a plain run (100 to 136 s, sim margin at seven corners); the gaps moved by 1.6 and 0.2 mV at tt when the step went from 0.1 to 0.5 ns. Macro bench at tt 32.6 CPU minutes on the extraction, on a loaded machine. The whole CI run with the model, thermal and controller benches took 99 minutes, 64 over the budget (README.md).
   * - R4-5
     - The RTL's reset is written on WAKE's falling edge, so a reset test that holds WAKE low from
       time 0 sees every output unknown.
     - moderate
     - The reset test gives WAKE a falling edge after time 0.
     - controller reset test (ctrl_reset, controller_reset row). WAKE is unknown until 1 ns and
       then low; no output bit is unknown after it (`make ctrl-reset`), and a clock-only reset
       gives 9.
   * - R4-6
     - The slice searched code 6 where the macro searched 5 at tt, so the margin row was judged one
       step away from the macro's reads.
     - moderate
     - The slice loads SE with 15 copies of a column's sense-enable gate and its clock inverter,
       the wordlines with precharged read-access devices and the write-access gates of 15
       columns, and pcb with 15 precharge gates.
     - macro and slice benches, codes side by side in doc/design.rst. See the table of codes in doc/design.rst; the codes agree at every corner where both benches ran.
   * - R4-7
     - With the clock stopped high in sleep the precharge is off and the read bitlines float
       towards the sense trip point; 17 inverters at their trip point can pass 10 uA.
     - serious
     - pcb is an AOI21 of the buffered clock, awake (READY or FIRE) and TWL, so the precharge is on in sleep whatever the clock level.
     - standby_high bench at every corner over milliseconds of sleep. Before the fix the bitlines at ss_cold and sf_cold fell by 1.2 V in 2 s and the supply peaked at 16 uA at sf_cold; after it, droop at most 0.03 mV and 4.1 uA at ff_hot (sim standby_high, schematic, doc/notes/precharge-clock-high.md).

Review of the drawn column pair, the model and the datasheet
------------------------------------------------------------

The landed design was read and run again: a clean-clone CI run, the layout checks and extraction
of levwake_colpair with LVS mutants, the slice with one coupling capacitor moved to ground, the
model bench at five temperature and supply crossings, the thermal bench at the slow corner, a
newcomer's run of the README and a profile of the macro bench. Findings R5-13, R5-14, R5-16 and
R5-17 came from a fresh reading of the plan's last section and concern parts not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - R5-1
     - TWL ran on the replica column's write-bitline track, 0.25 um from rblr along the whole
       column: 4.00 fF of rblr's 49.4 fF. Moving that one capacitor to ground moved the tt code
       from 3 to 5, so two codes of the calibration followed TWL's edge, not the cell current.
     - serious
     - TWL runs on metal4 over the replica's vdd rail with vias at the four firing rows; the
       replica's write-bitline track is a vss shield, as quiet as column 0's write bitline.
     - Extraction of levwake_colpair (`signoff run signoff/colpair.toml --only lvs,pex`): rblr to
       twl 0.77 fF, the four firing cells' own wordline crossings; rbl to twl 0.017 fF. Every
       switching neighbour of rbl and rblr is in the README's coupling table. Done.
   * - R5-2
     - No wordline metal was drawn, so no bitline carried its wordline crossings, and the
       replica's trim was tuned to a wire that an array does not have.
     - serious
     - RWL and WWL run as continuous metal3 tracks over column 0, the replica and every load and
       trim column. The replica's trim went from one trim column to three, and the delay line's
       ramp from four columns' load to six, which brought the code back into the line's range.
     - Extraction: rbl 10.6 to 13.2 fF, rblr 49.4 to 86.1 fF. Slice at five corners and
       replica_ratio's least value over the 30 mismatch samples at ff_hot: at tt, ss_cold, ff_hot, sf_cold and fs_hot the slice searched codes 4, 3, 4, 5 and 4 with replica_ratio 1.554 to 1.625 (signoff run signoff/colpair.toml), and the 30 mismatch samples at ff_hot gave 1.459 at least, mean 1.577, none under 1.45 (`signoff sim` margin --corner ff_hot). Done.
       doc/notes/replica-trim-wordline-crossings.md, doc/notes/delay-line-range-after-crossings.md.
   * - R5-3
     - LVS merged the replica's 96 parallel load ports and allowed 1%, so one missing port failed
       by only 0.04%.
     - moderate
     - Each load column's drains reach the replica strap on a stub of their own, as a read stack,
       so a port left out changes a compared device.
     - LVS of levwake_colpair and [[fault]] load_port (one read stack left out of the drawing
       alone): refused by LVS, 508 devices in the layout against 510 in the schematic. Done.
   * - R5-4
     - The model's timing-path deck started its transient from a failed operating point at ff,
       1.98 V, -40 C, so its code was 6 where the slice searched 4, and the datasheet's covered
       heating at ff_hot came from it.
     - serious
     - Every block deck gives its first edge at 6 ns and fails the bench when a precharged
       bitline or the line's ramp is below 99% of VDD as TWL rises.
     - model bench at the five corners, each also at the other end of the junction range: no run starts from a failed state, and the model's code equals the slice's at all ten points (`signoff sim` model at each corner). Done.
   * - R5-5
     - The block deck timed a read while the search decides in fire cycles, where SE comes 5 to
       15 ps earlier at the same code.
     - serious
     - The race and the line are timed in a fire cycle (FIRE high, READY low, no RWL). The bench
       prints SE minus TRIP at the model's code and the next, the model's own error, and a tie
       flag when a decision is closer than that error.
     - model bench as for R5-4. Done; SE less TRIP at the model's code is 4.4 to 41.7 ps at the five corners, with the model's own error of 1 to 8 ps beside it.
   * - R5-6
     - The margin bench's trip-point sweep aborted at ff, 1.98 V, -40 C beside the controller's
       bridges, and the thermal bench had dropped the sweep instead.
     - serious
     - The trip point comes from a DC deck of levwake_sense alone, run by the margin and thermal
       benches' scripts with the run's models, temperature, supply and a mismatch seed of its own.
     - `signoff sim signoff/levwake.toml margin --corner ff_hot --at temp=-40 --samples 0`: trip
       point 948.1 mV, margin 846.2 mV, code 4 (extracted column pair). Done.
   * - R5-7
     - The model's replica term was an identity: t_WL was the measured crossing less the term
       that t_R then added back, so scaling I_cell, C_RBL or V_trip left the code unchanged.
     - moderate
     - TRIP is computed from parts, each from a block run of its own: t_WL + alpha C_RBL
       (VDD - V_trip) / (d I_cell) + t_inv (doc/design.rst, Timing model).
     - tests/test_model.py scales I_cell, the replica's capacitance and V_trip and sees the code
       move the right way. The model's code equals the slice's at all ten points, its TRIP 1 to 8 ps before the race's (doc/notes/model-replica-parts.md). Done.
   * - R5-8
     - The SE agreement row compared the model and the slice at their own codes.
     - moderate
     - se_error_pct is taken at the slice's code; model_code judges the code.
     - model bench: 0.20 to 1.14% at the five corners at the slice's code. Done.
   * - R5-9
     - CI took 73 and 99 minutes with 14 whole-macro runs of 3.2 GB; write_hold waited for the
       macro runs, and the starving-bank fault reran the model at five corners.
     - serious
     - The starving-bank fault aims at an own row, model_code_tt, at tt alone; the transient's
       maximum step is 2 ns; signoff's -j follows the memory available at 4 GB a run, at most
       five; write_hold runs at the crossing corners only, its setup and hold cases folded into
       the macro schedule; standby_high runs at the corners its reasons name.
     - CI wall time and phases in the README: two clean-clone CI runs took 53 and 60 minutes on 8 cores with both configurations SIGNOFF PASS, the starving bank caught by model_code_tt in 5.9 CPU minutes. Their 242 and 257 CPU minutes are over the aim of about 220, most of the excess the model bench's new decks; open.
   * - R5-10
     - Any XSPICE device lowers trtol to 1 for the whole circuit, so the benches with the
       controller ran at 1 and the standby benches at 7, unstated.
     - moderate
     - [spice] options set trtol=1 xtrtol=1 for every bench; a run at a tenth of the default
       reltol chose between them.
     - Margin bench at tt in three settings (doc/notes/transient-tolerance.md): trtol 7 searched
       code 7 and read 32 ps later; trtol 1 and the tighter reltol agree on code 3 and within
       6 ps of access. Done.
   * - R5-11
     - The datasheet's "TWL to SE" row was CLK to SE, its out-of-range text was reversed, reads
       with FAULT high were not described, and the 1 ns setup time was never simulated.
     - serious
     - Relabelled and corrected; reads with FAULT high are not guaranteed; a Views section;
       setup cases with CE, WE, A and D arriving 1 ns before the rising edge at the slow corners.
     - datasheet; macro bench setup cases with an own row (setup_errors): 0 bits wrong at every corner in the CI run, inputs arriving 0.82 to 0.87 ns before the rising edge at the pins. Done.
   * - R5-12
     - The main job was killed out of memory beside CI and said only "ngspice: exit code -9";
       the Use section gave no time, memory or set-up step.
     - moderate
     - `make macro-tt` and `make check` check the memory available first and say plainly when it
       is too little; the Use section gives a set-up command and each command's CPU time and
       memory.
     - README, Use. Done.
   * - R5-13
     - The column pair's tap rows make its row pitch uneven, so a row-driver strip at a uniform
       pitch puts row 8's RWL inside the middle tap row, and each leaf alone passes DRC and LVS.
     - serious
     - The array and the row-driver strip take their row heights from one list of row slots.
     - DRC and LVS of the array and of the macro assembly. Pending (levwake_array,
       levwake_rowdrv).
   * - R5-14
     - With leaves alone listed, nothing checks the joins between abutted leaves or the coupling
       across a leaf boundary.
     - serious
     - The array has a configuration of its own that lists it as one cell; boundary couplings are
       measured once from the flat extraction; the macro extracted flat gets a row at tt.
     - Pending (levwake_array, fault_array_rwl_break, levwake_macro_drawn).
   * - R5-15
     - Two waves of whole-macro runs already took about 60 minutes before any drawn block added
       its extraction.
     - serious
     - No whole-macro run waits for the macro wave; leaf configurations run beside the macro runs
       in the memory left.
     - CI wall time and phases in the README: the five macro runs took 22.6 minutes side by side, the column pair ran beside them, and the other benches followed in 23.6 minutes, with no second wave of whole-macro runs. Done.
   * - R5-16
     - A sleep clock gate built from READY or FIRE starves the controller, and a latch gate taken
       while CLK is low cannot close when CLK stopped high.
     - serious
     - The gate is built from CLK and WAKE (a NAND2 as the clock chain's first stage); the
       controller is clocked ahead of it.
     - Pending (mode_sleep_clock_gate).
   * - R5-17
     - In the 10T variant a retention supply still ramping at wake makes TRIP late and every
       trial early: FAULT, and READY stays low until the next sleep.
     - serious
     - The retention supply is a parameter of the variant's benches only, ramped with WAKE; the
       search waits for it; the replica stays on the array's supply.
     - Pending (variant_10t_retention).

Review of the one-cycle search and the resting replica
------------------------------------------------------

The plan's step that makes the search one cycle a step and lets the replica rest in reads was
reviewed before it was built (R6-1 to R6-10, from one fresh reader of the specification, the plan
and the landed files). The change as built was reviewed again by a reader who saw only the
specification and the plan with the built controller's sequence, its arbiter reset and its timing
constraints written into it, and who worked cases by hand and with a small model of the controller
(R7-1 to R7-5). R6-4 and R6-6 belong to the sleep and periphery step and are not listed here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - R6-1
     - With the firing cells' lower read gates on FIRE, rblr stays at VDD in reads, so
       replica_ratio, taken in the slice's selected-zero read, reports nothing, the model's held
       read sees only leakage, and the layout fault on the firing gate has no storage node left.
     - serious
     - replica_ratio takes TRIP from the search's last fire cycle, timed from its own TWL
       (doc/notes/replica-ratio-fire-cycle.md); the model's held read raises FIRE; the layout
       fault draws the firing rows as plain cells, so their gates stay on the storage node and
       the firing track lands on nothing. The ratio's bar went from 1.45 to the plan's least alpha
       of 1.5, because TWL's slower edge raised every ratio by 0.03 to 0.09 and one missing load
       column no longer fell below 1.45.
     - Slice on the drawn firing track at five corners: codes 4, 3, 4, 5, 4 as before,
       replica_ratio 1.584 to 1.711, rblr within 0.80% of VDD in reads. Faults: all five load
       columns left out 0.875 to 1.020 at every corner; one left out 1.491 at ff_hot and 1.469 at
       fs_hot; the firing rows drawn as plain cells refused by LVS ("port firing lacks 4
       nfet_01v8 gate"). Model bench: see the model rows of README.md.
   * - R6-2
     - EARLY used at the rising edge that starts the next fire would change CODE while TWL
       rises, and the controller's clock-to-output at the slow corner (0.59 to 0.80 ns in the
       kit's Liberty) is longer than CLK to TWL at ff_hot (0.38 ns).
     - serious
     - Decisions are taken at the falling edge that ends the fire cycle, and the next code and
       FIRE change at that edge, so CODE has the low phase. The arbiter is reset while TWL is low
       and while the arbiter reset is high. EARLY's setup and hold at the sampling edge are rows
       of the macro bench and input delays of the controller's constraints.
     - Macro bench (extracted column pair, `signoff sim` macro at each corner): EARLY settled
       7.03 ns before the sampling edge at ss_cold (row early_settled, at least 4.5) and held
       0.70 ns after it at ff_hot (row early_held, at least 0.35); CODE settled 10.2 to 10.7 ns
       before the next TWL. Flow: EARLY needs 1.75 ns of setup at the slow corner (2.75 ns of
       slack on the 4.5 ns bound) and no hold at the fast corner (0.40 ns of slack on the
       0.35 ns bound); CODE leaves the controller 2.11 ns after its edge at the slow corner.
   * - R6-3
     - A two-cycle fallback was put at 260 ns, leaving out WAKE's phase, the half cycle to the
       read and the access.
     - moderate
     - The first trial is set on the edge that sees the synchronised WAKE; READY rises one cycle
       after the last trial (R7-1), on the 8th falling edge.
     - Macro bench wake_to_read_ns: 168.7 ns at tt, 169.9 at ss_cold, 168.2 at ff_hot, against
       the project's stretch row of 260 ns and the specification's 1000 ns.
   * - R6-5
     - The CPU budget did not close once the array's extraction is added: about 250 to 270 CPU
       minutes, at least 125 minutes on two cores.
     - moderate
     - Every bench waits only for the search it has: no idle cycles before WAKE or after the last
       read, a sleep of two clock periods, eight calibration cycles. The budget table in
       doc/design.rst is rewritten from the clean-clone run.
     - CI CPU total and phases in README.md: 285 CPU minutes in a clean-clone run alone,
       against 220, and 390 and 407 in the next two on a slower machine of this kind. Not
       met; the macro runs cost about what they did before, because the cycles taken out were
       idle ones (doc/design.rst, Simulation time).
   * - R6-7
     - The design record said every RWL leads TWL and that rows 6 and 14 rise latest, while the
       CI figures showed TWL leading and rows 2, 10 and 6 latest.
     - moderate
     - The margin bench reads its zero on the row the macro bench finds latest at ff_hot, now
       row 10; doc/notes/wordline-order.md records why the order changed twice.
     - Macro bench row lags at every corner: every RWL now leads TWL again, by 3.2 to 20.2 ps,
       with row 10 latest at tt and ff_hot.
   * - R6-8
     - The datasheet's SE less TRIP was labelled at the calibrated code but taken one code
       above it, its model error range was 1 to 8 ps where the bench printed 5.9 to 14.7, and
       the ties were not explained.
     - moderate
     - The datasheet's model table follows the bench's labels and says what a tie means.
     - doc/datasheet.rst, Calibration and thermal coverage.
   * - R6-9
     - The datasheet stated limits no row judged: the code range, the runt limit at every corner,
       and the write drivers staying on until WWL has fallen.
     - minor
     - Own row calibrated_code (2 to 13 at every corner); the runt row is stated at the corner
       that judges it; the macro bench prints driver_off_ns beside wwl_close_ns; the Views
       section says why there is no Liberty view.
     - Macro bench at five corners; doc/datasheet.rst.
   * - R6-10
     - No timing diagram, clock phases, Q load or minimum WAKE low time for an integrator.
     - minor
     - A timing diagram from the macro bench's waveform at tt (scripts/plot_timing.py); the
       phases that were simulated, the Q load and WAKE's low time are stated.
     - doc/datasheet/timing_diagram.png; doc/datasheet.rst, Timing.
   * - R7-1
     - READY rising on the edge that ends the last fire cycle, while that cycle's SE is still
       high, clocks every column flop, and Q takes the precharged bitline on every wake.
     - serious
     - READY rises one cycle after the last fire cycle, which follows a cycle without a fire
       (doc/notes/ready-during-last-fire.md). The controller bench checks that READY never rises
       on an edge that ends a fire cycle.
     - Seen in a macro run at tt with the column pair as schematic before the fix: every Q bit
       moved 0.6 ns after READY rose, at both wakes. After the fix the macro bench at five
       corners has no bit error and no stray Q move.
   * - R7-2
     - The edge that samples the last trial fed EARLY through the guard step's decrement into all
       four CODE flops, so a decision resolving at the edge could leave a code no trial chose
       (a time constant of 0.30 ns at ss_cold would give 4e-9 a wake).
     - minor
     - EARLY enters one flop at every edge: the last trial's bit is stored, and the guard step is
       applied on the next edge from the registers.
     - RTL and the controller bench (every right code, early and late everywhere).
   * - R7-3
     - A constraint of EARLY settled 4 ns after the rising edge left 90 ps against a 5 ps tie at
       ss_cold, and about 0.9 ns too little at the slow hot crossing.
     - minor
     - The constraint takes EARLY as settled 5.5 ns after the rising edge (4.5 ns before the
       sampling edge), and the row early_settled holds the macro to that bound.
     - Flow slacks and the macro bench's early_settle_ns, as for R6-2.
   * - R7-4
     - Fire cycles now run back to back, so rblr (86 fF) must recover from one trial within one
       low phase; an incomplete recovery would make later trials see an earlier TRIP.
     - moderate
     - The macro bench prints rblr's lowest level at the rising edge of every fire cycle (row
       replica_recovered, at most 1% below VDD).
     - Macro bench: 0.0046% at tt, 0.025% at ss_cold, 0.0018% at ff_hot below VDD.
   * - R7-5
     - The search that ends at code 0 was read as leaving FIRE high and the arbiter released.
     - none
     - The built controller lowers FIRE and raises the arbiter reset on the edge that samples the
       check of code 0; the controller bench checks FIRE low after every search.
     - Controller bench, right code 0 and early at every code. No fault.

Implant rules of the drawn column pair
--------------------------------------

The drawn column pair is held to the kit's implant enclosure rules, which the kit's KLayout deck on
this machine does not hold.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - R8-1
     - nsd.5a (nsdm encloses the diffusion and tap that it dopes by 0.125 um): with the right
       ptap's psdm over the whole tap row, the C diffusion of the bit cell over the bottom and the
       middle tap row has 0.105 um of nsdm below it; four markers, in column 0 and the replica.
     - moderate
     - The right ptap's psdm stops 0.125 um over the tap and nsdm fills the strip above it; the
       top tap row is mirrored, so that strip never lies alone at the array's edge
       (doc/notes/tap-row-implants.md). The extraction is the same, byte for byte, with the psdm over the whole row and without.
     - scripts/implant_rules.py in make test: no nsd.5a or psd.5a marker on the drawing, and the
       planted fault tests/faults/tap_implant.patch gives the four markers.
       signoff run signoff/colpair.toml --only drawn: DRC clean, LVS match. Met.
