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
empty HOME, at the commit that added the design text on the wordline tracks and the model's
replica terms), on the extracted column pair unless the last column says otherwise. The hold
cases of the write_hold bench run at the crossings outside CI (`make crossings`).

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
     - 1.69
     - 2.81
     - 1.21
     - 2.21
     - 2.17
     - macro
   * - read access of the drawn column, CLK to Q (ns)
     - at most 7
     - 1.69
     - 2.81
     - 1.21
     - 2.21
     - 2.18
     - slice
   * - CLK to SE, calibrated (ns)
     -
     - 1.37
     - 2.28
     - 0.97
     - 1.76
     - 1.78
     - macro
   * - wake to first valid read (ns)
     - at most 1000
     - 348.7
     - 349.8
     - 348.2
     - 349.2
     - 349.2
     - macro
   * - bits read back right, two wakes
     - 512 or more, 0 errors
     - 624, 0
     - 624, 0
     - 624, 0
     - 624, 0
     - 624, 0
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
   * - calibrated code
     - 2 to 13
     - 4
     - 3
     - 4
     - 5
     - 4
     - macro and slice
   * - TRIP time over the column's crossing time
     - at least 1.45
     - 1.57
     - 1.60
     - 1.56
     - 1.63
     - 1.55
     - slice
   * - read margin, no mismatch (mV)
     -
     - 789
     - 689
     - 874
     - 636
     - 715
     - slice
   * - read margin, mean minus 3 sigma of 30 samples (mV)
     - at least 120
     -
     -
     - 729
     -
     -
     - margin
   * - highest wordline runt in a low phase (% of VDD)
     - at most 10
     - 1.7
     - 1.3
     - 2.3
     - 1.2
     - 2.4
     - macro
   * - standby current, clock stopped low (uA)
     - at most 10 (2, stretch)
     -
     -
     - 1.88
     -
     -
     - standby, schematic controller cells
   * - standby current, clock stopped high, mean over 2 s (uA)
     - at most 10
     -
     - 0.0004
     - 4.14
     - 0.0003
     - 1.84
     - standby_high
   * - read energy, all-zero word (pJ)
     - at most 5
     - 4.62
     -
     -
     -
     -
     - energy

The standby figures are the whole macro's supply current with the controller as its mapping onto
sky130_fd_sc_hd cells from the kit's SPICE, held asleep. With the clock stopped high the read
bitlines stay within 0.035 mV of VDD over 2 s of sleep at every corner.

Over the 30 mismatch samples at ff_hot the margin's mean is 847.7 mV and its sigma 39.5 mV (zero
gap 865.4 mV with a sigma of 59.0 mV, leaking one 878.6 mV with 6.0 mV, sense trip point sigma
5.9 mV), and the samples searched codes 2 to 6. Their replica_ratio is 1.459 at least and 1.577
on average. At ff, 1.98 V and -40 C, outside the sign-off corners, the margin without mismatch is
846.2 mV at code 4 (`signoff sim` margin --corner ff_hot --at temp=-40 --samples 0).

The controller (stock OpenROAD flow, sky130_fd_sc_hd, 50 MHz) routes with no violation. Its worst
slack with a 5% derate is 0.575 ns at the slow corner and 0.175 ns at the fast corner, both hold
on the WAKE synchroniser (ctrl_flow).

Calibration and thermal coverage
--------------------------------

The calibration holds SE one guard step after the replica's TRIP. The replica's four firing cells
discharge a bitline of 1.58 to 1.66 columns' capacitance each (alpha, the replica's discharge
capacitance over the selected column's, model bench), above the 1.5 that the plan set for the
load, because the wordline crossings drawn over every column slowed column 0 more than the
replica and three trim columns restored the timing ratio. In time the replica runs 1.55 to 1.63 times
later than a selected column's sense output (replica_ratio, at least 1.45). The guard step adds
one step of the delay line, 2 to 4% of the calibrated delay.

