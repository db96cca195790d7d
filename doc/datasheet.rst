Levwake datasheet
=================

Levwake is a 16-word by 16-bit 8T SRAM macro in SKY130 (sky130A, nfet_01v8 and pfet_01v8) for
trim and sequencing words beside a buck converter's power stage. It runs from 1.62 to 1.98 V over
a junction range of -40 to 125 C with a clock of up to 50 MHz. The read path senses a
single-ended read bitline with a skewed inverter and captures it on the rising edge of a sense
enable SE that a replica column times. The timing is calibrated at every wake, so the sense
enable follows the process, the supply and the local temperature that the power stage sets.

Each figure in this datasheet names the run that made it and says whether it comes from the
model, the schematic or the extracted layout. "Extracted" means that column 0 and the replica
column are the capacitance-only extraction of the drawn cell levwake_colpair and the rest of the
macro is schematic with estimated wire loads. The runs are listed under Sign-off.

Block diagram
-------------

::

  CLK CE WE A[3:0]                          D[15:0]
        |                                     |
  +-----v-------------+               +-------v-----------+
  | predecoder        |--RWL[15:0]--->| write drivers x16 |
  | wordline drivers  |--WWL[15:0]--->+-------+-----------+
  | timing wordline   |--TWL--+               | WBL, WBLB
  +-------------------+       |       +-------v-----------+-------------+
                              |       | 8T array 16 x 16  | replica     |
                              |       |                   | column      |
                              |       +-------+-----------+------+------+
                              |               | RBL x16          | RBLR
                              |       +-------v-----------+ +----v------+
                              |       | precharge, sense, | | replica   |
                              |       | SE flop, Q x16    | | sense     |
                              |       +-------^-----------+ +----+------+
                              |               | SE               | TRIP
                       +------v------+        |            +-----v-----+
            CODE[3:0]->| delay line  |--------+----------->| arbiter   |--EARLY-->
                       | + starving  |                     +-----------+
                       | bank        |         controller (SystemVerilog):
                       +-------------+         WAKE, EARLY -> CODE, FIRE, READY, FAULT

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - CLK
     - input
     - up to 50 MHz; the high phase accesses, the low phase precharges; may stop at either level
       in sleep
   * - WAKE
     - input
     - asynchronous; low resets the controller and the arbiter and puts the macro to sleep; its
       rising edge starts a calibration; must be low while VDD ramps and, once low, stay low
       through at least one falling CLK edge
   * - READY
     - output
     - high once the calibration has ended; accesses before it are ignored
   * - FAULT
     - output
     - the search found no code with a guard step below it
   * - CE, WE
     - input
     - access enable and write enable
   * - A[3:0]
     - input
     - word address
   * - D[15:0]
     - input
     - write data
   * - Q[15:0]
     - output
     - read data, held from one read's SE to the next, across calibration and sleep
   * - CODE[3:0]
     - output
     - calibrated delay code, for test and for the model

CE, WE, A and D must be stable from 1 ns before the rising clock edge to 1 ns after the falling
edge.

Operation
---------

Wake and calibration
~~~~~~~~~~~~~~~~~~~~

WAKE rising releases the controller's reset through a two-flop synchroniser. The controller then
runs a successive-approximation search over the 4-bit delay code, most significant bit first, one
clock cycle a step. FIRE rises on the third falling clock edge after WAKE and stays high through
the four trials. In each high phase with FIRE high the timing wordline TWL rises with the clock
and starts the four firing cells of the replica column and the current-starved delay line
together, and the arbiter decides whether the line's SE or the replica's TRIP came first. A
higher code starves the line less, so SE comes earlier. At the falling edge that ends the cycle
the controller takes the arbiter's decision: a trial whose SE came before TRIP (early) clears the
bit under trial, and the next trial code is set for the next cycle. After the fourth trial FIRE
falls, and one cycle later the controller lowers the code by one guard step, so SE comes one step
after TRIP, and raises READY: on the 8th falling edge after WAKE. Column SE is gated off while
READY is low, so calibration leaves Q unchanged. The replica's firing cells conduct only while
FIRE is high, so the replica bitline stays precharged in reads.

