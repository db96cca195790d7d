# Levwake

Levwake is a 16-word by 16-bit 8T SRAM macro in SKY130 (sky130A, nfet_01v8 and pfet_01v8 at
1.8 V) that holds trim and sequencing words beside a buck converter's power stage. Each word is
one row, so an access opens one full row and there is no column multiplexer. The read port of
every cell is a two-transistor stack onto a single-ended read bitline, sensed by a skewed inverter
and captured by a flop on the rising edge of the sense enable SE.

The sense timing is calibrated at every wake. A replica read column, whose four forced-zero cells
discharge about six and a half columns' worth of bitline, races a current-starved delay line whose starving bank
is set by a 4-bit code. A latch arbiter decides which edge came first, and a SystemVerilog
controller runs a successive-approximation search on the code, one clock cycle a step, lowers
the result by one guard step and only then raises READY. The replica's firing cells conduct only
during the search, so the replica bitline rests precharged in reads. The replica, the columns and the delay line's final stage are
made of the same devices, so the calibrated timing follows process, supply and the local
temperature that the power stage sets.

## Block diagram

```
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
```

## Results

The datasheet is doc/datasheet.rst, with its plots in doc/datasheet/.

Column 0 and the replica column are drawn (levwake_colpair, 1175.5 um2), with RWL and WWL as
continuous metal3 tracks over every column and TWL on a metal4 track of its own, clean in Magic's
and the kit's KLayout DRC and matching in netgen LVS. Every bench simulates the capacitance-only
extraction of that cell with the rest of the macro as schematic: transistor netlists of this
repository with estimated wire loads. The controller is cosimulated (Verilator in d_cosim) in the
macro, margin, write_hold, energy, model and thermal benches, and simulated as its Yosys mapping
onto sky130_fd_sc_hd cells in the two standby benches.

Every figure below is extracted and comes from one clean-clone CI run (`bash .ci/run`, empty
HOME) on 2026-12-25 at the commit that added the design text on the wordline tracks and the
model's replica terms, with other simulations of this work idle beside it.

| figure | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | bench |
|---|---|---|---|---|---|---|---|
| bits read back right after a wake | at least 512 | 624 | 624 | 624 | 624 | 624 | macro |
| bit errors | 0 | 0 | 0 | 0 | 0 | 0 | macro |
| bits wrong with inputs valid only 1 ns before the rising and after the falling edge | 0 | 0 | 0 | 0 | 0 | 0 | macro |
| read access, CLK to Q (ns) | at most 7 (stretch 4 at tt) | 1.69 | 2.81 | 1.21 | 2.21 | 2.17 | macro |
| read access of the drawn column, CLK to Q (ns) | at most 7 | 1.69 | 2.81 | 1.21 | 2.21 | 2.18 | slice (colpair) |
| TRIP time over the column's crossing time | at least 1.45 | 1.566 | 1.604 | 1.559 | 1.625 | 1.554 | slice (colpair) |
| wake to first valid read (ns) | at most 1000 | 348.7 | 349.8 | 348.2 | 349.2 | 349.2 | macro |
| calibrated code, macro, slice and model alike | 2 to 13 (plan) | 4 | 3 | 4 | 5 | 4 | macro, slice, model |
| every search's bit trials saw an early and a late answer | 1 | 1 | 1 | 1 | 1 | 1 | macro, slice |
| completed searches, two wakes | 2 | 2 | 2 | 2 | 2 | 2 | macro |
| read margin, one plain run, no mismatch (mV) | | 789 | 689 | 874 | 636 | 715 | slice (colpair) |
| read margin, mean minus 3 sigma of 30 mismatch samples (mV) | at least 120 | | | 729 | | | margin |
| highest wordline runt in a low phase (% of VDD) | at most 10 | 1.7 | 1.3 | 2.3 | 1.2 | 2.4 | macro |
| standby leakage, clock stopped low (uA) | at most 10 (stretch 2) | | | 1.88 | | | standby |
| standby leakage, clock stopped high, mean over 2 s (uA) | at most 10 | | 0.0004 | 4.14 | 0.0003 | 1.84 | standby_high |
| lowest read bitline below VDD after 2 s, clock high (mV) | at most 50 | | 0.0004 | 0.035 | 0 | 0.004 | standby_high |
| read energy, all-zero word (pJ) | at most 5 | 4.62 | | | | | energy |
| model against transistors, calibrated SE delay at the slice's code (%) | at most 10 | 1.14 | 0.20 | 1.11 | 1.10 | 0.81 | model |
| model's code less the slice's, at the corner and at the other end of the junction range | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | model |
| delay line monotonic over the 16 codes | 1 | 1 | 1 | 1 | 1 | 1 | model |
| heating that one guard step covers (K, model) | | 165 | 165 | 165 | 165 | 165 | model |
| thermal: margin met at 125 C with the code held from -40 C, slice and model agree | 1 | | | 1 | | | thermal |
| controller testbench failures | 0 | 0 | | | | | ctrl_bench |
| controller output bits unknown after reset | 0 | 0 | | | | | ctrl_reset |
| controller routing, DRC and antenna violations | 0 | 0 | | | | | ctrl_flow |
| controller worst slack, slow and fast, 5% derate (ns) | at least 0 | 0.575 / 0.175 | | | | | ctrl_flow |