The timing model (levwake/model.py) predicts the same code from block simulations at each corner.
TRIP is computed from its parts, t_WL + alpha C_RBL (VDD - V_trip) / (d I_cell) + t_inv, each
measured in a block run of its own, and no term is read back from the replica's crossing in the
race. The equations and the runs behind each term are in doc/design.rst (Timing model). The
figures below are from the model bench in the CI run (model from the block simulations,
transistors from the margin deck's slice with no mismatch, both on the extracted column pair). Each run also calibrates at the other end of the junction range
(-40 C for the hot corners, 125 C for the cold ones), and the model's code equals the slice's at
all ten points.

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
     - 5
     - 4
   * - calibrated code, transistors
     - 4
     - 3
     - 4
     - 5
     - 4
   * - code at the other end of the junction range, model and transistors
     - 4 (125 C)
     - 3 (125 C)
     - 4 (-40 C)
     - 5 (125 C)
     - 3 (-40 C)
   * - TWL to SE at the arbiter at the slice's code, model (ps)
     - 836
     - 1431
     - 580
     - 973
     - 1157
   * - the same, transistors (ps)
     - 846
     - 1428
     - 586
     - 984
     - 1166
   * - model against transistors (%)
     - 1.14
     - 0.20
     - 1.11
     - 1.10
     - 0.81
   * - SE less TRIP at the calibrated code, model (ps)
     - 7.5
     - 41.7
     - 15.0
     - 5.0
     - 4.4
   * - continuous right code at the corner, model
     - 5.27
     - 4.80
     - 5.87
     - 6.19
     - 5.11
   * - right code at -40 / 25 / 125 C, model
     - 5 / 5 / 5
     - 4 / 4 / 4
     - 5 / 5 / 5
     - 6 / 6 / 6
     - 4 / 4 / 5
   * - drift of the right code at the corner (codes per K), model
     - 0.0013
     - 0.0026
     - 0.0026
     - 0.0024
     - 0.0034
   * - heating that one guard step covers from any calibration temperature (K), model
     - 165
     - 165
     - 165
     - 165
     - 165

The model's TRIP comes 1 to 8 ps before the race's (model bench in the CI run, codes 0 and 15
at the ten points), and the bench flags a decision closer than that error as a tie. At fs_hot and sf_cold the
SE less TRIP at the calibrated code is under 5 ps, so the model's code there rests on a margin
comparable with its own error. The code is still the slice's at every point. The remaining error
is TWL's sag while the replica bitline falls, which a block run with the bitline held cannot show
(doc/notes/model-replica-parts.md).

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
     - 885.5
     - 1002.3
   * - leaking-one gap at 125 C (mV)
     - 877.9
     - 829.1
   * - margin of 120 mV met
     - yes
     - yes

The model predicts pass where the transistors pass. Its zero gap is 117 mV high, mostly
because its block run reads row 0, whose read wordline rises ahead of TWL, where the slice reads
row 6, the latest (doc/notes/model-zero-gap.md). Its one gap is 49 mV low because the
slice's unselected bitline is lifted above VDD at SE by the rising read wordline through the
read-access devices' overlap capacitance, which the model leaves out.

Layout
------

Column 0 and the replica column are drawn as one cell, levwake_colpair, by scripts/draw_colpair.py
with the bit cell under the kit's ordinary logic rules. The cell holds column 0's 16 cells with
a dummy cell at each end, its precharge and skewed inverter, and the replica: 18 forced cells of
which four fire on TWL, its precharge and skewed inverter, five load columns of 16 read ports
with an off precharge and a sense-inverter copy each, and three trim columns of 16 read ports.
Each load and trim column reaches the replica's strap on a stub of its own. The replica lies
against column 0 with the same orientation, pitch and metal, and the well ties repeat at the
same rows in every column.

RWL and WWL run as continuous metal3 tracks over all ten columns, so every read bitline carries
the 32 wordline crossings that it will have in the array. TWL runs on metal4 over the replica's
vdd rail with vias down at the four firing rows, and the replica's write-bitline track beside
rblr is a vss shield. The extracted couplings of rbl and rblr to their switching neighbours are
in the README.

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
     - the drawn column pair: Magic and KLayout DRC, netgen LVS, extraction, and the slice bench on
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
  added the design text on the wordline tracks and the model's replica terms. Its wall time was
  53 minutes (3189 s). Its logs, copied to build/signoff/ci_levwake and build/signoff/ci_colpair,
  are collected in doc/datasheet/figures.csv by scripts/collect_figures.py, and the plots are
  drawn from that file by scripts/plot_datasheet.py (`make datasheet-figures`).
* The margin at ff, 1.98 V and -40 C: `signoff sim signoff/levwake.toml margin --corner ff_hot
  --at temp=-40 --samples 0` on the same drawing and delay line.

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
