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
continuous metal3 tracks over every column, TWL on a metal4 track of its own and the firing
cells' lower read gates on a firing track beside it, clean in Magic's and the kit's KLayout DRC
and matching in netgen LVS. The kit's KLayout deck on this machine holds no implant enclosure
rule, so scripts/implant_rules.py checks nsd.5a and psd.5a (nsdm and psdm enclose the diffusion
and tap that they dope by 0.125 um) on the drawing in `make test`: no marker. Every bench simulates the capacitance-only extraction of that cell
with the rest of the macro as schematic: transistor netlists of this repository with estimated
wire loads. The controller is cosimulated (Verilator in d_cosim) in the macro, margin, energy,
model and thermal benches, and simulated as its Yosys mapping onto sky130_fd_sc_hd cells in the
two standby benches.

Every figure below is extracted and comes from one clean-clone CI run (`bash .ci/run`, empty
HOME) on 2026-12-25 at the commit that read the slice's search end from its waveform in the model
bench, with other simulations of this work beside it for part of the run. Only documents, tests
and the timing diagram's script changed after it, and a second clean-clone run of the final tree,
alone, gave the same verdicts.

| figure | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | bench |
|---|---|---|---|---|---|---|---|
| bits read back right after a wake | at least 512 | 544 | 544 | 544 | 544 | 544 | macro |
| bit errors | 0 | 0 | 0 | 0 | 0 | 0 | macro |
| bits wrong with inputs valid only 1 ns before the rising and after the falling edge | 0 | 0 | 0 | 0 | 0 | 0 | macro |
| read access, CLK to Q (ns) | at most 7 (stretch 4 at tt) | 1.70 | 2.84 | 1.22 | 2.26 | 2.19 | macro |
| the same at the landing before (ns) | | 1.69 | 2.81 | 1.21 | 2.21 | 2.17 | macro |
| read access of the drawn column, CLK to Q (ns) | at most 7 | 1.71 | 2.84 | 1.22 | 2.24 | 2.19 | slice (colpair) |
| TRIP time in the last fire cycle over the column's crossing time in a read | at least 1.5 | 1.656 | 1.673 | 1.605 | 1.699 | 1.594 | slice (colpair) |
| wake to first valid read (ns) | at most 1000 (stretch 260) | 168.7 | 169.9 | 168.2 | 169.3 | 169.2 | macro |
| calibrated code, macro | 2 to 13 | 4 | 3 | 4 | 4 | 4 | macro |
| calibrated code, slice in the colpair configuration | | 4 | 3 | 4 | 5 | 4 | slice (colpair) |
| calibrated code, model and the model bench's slice | | 4 | 3 | 4 | 4 | 4 | model |
| every search's bit trials saw an early and a late answer | 1 | 1 | 1 | 1 | 1 | 1 | macro, slice |
| completed searches, two wakes | 2 | 2 | 2 | 2 | 2 | 2 | macro |
| EARLY settled before the edge that samples it (ns) | at least 4.5 at ss_cold | 8.19 | 7.03 | 8.67 | 6.91 | 7.67 | macro |
| EARLY held after that edge (ns) | at least 0.35 at ff_hot | 0.91 | 0.84 | 0.70 | 1.19 | 1.14 | macro |
| CODE settled before the next fire cycle's TWL (ns) | | 10.38 | 10.72 | 10.22 | 10.65 | 10.51 | macro |
| replica bitline below VDD at a fire cycle's rising edge (%) | at most 1 | 0.005 | 0.025 | 0.002 | 0.018 | 0.001 | macro |
| replica bitline below VDD in reads (%) | at most 1 | 0.68 | 0.62 | 0.59 | 0.58 | 0.69 | macro |
| read margin, one plain run, no mismatch (mV) | | 799 | 692 | 883 | 639 | 718 | slice (colpair) |
| read margin, mean minus 3 sigma of 30 mismatch samples (mV) | at least 120 | | | 748 | | | margin |
| highest wordline runt in a low phase (% of VDD) | at most 10 at ss_cold | 1.6 | 1.2 | 2.3 | 1.2 | 2.4 | macro |
| write drivers off, earliest, and WWL closed, latest, after the falling edge (ns) | | 0.68, 0.60 | 1.04, 0.85 | 0.51, 0.49 | 0.96, 0.75 | 0.78, 0.77 | macro |
| standby leakage, clock stopped low (uA) | at most 10 (stretch 2) | | | 1.89 | | | standby |
| standby leakage, clock stopped high, mean over 2 s (uA) | at most 10 | | 0.0004 | 4.15 | 0.0003 | 1.84 | standby_high |
| lowest read bitline below VDD after 2 s, clock high (mV) | at most 50 | | 0.0004 | 0.034 | 0 | 0.004 | standby_high |
| read energy, all-zero word (pJ) | at most 5 (stretch 3.5) | 3.88 | | | | | energy |
| model against transistors, calibrated SE delay at the slice's code (%) | at most 10 | 0.49 | 0.32 | 0.42 | 0.28 | 0.15 | model |
| model's code less the slice's, at the corner and at the other end of the junction range | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | model |
| delay line monotonic over the 16 codes | 1 | 1 | 1 | 1 | 1 | 1 | model |
| thermal: margin met at 125 C with the code held from -40 C, slice and model agree | 1 | | | 1 | | | thermal |
| controller testbench failures | 0 | 0 | | | | | ctrl_bench |
| controller output bits unknown after reset | 0 | 0 | | | | | ctrl_reset |
| controller routing, DRC and antenna violations | 0 | 0 | | | | | ctrl_flow |
| controller worst slack, slow and fast, 5% derate (ns) | at least 0 | 0.562 / 0.174 | | | | | ctrl_flow |

