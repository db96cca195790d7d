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

Every figure below comes from the schematic: transistor-level netlists of this repository with
estimated wire loads, no layout and no extraction. The controller is cosimulated (Verilator in
d_cosim) in the macro, margin and energy benches, and simulated as its Yosys mapping onto
sky130_fd_sc_hd cells in the standby bench. Each figure names the run that made it; "sim" is
`signoff sim signoff/levwake.toml BENCH --corner CORNER`, run on 2026-12-24 from this tree.

| figure | limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | run |
|---|---|---|---|---|---|---|---|
| bits read back right after a wake | at least 512 | 624 | 624 | 624 | 624 | 624 | sim macro |
| bit errors | 0 | 0 | 0 | 0 | 0 | 0 | sim macro |
| read access, CLK to Q (ns) | at most 7 (stretch 4 at tt) | 1.48 | 2.42 | 1.05 | 1.93 | 1.88 | sim macro |
| wake to first valid read (ns) | at most 1000 | 348 | 349 | 348 | 349 | 349 | sim macro |
| calibrated code | 2 to 14 (plan) | 5 | 4 | 7 | 8 | 5 | sim macro |
| CLK to SE, mean over reads (ns) | | 1.15 | 1.89 | 0.81 | 1.48 | 1.48 | sim macro |
| completed searches, two wakes | 2 | 2 | 2 | 2 | 2 | 2 | sim macro |
| read margin, one plain run, no mismatch (mV) | | | | 671 | | | sim margin --samples 0 |
| read margin, mean minus 3 sigma of 30 mismatch samples (mV) | at least 120 | | | 453 | | | sim margin |
| standby leakage (uA) | at most 10 (stretch 2) | | | 1.66 | | | sim standby |
| read energy, all-zero word (pJ) | at most 5 | 4.20 | | | | | sim energy |

Not yet met or not yet built: the model and its agreement row, the controller's own bench, reset
test and OpenROAD flow, the drawn column pair and every figure after extraction, and the planted
faults. signoff/pending lists each of them. The read access and margin rows ask for the extracted
column; until levwake_colpair is drawn they are judged on the schematic, as the table says.

The macro bench at tt takes 23.4 CPU minutes on one thread (1402 s user time, the sim run above),
17% over the 20 minutes budgeted for it. Most of that is the 2048 devices of the array evaluated
at every time point of a 2.8 us run; the run already uses KLU, device bypass and a 0.5 ns maximum
step, and the other corners took 21 to 24 CPU minutes.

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
| netlist/ | one subcircuit a block; levwake_column, levwake_macro and levwake_slice are typed out by scripts/gen_netlists.py |
| rtl/ | the controller and its cosimulation top |
| bench/ | ngspice decks, the controller bridge, the bench harness and the generated stimulus |
| levwake/ | the Python package: stimulus generator and the access-time, pattern, margin and energy extractors |
| scripts/ | sizing sweeps over the kit's models, the netlist generator and the controller's kit-cell mapping |
| tables/ | sizing tables written by scripts/table_*.py |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes, the design review table and the notes on design failures |

## Use

Two commands serve for daily work. The first runs the main job, the whole macro on transistors
with the cosimulated controller at the typical corner:

    make macro-tt

The second runs the tests: the extractor tests, then the whole sign-off run.

    make check

`signoff` is a tool the project needs; it must be on PATH. It judges every row of
signoff/levwake.limits.toml over the corners and prints a verdict as its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which is the list of what is not met or not built yet.

The build needs ngspice 45 with d_cosim, Verilator, Yosys with the sky130_fd_sc_hd Liberty, and
the sky130A kit under $PDK_ROOT. The Python package needs numpy; the tests need pytest.