A search that ends at code 0 fires code 0 once more in the next cycle but one. If that trial is
late, READY and FAULT rise with code 0 (on the 10th falling edge); if it is early, READY stays low
and FAULT rises. A replica slower than the line at every code is early at every trial, so the
search ends at code 0 and FAULT rises. A replica faster than the line at every code is late at
every trial and gives code 14 with no FAULT, which only the benches' search_in_range figure shows.

Reads are guaranteed only with READY high and FAULT low. With both high the code sits at 0 with
no guard step below it, so SE can come before a selected bitline has crossed the sense trip
point, and the words read are not guaranteed. The benches count every bit read with FAULT high
as wrong. The system should treat FAULT as a failed wake: lower WAKE, raise it again for a new
calibration, and leave the stored words unused until a wake ends with FAULT low.

The first read follows READY in the next cycle: 168 to 170 ns after WAKE at 50 MHz in the macro
bench, where WAKE rises 3 ns after a falling edge.

Read
~~~~

A read (CE high, WE low) raises one read wordline and TWL in the high phase. A cell holding 0
discharges its precharged read bitline through its two-transistor read stack, the skewed inverter
switches, and SE captures the inverter's output in the column's flop. TWL also starts the delay
line, so SE is timed from wordline arrival at the calibrated code. The falling clock edge ends
the access and precharge restores the bitlines once TWL has fallen.

Write
~~~~~

A write (CE and WE high) raises the selected row's write wordline in the high phase while the
16 tri-state drivers drive WBL and WBLB. The drivers stay enabled until the write wordline has
fallen.

Sleep
~~~~~

Stop the clock at either level, then lower WAKE. Every wordline is low, the write drivers are
tri-stated, and the read bitlines stay precharged whatever level the clock stopped at. Q keeps
the last word read. The next WAKE runs a new calibration.

Timing and electrical characteristics
-------------------------------------

All figures at the five sign-off corners. Process, supply and temperature of each:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD (V)
     - temperature (C)
     - res, cap
   * - tt
     - tt
     - 1.80
     - 25
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -40
     - high
   * - ff_hot
     - ff
     - 1.98
     - 125
     - low
   * - sf_cold
     - sf
     - 1.62
     - -40
     - typical
   * - fs_hot
     - fs
     - 1.62
     - 125
     - typical