The search takes one clock cycle a step, so READY rises on the 8th falling edge after WAKE and
the first read follows in the next cycle, against the 17th edge and 348 to 350 ns at the landing
before. The replica fires only in the search: in reads its bitline stays within 0.7% of VDD, and
the read energy fell from 4.62 to 3.88 pJ, of which 0.70 pJ is the replica and 0.04 pJ the
arbiter, now held in reset outside the search (doc/design.rst, Read energy by block group). It is
still above the project's stretch row of 3.5 pJ. Access is 0.7 to 2.3% slower than at the landing
before: TWL now also drives the arbiter's reset gate and runs beside the firing track, and at
sf_cold the macro searched 4 where it searched 5. No access figure moved by more than 5%.

The sf_cold trial at code 6 is a tie in the race itself. The colpair configuration's slice took it
as late and calibrated to 5, and the model bench's run of the same deck, with TRIP 0.4 ps away,
took it as early and calibrated to 4, as the macro did (doc/notes/model-line-sf-cold.md). The
model compares with its own bench's slice, so its code row is met at all ten points.

The 30 mismatch samples at ff_hot searched codes 3 to 6, every search stayed in range and no read
was wrong. The margin's mean was 856.2 mV with a sigma of 35.9 mV (zero gap 872.8 mV, sigma
53.8 mV; one gap 883.0 mV, sigma 5.9 mV; trip-point sigma 5.9 mV). Over the same samples
replica_ratio was 1.442 at least and 1.62 on average; it is a figure there, and its row is judged
without mismatch.

Verdicts of that run: signoff/colpair.toml SIGNOFF PASS; signoff/levwake.toml SIGNOFF PASS.
signoff/pending lists only the cells, the planted array fault, the modes and the variant of the
plan that are not built yet. The release runs have not been made on this tree.