The model's code is the slice's at all ten points, with TRIP computed from its parts (doc/design.rst,
Timing model). The 30 mismatch samples at ff_hot searched codes 2 to 6, every search stayed in
range and no read was wrong. The margin's mean was 847.7 mV with a sigma of 39.5 mV (zero gap
865.4 mV, sigma 59.0 mV; one gap 878.6 mV, sigma 6.0 mV; trip-point sigma 5.9 mV). Over the same
samples replica_ratio was 1.459 at least and 1.577 on average, against 1.559 in the plain run at
ff_hot; it is a figure there, and its row is judged without mismatch.

At ff, 1.98 V and -40 C, which is not a sign-off corner, the margin bench gives a margin of
846.2 mV (trip point 948.1 mV, code 4) without mismatch (`signoff sim signoff/levwake.toml margin
--corner ff_hot --at temp=-40 --samples 0`, extracted column pair, run on the same drawing and
delay line before the last changes to the model and the figure scripts, which the margin deck's
simulation does not use).

Verdicts of that run: signoff/colpair.toml SIGNOFF PASS; signoff/levwake.toml SIGNOFF PASS.
signoff/pending lists only the cells, the planted array fault, the modes and the variant of the
plan that are not built yet. The release runs have not been made on this tree.

Six planted faults are caught in the same run. In the column pair: firing cells drawn with the
read-stack gate on q fail LVS; one load column's read stack left out of the drawing alone fails
LVS (508 devices in the layout against 510); a replica whose five load columns are left out of
both the drawing and the schematic matches in LVS but fails replica_ratio at every corner (0.843
to 0.958); one load column left out of both fails replica_ratio at two corners (1.426 at fs_hot).
In the macro: a starving bank whose most significant device is one unit fails model_code_tt (the
model's code 4 below the slice's, and the line is no longer monotonic); a controller that skips
the guard step fails its testbench (1802 failures). The drawn nets' capacitances against the
estimates they replace (`signoff run signoff/colpair.toml`, pex, sums of Magic's capacitors):

| net | extracted (fF) | before the wordline tracks (fF) | schematic estimate (fF) |
|---|---|---|---|
| rbl | 13.2 | 10.6 | 8 |
| wbl | 13.7 | 12.2 | 8 |
| wblb | 8.6 | 6.9 | 8 |
| rblr | 86.1 | 49.4 | 48 (six columns) |

The coupling of the two read bitlines to every switching net beside them, from the same
extraction (`python3 scripts/colpair_coupling.py`, nets under 0.05 fF summed):

| net | rbl (fF) | rblr (fF) |
|---|---|---|
| twl | 0.017 | 0.773 (4.003 before TWL's own track) |
| rwl0 to rwl15, sum | 2.633 (0.168 at most each) | 7.301 (0.718 at most, rwl0) |
| wwl0 to wwl15, sum | 1.253 (0.083 at most each) | 7.068 (0.491 at most) |
| wbl, wblb | 4.485, 0.626 | 0, 0.054 |
| pcb | 0.099 | 0.101 |
| so, trip | 0.103, 0.052 | 0, 0.100 |
| rbl to rblr | 0.128 | 0.128 |
| ld0 to ld4 | 0 | 0.157 to 0.159 each |
| vss, vdd | 2.077, 1.236 | 44.329, 23.886 |

What is left between rblr and TWL is the four firing cells' own wordline crossings, which a real
column has for its selected row. The rest of rblr's capacitance is the read ports' junctions, the
sense-gate copies and the wire of nine columns.

CI took 53 minutes (3189 s of wall time, `/usr/bin/time -v` around `bash .ci/run`) on this
8-core machine with nothing else running, inside the 60-minute aim, and 242 CPU minutes (14295 s
user and 205 s system), over the aim of about 220. On a machine of 2 cores that is about two
hours, at CI's limit there. A second clean-clone run on the final tree (`bash .ci/run` in a fresh
clone of main with an empty HOME, with no simulated file changed since the first) also ended
SIGNOFF PASS for both configurations, in 60 minutes (3609 s) and 257 CPU minutes (15223 s user
and 210 s system), so the wall time sits at the 60-minute aim rather than safely under it. The
phases of the first run:

| phase | wall (min) | what ran |
|---|---|---|
| build and tests | 0.5 | cosimulation library, kit-cell mapping, drawing, 304 tests |
| colpair | 20.3, beside the macro runs | DRC, LVS, extraction, slice at five corners (7.8 min), four faults (12.4 min) |
| macro | 22.6 | the five macro runs side by side |
| the rest | 23.6 | 31 margin runs, model at five corners, thermal, standby, standby_high at four corners, energy, controller checks |
| faults | 6.4 | starving bank (model at tt) and the skipped guard step |

signoff/levwake.toml ran at -j 5 from the 23 GB available and signoff/colpair.toml beside it on
one job. The longest bench is the macro bench: 18.6 to 22.8 CPU minutes a corner and 3.1 GB peak
(`signoff sim` macro at tt, ss_cold and ff_hot with other simulations beside it, extracted column
pair), and its five corners took 20 to 23 minutes of wall time side by side in the CI run. The CPU minutes of each bench are in doc/design.rst (Simulation time). The model bench
now takes 7.4 to 8.1 CPU minutes a corner, against 3 to 3.5 before, for the held read, the
replica's discharge deck and the cell's gate sweep behind its replica terms, and the column
pair's two replica faults rerun the slice at five corners each; these two are most of the excess
over the CPU aim.

The macro has no feedback amplifier and no self-biased block. The starving bank is switched by
CODE and nothing is biased by a loop, so no stability or start-up row applies.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | up to 50 MHz; the high phase accesses, the low phase precharges; may stop at either level in sleep |
| WAKE | input | asynchronous; low resets the controller and puts the macro to sleep; its rising edge starts calibration; low through power-up |
| READY | output | high once calibration has finished; accesses before it are ignored |
| FAULT | output | the search found no code with a guard step below it |
| CE, WE | input | access enable and write enable, stable through the high phase |
| A[3:0] | input | word address, stable through the high phase |
| D[15:0] | input | write data, stable through the high phase |
| Q[15:0] | output | read data, held from one read's SE to the next, across calibration and sleep |
| CODE[3:0] | output | calibrated delay code, for test and for the model |

Setup and hold of CE, WE, A and D are 1 ns before the rising and after the falling clock edge.

## Layout of the repository

| folder | contents |
|---|---|
| netlist/ | one subcircuit a block; levwake_column, levwake_macro and levwake_slice are typed out by scripts/gen_netlists.py, levwake_colpair by scripts/gen_colpair.py |
| rtl/ | the controller and its cosimulation top |
| flow/ | the controller's configuration and constraints for the stock OpenROAD flow |
| bench/ | ngspice decks, the controller bridge, the bench harness, the generated stimulus, the crossing corners and the energy split by block group; bench/model/ holds the timing model's block decks and bench/ctrl/ the controller's testbench and reset test |
| levwake/ | the Python package: stimulus generator, the access-time, pattern, margin, wordline and energy extractors, the timing model and its model and thermal benches |
| scripts/ | sizing sweeps over the kit's models, the netlist generators, the column pair's drawing, plot and coupling table, the controller's kit-cell mapping and flow script, the energy split's macro variant, and the datasheet's figure collector, plots and timing diagram |
| tables/ | sizing tables written by scripts/table_*.py |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| tests/ | extractor and generator tests, their stored cases, and the planted faults |
| doc/ | the datasheet and its plots, design notes, the design review table, the notes on design failures and the layout plot |

## Use

The build needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys with the
sky130_fd_sc_hd Liberty, OpenROAD with the stock flow under $FLOW_HOME, Magic, netgen, KLayout,
the sky130A kit under $PDK_ROOT, and `signoff` on PATH. The Python packages (numpy, gdstk for the
layout script, matplotlib for the plots and pytest for the tests) are installed with

    make setup

The main job runs the whole macro on transistors with the cosimulated controller at the typical
corner:

    make macro-tt

It first checks that 4 GB of memory is available and stops with "not enough memory" when it is
not, because the run holds 3.1 GB from its first step and a run killed out of memory says only
"ngspice: exit code -9". Wait for other simulations to end and start it again.

`make test` runs the extractor and generator tests. `make check` is the CI job: the build, the
tests and the whole sign-off of both configurations, signoff/colpair.toml (the drawn column pair:
DRC, LVS, extraction and the slice bench on the extraction at every corner) and
signoff/levwake.toml (the whole macro with the extracted column pair). It is too long for daily
work. It takes one sign-off job for every 4 GB of memory available, at most five and no more than
the cores, runs the column pair beside them when 1.5 GB is left over, and stops with the same
message when less than 4 GB is available.

`signoff` judges every row of the locked limits over the corners and prints a verdict as its last
line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which is the list of what is not met or not built yet.

| command | runs | CPU time | peak memory |
|---|---|---|---|
| make setup | pip install of the four packages | 2 s with the packages present | 0.1 GB |
| make build | the controller's cosimulation library and kit-cell mapping, the column pair's drawing | 14 s | 0.3 GB |
| make test | the Python tests | 27 s | 0.1 GB |
| make macro-tt | the macro bench at tt | 20 to 23 min | 3.4 GB |
| make check | build, tests and both sign-off configurations | 242 min (53 min of wall time on 8 cores), most of it five macro runs of 19 to 23 min | 4.0 GB a job |
| make crossings | margin, write_hold and standby_high at the four crossing corners, one run at a time | about 80 min | 3.7 GB |
| make ctrl-bench | the controller's testbench in Icarus | under 1 s | 0.01 GB |
| make ctrl-reset | the controller's reset test in Icarus | under 1 s | 0.01 GB |
| make ctrl-flow | the controller through the stock OpenROAD flow | 80 s | 0.6 GB |
| make layout-png | the column pair's drawing and its plot | 2 s | 0.1 GB |
| make energy-split | the energy bench at tt with one supply source for each block group | 6.3 min | 3.4 GB |

The figures are `/usr/bin/time -v` totals on this 8-core machine with other simulations running
beside, except that of `make check`, which is the clean-clone CI run recorded above. That of
`make crossings` takes write_hold's 18 minutes a corner from an earlier CI run. In CI the five macro runs go side by side and
the other benches fill the remaining cores.

`make layout` draws the column pair into build/layout/, and `make layout-png` redraws
doc/levwake_colpair_layout.png from it. `make datasheet-figures RUNS=build/signoff/levwake`
collects the figures of a whole sign-off run into doc/datasheet/figures.csv and redraws the
datasheet's plots from it. `python3 scripts/plot_timing.py RUN_FOLDER` draws the datasheet's
timing diagram from the waveform of a macro bench run at tt (`signoff sim signoff/levwake.toml
macro --corner tt` leaves it in build/signoff/levwake.sim.macro/spec/macro/tt). `make crossings`
and `make energy-split` run outside CI.
