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