Six planted faults are caught in the same run. In the column pair: the firing rows drawn as plain
cells, so that their lower read gates stay on the storage node and the firing track lands on
nothing, fail LVS; one load column's read stack left out of the drawing alone fails LVS (508
devices in the layout against 510); a replica whose five load columns are left out of both the
drawing and the schematic matches in LVS but fails replica_ratio at every corner (0.872 to 1.012);
one load column left out of both fails replica_ratio at two corners (1.465 at fs_hot). In the
macro: a starving bank whose most significant device is one unit fails model_code_tt; a
controller that skips the guard step fails its testbench (2864 failures). In `make test`, a
copy of the drawing script whose tap rows have the right ptap's psdm over the whole row gives four
nsd.5a markers in scripts/implant_rules.py (tests/faults/tap_implant.patch). The drawn nets'
capacitances against the estimates they replace (`signoff run signoff/colpair.toml`, pex, sums of
Magic's capacitors):

| net | extracted (fF) | schematic estimate (fF) |
|---|---|---|
| rbl | 13.2 | 8 |
| rblr | 86.4 | 48 (six columns) |
| twl, inside the column pair | 10.8 (9.6 before the firing track) | 12 at the level above, kept |
| firing | 13.1 | 10 at the level above, kept |

The coupling of the two read bitlines to the switching nets beside them, from the same
extraction (`python3 scripts/colpair_coupling.py`, nets under 0.05 fF summed):

| net | rbl (fF) | rblr (fF) |
|---|---|---|
| twl | 0.017 | 0.571 (0.773 before the firing track) |
| firing | 0 | 0.673 |
| rwl0 to rwl15, sum | 2.630 (0.168 at most each) | 7.296 (0.718 at most, rwl0) |
| wwl0 to wwl15, sum | 1.256 (0.083 at most each) | 7.056 (0.488 at most) |
| wbl, wblb | 4.485, 0.626 | 0, 0.054 |
| pcb | 0.099 | 0.101 |
| so, trip | 0.103, 0.052 | 0, 0.100 |
| rbl to rblr | 0.128 | 0.128 |
| ld0 to ld4 | 0 | 0.157 each |
| vss, vdd | 2.077, 1.236 | 44.314, 23.830 |

firing and twl share 3.16 fF at the replica's via stack. firing is static through a search, so
that coupling is a load on TWL, not a kick on rblr.

CI took 69 minutes (4132 s of wall time, `/usr/bin/time -v` around `bash .ci/run` in a
fresh clone of main with an empty HOME) on this 8-core machine with nothing else running, and
285 CPU minutes (16822 s user and 278 s system). That is over the aim of about 200 and the
limit of 220 CPU minutes, and on a machine of 2 cores it would take longer than CI's two hours. A
first clean-clone run of the same simulated tree, at -j 4 with other simulations of this work
beside it for part of the run, took 72 minutes (4293 s) and 254 CPU minutes (15057 s user and
202 s system); more runs side by side share the memory bus and count more CPU time each.
The phases of the second run:

| phase | wall (min) | what ran |
|---|---|---|
| build and tests | 0.6 | cosimulation library, kit-cell mapping, drawing, 367 tests |
| colpair | 16, beside the macro runs | DRC, LVS, extraction, slice at five corners, four faults, on one job |
| macro | 20 to 23.5 | the five macro runs side by side |
| the rest | 34.5 | 30 margin samples, model at five corners, thermal, standby, standby_high at four corners, energy, controller checks |
| faults | 10.4 | starving bank (model at tt) and the skipped guard step |

The last clean-clone runs, of commits b03a5e4 and 59afbee (the drawing differs from the run above
only in the tap rows' implants; the extraction and every figure are the same), ran alone at -j 5 on
a new 8-core machine of this kind, rc 0 and both configurations SIGNOFF PASS. b03a5e4, cloned
beside ../shared: 94 minutes (5625 s) and 390 CPU minutes (23061 s user and 318 s system).
59afbee, cloned into a fresh temporary folder with an empty HOME, where the lock check has nothing
to compare (N/A): 102 minutes (6097 s) and 407 CPU minutes (24097 s user and 319 s system).
Phases of the 59afbee run: build and tests under a minute (379 tests), levwake spec 4954 s with
the column pair's checks (244 s) and faults (393 s) beside it, levwake faults 1089 s. The same
faults took 624 s in the run above, so this machine counts about 1.4 times the CPU time for the
same simulations. CPU minutes of each bench in the 59afbee run, read every 15 s from /proc (a
run's last 15 s can be missed, so short runs count low; 388 of the 407 minutes were seen): macro
141.7 (28.3 a corner, 3.25 GB peak), model 79.3, standby_high 58.3 (3.74 GB peak), margin 44.9,
starving-bank fault 17.1, thermal 15.7, energy 9.5, column pair slice 5.9 and its two slice
faults 10.6, standby 4.0, controller flow 0.8.

signoff/levwake.toml ran at -j 5 from the 23 GB available and signoff/colpair.toml beside it on
one job. The longest bench is the macro bench: 21.6 CPU minutes a corner and 3.4 GB peak, its
five corners side by side in 20 to 23.5 minutes of wall time (28.3 CPU minutes a corner and
3.25 GB peak in the 59afbee run on the slower machine); standby_high holds the most memory, 3.74 GB
in that run. The CPU minutes of each bench are in
doc/design.rst (Simulation time). The shorter schedules took out only idle cycles, which cost
little, so the macro runs cost about what they did before; the model bench's slice calibrations
and held reads and the standby_high runs at the cold corners are the other large shares.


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
| scripts/ | sizing sweeps over the kit's models, the netlist generators, the column pair's drawing, its implant enclosure check, plot and coupling table, the controller's kit-cell mapping and flow script, the energy split's macro variant, and the datasheet's figure collector, plots and timing diagram |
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
| make check | build, tests and both sign-off configurations | 285 min (69 min of wall time on 8 cores), 108 min of it five macro runs; 407 min (102 min), 142 min of it five macro runs, on a slower machine of this kind | 4.0 GB a job |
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