Every figure in the table below is from the clean-clone CI run of 2026-12-25 (`bash .ci/run`,
empty HOME, at the commit that read the slice's search end from its waveform in the model bench),
on the extracted column pair unless the last column says otherwise. The slice is the colpair
configuration's. The hold cases of the write_hold bench run at the crossings outside CI (`make
crossings`), which were not rerun on this tree.

.. list-table::
   :header-rows: 1
   :widths: 34 14 8 8 8 8 8 12

   * - parameter
     - limit
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - bench
   * - read access, CLK to Q (ns)
     - at most 7 (4 at tt, stretch)
     - 1.70
     - 2.84
     - 1.22
     - 2.26
     - 2.19
     - macro
   * - read access of the drawn column, CLK to Q (ns)
     - at most 7
     - 1.71
     - 2.84
     - 1.22
     - 2.24
     - 2.19
     - slice
   * - CLK to SE, calibrated (ns)
     - 
     - 1.38
     - 2.31
     - 0.98
     - 1.81
     - 1.79
     - macro
   * - wake to first valid read (ns)
     - at most 1000 (260, stretch)
     - 168.7
     - 169.9
     - 168.2
     - 169.3
     - 169.2
     - macro
   * - bits read back right, two wakes
     - 512 or more, 0 errors
     - 544, 0
     - 544, 0
     - 544, 0
     - 544, 0
     - 544, 0
     - macro
   * - bits wrong with CE, WE, A and D valid only from 1 ns before the rising edge to 1 ns after
       the falling edge
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - macro
   * - setup and hold of those inputs at the pins (ns)
     - 
     - 0.86, 0.97
     - 0.82, 0.93
     - 0.87, 0.98
     - 0.82, 0.93
     - 0.87, 0.99
     - macro
   * - calibrated code, both searches
     - 2 to 13
     - 4
     - 3
     - 4
     - 4
     - 4
     - macro
   * - calibrated code of the slice
     - 
     - 4
     - 3
     - 4
     - 5
     - 4
     - slice
   * - TRIP time in the last fire cycle over the column's crossing time in a read
     - at least 1.5
     - 1.66
     - 1.67
     - 1.61
     - 1.70
     - 1.59
     - slice
   * - EARLY settled before the falling edge that samples it (ns)
     - at least 4.5 at ss_cold
     - 8.19
     - 7.03
     - 8.67
     - 6.91
     - 7.67
     - macro
   * - EARLY held after that edge (ns)
     - at least 0.35 at ff_hot
     - 0.91
     - 0.84
     - 0.70
     - 1.19
     - 1.14
     - macro
   * - CODE settled before the next TWL, at the macro's pins (ns)
     - 
     - 10.38
     - 10.72
     - 10.22
     - 10.65
     - 10.51
     - macro
   * - replica bitline below VDD at a fire cycle's rising edge, in reads (%)
     - at most 1, at most 1
     - 0.005, 0.68
     - 0.025, 0.62
     - 0.002, 0.59
     - 0.018, 0.58
     - 0.001, 0.69
     - macro
   * - read margin, no mismatch (mV)
     - 
     - 799
     - 692
     - 883
     - 639
     - 718
     - slice
   * - read margin, mean minus 3 sigma of 30 samples (mV)
     - at least 120
     - 
     - 
     - 748
     - 
     - 
     - margin
   * - highest wordline runt in a low phase (% of VDD)
     - at most 10 at ss_cold
     - 1.6
     - 1.2
     - 2.3
     - 1.2
     - 2.4
     - macro
   * - write drivers off, earliest, and the written WWL closed, latest, after the falling edge (ns)
     - 
     - 0.68, 0.60
     - 1.04, 0.85
     - 0.51, 0.49
     - 0.96, 0.75
     - 0.78, 0.77
     - macro
   * - standby current, clock stopped low (uA)
     - at most 10 (2, stretch)
     - 
     - 
     - 1.89
     - 
     - 
     - standby, schematic controller cells
   * - standby current, clock stopped high, mean over 2 s (uA)
     - at most 10
     - 
     - 0.0004
     - 4.15
     - 0.0003
     - 1.84
     - standby_high
   * - read energy, all-zero word (pJ)
     - at most 5 (3.5, stretch)
     - 3.88
     - 
     - 
     - 
     - 
     - energy

The macro is simulated with a 20 ns clock of equal high and low phases only, so 10 ns is the
shortest high and low phase that has been shown to work. Q drives the D pin of a
sky130_fd_sc_hd__dfxtp_1 and 20 fF of route in every figure above. WAKE is low for one falling
CLK edge at power-up and for two in the aborted wake, the shortest times simulated. The write
drivers turn off after the written WWL has closed at every corner, by 0.01 to 0.21 ns, so the
bitlines hold the written levels while WWL falls.

The standby figures are the whole macro's supply current with the controller as its mapping onto
sky130_fd_sc_hd cells from the kit's SPICE, held asleep. With the clock stopped high the read
bitlines stay within 0.034 mV of VDD over 2 s of sleep at every corner.

Over the 30 mismatch samples at ff_hot the margin's mean is 856.2 mV and its sigma 35.9 mV (zero
gap 872.8 mV with a sigma of 53.8 mV, leaking one 883.0 mV with 5.9 mV, sense trip point sigma
5.9 mV), and the samples searched codes 3 to 6. Their replica_ratio is 1.442 at least and 1.62 on
average; the row is judged without mismatch.

The controller (stock OpenROAD flow, sky130_fd_sc_hd, 50 MHz) routes with no violation. Its worst
slack with a 5% derate is 0.562 ns at the slow corner and 0.174 ns at the fast corner, both hold
on the WAKE synchroniser (ctrl_flow). EARLY enters the controller's search flops straight from the
arbiter. The constraints take it as settled 4.5 ns before the sampling edge and held 0.35 ns after
it, the macro bench's rows above hold the macro to those bounds, and the flow leaves 2.75 ns of
setup slack at the slow corner and 0.40 ns of hold slack at the fast corner on them. CODE leaves
the controller 2.11 ns after its falling edge at the slow corner, against the 10.2 to 10.7 ns
that the macro bench's CODE has before the next TWL behind a 0.2 ns bridge.

.. image:: datasheet/timing_diagram.png

The timing diagram is drawn from the macro bench's waveform at tt (`signoff sim
signoff/levwake.toml macro --corner tt`, extracted column pair, `python3 scripts/plot_timing.py`).
On the left WAKE rises 3 ns after a falling edge, FIRE follows on the third falling edge, the four
trials run in consecutive cycles at codes 8, 4, 6 and 5 with EARLY high after the first and the
third, and READY rises one cycle after the last with the guarded code 4. On the right is a read
of row 1, with TWL, the row's RWL, SE and one changing bit of Q.

Calibration and thermal coverage
--------------------------------

The calibration holds SE one guard step after the replica's TRIP. The replica's four firing cells
discharge a bitline of 1.59 to 1.67 columns' capacitance each (alpha, the replica's discharge
capacitance over the selected column's, model bench), above the 1.5 that the plan set for the
load. In time the replica's TRIP in the search's last fire cycle comes 1.59 to 1.70 times later
after its TWL than a selected column's sense output in a read (replica_ratio, at least 1.5). The
guard step adds one step of the delay line, 2 to 4% of the calibrated delay.

The timing model (levwake/model.py) predicts the same code from block simulations at each corner.
TRIP is computed from its parts, t_WL + alpha C_RBL (VDD - V_trip) / (d I_cell) + t_inv, each
measured in a block run of its own, and no term is read back from the replica's crossing in the
race. The equations and the runs behind each term are in doc/design.rst (Timing model). The
figures below are from the model bench in the CI run (model from the block simulations,
transistors from the margin deck's slice with no mismatch, both on the extracted column pair).
Each run also calibrates at the other end of the junction range (-40 C for the hot corners,
125 C for the cold ones), and the model's code equals the slice's at all ten points.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - calibrated code, model
     - 4
     - 3
     - 4
     - 4
     - 4
   * - calibrated code, transistors (the model bench's slice)
     - 4
     - 3
     - 4
     - 4
     - 4
   * - code at the other end of the junction range, model and transistors
     - 4 (125 C)
     - 3 (125 C)
     - 4 (-40 C)
     - 5 (125 C)
     - 3 (-40 C)
   * - TWL to SE at the arbiter at the slice's code, model (ps)
     - 844
     - 1445
     - 584
     - 1013
     - 1167
   * - the same, transistors (ps)
     - 848
     - 1440
     - 586
     - 1016
     - 1169
   * - model against transistors (%)
     - 0.49
     - 0.32
     - 0.42
     - 0.28
     - 0.15
   * - SE less TRIP at the model's right code, one above the calibrated code, model (ps)
     - 4.5
     - 38.1
     - 13.5
     - 28.9
     - 2.3
   * - SE less TRIP at the next code, the first early trial, model (ps)
     - -21.8
     - -13.2
     - -3.8
     - -0.2
     - -35.9
   * - the model's own error (ps)
     - 9.2
     - 11.7
     - 6.4
     - 11.4
     - 14.2
   * - tie flagged, at the corner and at the other end
     - yes, yes
     - no, yes
     - yes, yes
     - yes, yes
     - yes, no
   * - continuous right code at the corner, model
     - 5.16
     - 4.73
     - 5.77
     - 5.99
     - 5.06
   * - right code at -40 / 25 / 125 C, model
     - 4 / 5 / 5
     - 4 / 4 / 4
     - 5 / 5 / 5
     - 5 / 6 / 6
     - 4 / 4 / 5
   * - drift of the right code at the corner (codes per K), model
     - 0.0017
     - 0.0027
     - 0.0026
     - 0.0027
     - 0.0035
   * - heating that one guard step covers from any calibration temperature (K), model
     - 165
     - 165
     - 165
     - 165
     - 165

The right code is the largest code whose trial is late; the search then lowers it by the guard
step to the calibrated code, whose SE less TRIP is one step of the line more. The model's error is
its TRIP against the race deck's at codes 0 and 15 plus the line equation's largest departure from
the line alone over the 16 codes. A tie means that the model's SE less TRIP at its right code or
at the next code is within that error, so the model cannot tell that trial's answer from the
transistors' with certainty, and its code may differ from theirs by one. The covered heating is
taken from the model's continuous right code and does not depend on the tie. At
sf_cold the first early trial is 0.2 ps from a late one in the model and within a picosecond in
the race itself; two runs of the same slice deck took it differently (doc/notes/model-line-sf-cold.md).

The local rise of the macro is Delta T = R_th P_stage, with R_th the thermal coupling resistance
from the power stage. Between two wakes the right code moves by the drift times R_th times the
change of P_stage, and the code held from the earlier wake stays safe (SE after TRIP) while that
rise stays under the covered heating above. At every corner the model's right code moves by at
most one step over the whole junction range, so one guard step covers any heating from -40 to
125 C. For example, with R_th = 20 K/W a change of 1 W moves the code by 0.07 codes at fs_hot.

Thermal check on transistors (thermal bench, CI run, ff process at 1.98 V): the slice
calibrated at -40 C, then read at 125 C with that code held.

.. list-table::
   :header-rows: 1

   * - figure
     - transistors
     - model
   * - code calibrated at -40 C
     - 4
     - 4
   * - selected-zero gap at 125 C (mV)
     - 904.9
     - 1020.0
   * - leaking-one gap at 125 C (mV)
     - 882.4
     - 829.1
   * - margin of 120 mV met
     - yes
     - yes

The model predicts pass where the transistors pass. Its zero gap is 115 mV high, mostly
because its block run reads row 0, whose read wordline rises ahead of TWL, where the slice reads
row 10, the latest (doc/notes/model-zero-gap.md). Its one gap is 53 mV low because the
slice's unselected bitline is lifted above VDD at SE by the rising read wordline through the
read-access devices' overlap capacitance, which the model leaves out.

Layout
------

Column 0 and the replica column are drawn as one cell, levwake_colpair, by scripts/draw_colpair.py
with the bit cell under the kit's ordinary logic rules. The cell holds column 0's 16 cells with
a dummy cell at each end, its precharge and skewed inverter, and the replica: 18 forced cells of
which four fire on TWL while their lower read gates are on the firing line, its precharge and
skewed inverter, five load columns of 16 read ports
with an off precharge and a sense-inverter copy each, and three trim columns of 16 read ports.
Each load and trim column reaches the replica's strap on a stub of its own. The replica lies
against column 0 with the same orientation, pitch and metal, and the well ties repeat at the
same rows in every column.

RWL and WWL run as continuous metal3 tracks over all ten columns, so every read bitline carries
the 32 wordline crossings that it will have in the array. TWL runs on metal4 over the replica's
vdd rail with vias down at the four firing rows, and the replica's write-bitline track beside
rblr is a vss shield. The firing line, driven from FIRE by a copy of a row's read driver, runs on
metal4 at the replica's right edge and reaches the four firing cells' lower read gates through
metal3, metal2 and metal1 stubs. It couples 0.67 fF to rblr and 3.16 fF to TWL, and is static
through a search. The extracted couplings of rbl and rblr to their switching neighbours are in
the README.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - levwake_colpair area
     - 1175.5 um2
   * - bit cell
     - 4.46 by 2.25 um
   * - Magic DRC, KLayout DRC
     - clean
   * - implant enclosure nsd.5a, psd.5a (scripts/implant_rules.py)
     - no marker
   * - netgen LVS
     - match

.. image:: levwake_colpair_layout.png

The other 15 columns, the periphery and the controller are not drawn. The controller goes through
the stock OpenROAD flow on its own (about 55 by 55 um, 107 cells of sky130_fd_sc_hd) and is not
placed beside the array.

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - view
     - what exists
     - where
   * - SPICE netlist
     - every block as a transistor subcircuit of nfet_01v8 and pfet_01v8, and levwake_macro as
       the level above; wire loads of the undrawn nets are estimates
     - netlist/
   * - controller RTL
     - synthesisable SystemVerilog, its cosimulation top, and its mapping onto sky130_fd_sc_hd
       cells for the standby benches
     - rtl/, built by `make cosim` and `make ctrl-cells`
   * - layout of levwake_colpair
     - GDS written by scripts/draw_colpair.py, with its capacitance-only extraction made by signoff
     - build/layout/ (`make layout`), not committed
   * - controller hard block
     - the stock OpenROAD flow's routed database, GDS and SPEF, routed alone
     - build/ctrl_flow/ (`make ctrl-flow`), not committed
   * - macro GDS, LEF abstract, behavioural Verilog model
     - not made yet; they come with the macro's assembly
     -
   * - Liberty timing
     - none planned for now: the sign-off's arc check simulates the whole macro at every arc, a
       whole-macro run of about 20 CPU minutes each, so a Liberty view waits until its
       characterisation can run outside CI
     -

Sign-off
--------

The macro is judged by `signoff` in two configurations, run whole by `make check`, the README's
test command, in CI:

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - configuration
     - what it judges
     - verdict in the CI run
   * - signoff/colpair.toml
     - the drawn column pair: Magic and KLayout DRC (the kit's deck here, which holds no implant
       enclosure rule; nsd.5a and psd.5a are checked by scripts/implant_rules.py in make test),
       netgen LVS, extraction, and the slice bench on
       the extraction at the five corners (read access, replica_ratio, search_in_range, wrong
       reads); four planted faults
     - SIGNOFF PASS
   * - signoff/levwake.toml
     - the whole macro with the extracted column pair, at the five corners: macro, margin (30
       mismatch samples at ff_hot), standby, standby_high, energy, model and thermal benches, the
       controller's testbench, reset test and flow; two planted faults
     - SIGNOFF PASS

The runs behind the figures:

* CI run: `bash .ci/run` in a clean clone with an empty HOME on 2026-12-25, at the commit that
  read the slice's search end from its waveform in the model bench. Its wall time was 72 minutes
  (4293 s), with other simulations of this work beside it for part of the run. Its logs, copied
  to build/signoff/ci_levwake and build/signoff/ci_colpair, are collected in
  doc/datasheet/figures.csv by scripts/collect_figures.py, and the plots are drawn from that file
  by scripts/plot_datasheet.py (`make datasheet-figures`).
* The timing diagram: `signoff sim signoff/levwake.toml macro --corner tt` on the same tree,
  drawn by scripts/plot_timing.py.
* The margin at ff, 1.98 V and -40 C was last run on the landing before this one (846.2 mV at
  code 4) and was not rerun here.

.. image:: datasheet/delay_code.png

.. image:: datasheet/code_temperature.png

.. image:: datasheet/margin_samples.png

What is not signed off:

* Only column 0 and the replica column are drawn and extracted. The other 15 columns, the
  predecoder, the wordline drivers, the write drivers, the delay line and the arbiter are
  schematic with estimated wire loads, and the macro has no layout of its own.
* The controller is routed alone by the stock flow, timed on the flow's one nominal extraction,
  and not placed beside the array. The stock flow's own LVS is not run.
* Mismatch is simulated only for the read margin, at ff_hot. The other rows are judged without
  mismatch.
* The crossing corners (ss and ff at 1.62 V and 125 C; ss_cold with res and cap low; ff_hot with
  res and cap high) were run once outside CI (`make crossings`, doc/design.rst, Crossings) and are
  not signed off.
* The thermal drift is checked on transistors at one point, ff at 1.98 V from -40 C to 125 C. The
  covered heating of the table above is the model's.
* ngspice simulates no device noise in a transient, so the sense path's noise is not included.
* The macro has no feedback amplifier and no self-biased block, so no stability or start-up row
  applies.
* No release is cut yet. signoff/pending lists the cells, the planted array fault, the modes and
  the variant of the plan that are not built yet. The release runs of both configurations have
  not been made on this tree.
