# Levwake

Levwake is a 16-word by 16-bit 8T SRAM macro in SKY130 (sky130A, nfet_01v8 and pfet_01v8 at
1.8 V) that holds trim and sequencing words beside a buck converter's power stage. Each word is
one row, so an access opens one full row and there is no column multiplexer. The read port of
every cell is a two-transistor stack onto a single-ended read bitline, sensed by a skewed inverter
and captured by a flop on the rising edge of the sense enable SE.

The sense timing is calibrated at every wake. A replica read column, whose four forced-zero cells
discharge six columns' worth of bitline, races a current-starved delay line whose starving bank
is set by a 4-bit code. A latch arbiter decides which edge came first, and a SystemVerilog
controller runs a successive-approximation search on the code, lowers the result by one guard
step and only then raises READY. The replica, the columns and the delay line's final stage are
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
                       +-------------+         WAKE, EARLY -> CODE, CAL, FIRE, READY, FAULT
```

## Results

The datasheet is doc/datasheet.rst, with its plots in doc/datasheet/.

Column 0 and the replica column are drawn (levwake_colpair, 1012.7 um2), clean in Magic's and the
kit's KLayout DRC and matching in netgen LVS. Every bench simulates the capacitance-only
extraction of that cell with the rest of the macro as schematic: transistor netlists of this
repository with estimated wire loads. The controller is cosimulated (Verilator in d_cosim) in the
macro, margin, write_hold, energy, model and thermal benches, and simulated as its Yosys mapping
onto sky130_fd_sc_hd cells in the two standby benches.

Every figure below is extracted and comes from one clean-clone CI run (`bash .ci/run`, empty
HOME) on 2026-12-24 at the commit that added the thermal bench's cold run without the trip sweep,
except the controller's flow slacks, which are from the same run's ctrl_flow bench, and the
model's covered heating, which is from `signoff sim` model on the final tree.

| figure | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | bench |
|---|---|---|---|---|---|---|---|
| bits read back right after a wake | at least 512 | 624 | 624 | 624 | 624 | 624 | macro |
| bit errors | 0 | 0 | 0 | 0 | 0 | 0 | macro |
| read access, CLK to Q (ns) | at most 7 (stretch 4 at tt) | 1.59 | 2.60 | 1.13 | 2.10 | 2.02 | macro |
| read access of the drawn column, CLK to Q (ns) | at most 7 | 1.60 | 2.60 | 1.14 | 2.10 | 2.03 | slice (colpair) |
| TRIP time over the column's crossing time | at least 1.45 | 1.57 | 1.65 | 1.58 | 1.73 | 1.52 | slice (colpair) |
| wake to first valid read (ns) | at most 1000 | 348.6 | 349.6 | 348.1 | 349.1 | 349.0 | macro |
| calibrated code, macro, slice and model alike | 2 to 13 (plan) | 3 | 3 | 4 | 5 | 3 | macro, slice, model |
| every search saw an early and a late trial | 1 | 1 | 1 | 1 | 1 | 1 | macro, slice |
| completed searches, two wakes | 2 | 2 | 2 | 2 | 2 | 2 | macro |
| read margin, one plain run, no mismatch (mV) | | 790 | 680 | 846 | 639 | 712 | slice (colpair) |
| read margin, mean minus 3 sigma of 30 mismatch samples (mV) | at least 120 | | | 658 | | | margin |
| bits wrong after writes with inputs moving at the 1 ns hold time | 0 | | 0 | | 0 | | write_hold |
| highest predecode-line runt in a low phase (% of VDD) | at most 10 | | 1.3 | | | | write_hold |
| standby leakage, clock stopped low (uA) | at most 10 (stretch 2) | | | 1.87 | | | standby |
| standby leakage, clock stopped high, mean over 2 s (uA) | at most 10 | 0.003 | 0.0004 | 4.14 | 0.0003 | 1.84 | standby_high |
| lowest read bitline below VDD after 2 s, clock high (mV) | at most 50 | 0.00001 | 0.00005 | 0.027 | 0.00003 | 0.003 | standby_high |
| read energy, all-zero word (pJ) | at most 5 | 4.33 | | | | | energy |
| model against transistors, calibrated SE delay (%) | at most 10 | 0.36 | 0.34 | 1.02 | 1.11 | 0.46 | model |
| model's code less the slice's | 0 | 0 | 0 | 0 | 0 | 0 | model |
| delay line monotonic over the 16 codes | 1 | 1 | 1 | 1 | 1 | 1 | model |
| heating that one guard step covers (K, model) | | whole range | whole range | 27 | whole range | whole range | model |
| thermal: margin met at 125 C with the code held from -40 C, slice and model agree | 1 | | | 1 | | | thermal |
| controller testbench failures | 0 | 0 | | | | | ctrl_bench |
| controller output bits unknown after reset | 0 | 0 | | | | | ctrl_reset |
| controller routing, DRC and antenna violations | 0 | 0 | | | | | ctrl_flow |
| controller worst slack, slow and fast, 5% derate (ns) | at least 0 | 0.575 / 0.175 | | | | | ctrl_flow |

The 30 mismatch samples at ff_hot searched codes 3 to 6, every search stayed in range, and the
margin's mean was 822.4 mV with a sigma of 54.8 mV (zero gap 837.3 mV, sigma 71.1 mV; one gap
871.9 mV, sigma 4.4 mV; trip-point sigma 3.9 mV).

Verdicts of that run: signoff/colpair.toml SIGNOFF PASS; signoff/levwake.toml SIGNOFF PASS.
signoff/pending is empty. `signoff run --release signoff/colpair.toml` on the final tree also
ended SIGNOFF PASS; the release run of signoff/levwake.toml, about 100 minutes, has not been made.

Four planted faults are caught in the same run: firing cells drawn with the read-stack gate on q
fail LVS; a replica whose five load columns are left out of both the drawing and the schematic
matches in LVS but fails replica_ratio; a starving bank whose most significant device is one unit
fails model_code (and the line is no longer monotonic), while the SE agreement row still passes;
a controller that skips the guard step fails its testbench. The drawn nets' capacitances against
the estimates they replace (`signoff extract signoff/colpair.toml levwake_colpair`, sums of
Magic's capacitors):

| net | extracted (fF) | schematic estimate (fF) |
|---|---|---|
| rbl | 10.6 | 8 |
| wbl | 12.2 | 8 |
| wblb | 6.9 | 8 |
| rblr | 49.4 | 48 (six columns) |

CI took 99 minutes (5957 s) on this 8-core machine, with other simulations of this work running
beside it for about a quarter of that time. That is 64 minutes over the plan's budget of about 35
minutes and inside CI's limit of two hours. The build and tests took about 2 minutes and
signoff/colpair.toml about 7. In signoff/levwake.toml the benches took 77 minutes (4647 s): it runs
five simulations at a time, because a whole-macro run holds 3.2 to 3.8 GB of the machine's 23 GB,
so the five macro runs go side by side first, then the two write_hold runs of about 27 CPU
minutes, with the 30 margin samples, the model and thermal benches, the standby runs and the
controller's checks in the slots beside them. The planted faults took the last 14.5 minutes
(868 s), most of it the starving bank, which reruns the model bench at five corners. The longest
bench is the macro bench: in that run each of its five corners took 33 to 37 minutes of wall time
side by side, the two write_hold runs 22 and 23 minutes, the model bench about 4 minutes a corner
and the thermal bench about 5 (file times of the run folders). Alone on an idle machine the model
bench at tt took 5 min 21 s of CPU (`signoff sim` model), and the macro bench at tt 32.6 CPU
minutes on a loaded machine (1954 s, `signoff sim` macro, the tree of the last stop).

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
| bench/ | ngspice decks, the controller bridge, the bench harness, the generated stimulus and the crossing corners; bench/ctrl/ holds the controller's testbench and reset test |
| levwake/ | the Python package: stimulus generator, the access-time, pattern, margin, wordline and energy extractors, the timing model and its model and thermal benches |
| scripts/ | sizing sweeps over the kit's models, the netlist generators, the column pair's drawing and plot, the controller's kit-cell mapping and flow script, and the datasheet's figure collector and plots |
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
| make macro-tt | the macro bench at tt | 23 min | 3.1 GB |
| make check | build, tests and both sign-off configurations | about 200 min, most of it five macro runs of 19 to 23 min | 3.7 GB a job |
| make crossings | margin, write_hold and standby_high at the four crossing corners, one run at a time | about 80 min | 3.7 GB |
| make ctrl-bench | the controller's testbench in Icarus | under 1 s | 0.01 GB |
| make ctrl-reset | the controller's reset test in Icarus | under 1 s | 0.01 GB |
| make ctrl-flow | the controller through the stock OpenROAD flow | 80 s | 0.6 GB |
| make layout-png | the column pair's drawing and its plot | 2 s | 0.1 GB |

The figures are `/usr/bin/time -v` totals on this 8-core machine with other simulations running
beside. The figure of `make check` adds up the runs of its benches, one corner at a time, with
signoff/colpair.toml at the 7 minutes it took in the last CI run. That of `make crossings` takes
write_hold's 18 minutes a corner from the same run. In CI the five macro runs go side by side and
the other benches fill the remaining cores.

`make layout` draws the column pair into build/layout/, and `make layout-png` redraws
doc/levwake_colpair_layout.png from it. `make datasheet-figures RUNS=build/signoff/levwake`
collects the figures of a whole sign-off run into doc/datasheet/figures.csv and redraws the
datasheet's plots from it. `make crossings` runs outside CI.
