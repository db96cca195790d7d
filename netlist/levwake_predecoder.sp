* levwake_predecoder: read-gated, write-gated and row lines, the timing line, the precharge control
* and the write enable
* every clocked line is a nor2 of its own select and the shared clkb, so the timing line tl leaves
* through the same gate, edge and load as a real read line

.subckt levwake_predecoder clk ce we a0 a1 a2 a3 ready fire twl
+ rl0 rl1 rl2 rl3 tl wl0 wl1 wl2 wl3 row0 row1 row2 row3 pcb wen wenb rdy vdd vss

* clock
xck1 clk ckb1 vdd vss levwake_pd_inv
xck2 ckb1 ckt vdd vss levwake_pd_inv4
xck3 ckt clkb vdd vss levwake_pd_inv8

* input buffers
xce1 ce ceb vdd vss levwake_pd_inv
xce2 ceb cet vdd vss levwake_pd_inv
xwe1 we web vdd vss levwake_pd_inv
xwe2 web wet vdd vss levwake_pd_inv
xry1 ready ryb vdd vss levwake_pd_inv
xry2 ryb ryt vdd vss levwake_pd_inv
xfi1 fire fib vdd vss levwake_pd_inv
xfi2 fib fit vdd vss levwake_pd_inv
xa01 a0 a0b vdd vss levwake_pd_inv
xa02 a0b a0t vdd vss levwake_pd_inv
xa11 a1 a1b vdd vss levwake_pd_inv
xa12 a1b a1t vdd vss levwake_pd_inv
xa21 a2 a2b vdd vss levwake_pd_inv
xa22 a2b a2t vdd vss levwake_pd_inv
xa31 a3 a3b vdd vss levwake_pd_inv
xa32 a3b a3t vdd vss levwake_pd_inv

* access enables
* qualified by the clock here, so ready and fire, which the controller changes just after the
* falling edge, reach the lines only once the clock has closed them and can never leave a runt
xrde ryt cet web ckt rdenb vdd vss levwake_pd_nand4
xrdi rdenb rden vdd vss levwake_pd_inv
xwre ryt cet wet ckt wrenb vdd vss levwake_pd_nand4
xwri wrenb wren vdd vss levwake_pd_inv
* a read or a calibration fire starts the timing line
xfic fit ckt ficb vdd vss levwake_pd_nand2
xrdf rdenb ficb rdf vdd vss levwake_pd_nand2

* read lines
xrs0 rden a1b a0b rs0 vdd vss levwake_pd_nand3
xrs1 rden a1b a0t rs1 vdd vss levwake_pd_nand3
xrs2 rden a1t a0b rs2 vdd vss levwake_pd_nand3
xrs3 rden a1t a0t rs3 vdd vss levwake_pd_nand3
xrst rdf vdd vdd rst vdd vss levwake_pd_nand3
xrl0 rs0 clkb rl0 vdd vss levwake_pd_nor2
xrl1 rs1 clkb rl1 vdd vss levwake_pd_nor2
xrl2 rs2 clkb rl2 vdd vss levwake_pd_nor2
xrl3 rs3 clkb rl3 vdd vss levwake_pd_nor2
xrlt rst clkb tl vdd vss levwake_pd_nor2

* write lines
xws0 wren a1b a0b ws0 vdd vss levwake_pd_nand3
xws1 wren a1b a0t ws1 vdd vss levwake_pd_nand3
xws2 wren a1t a0b ws2 vdd vss levwake_pd_nand3
xws3 wren a1t a0t ws3 vdd vss levwake_pd_nand3
xwl0 ws0 clkb wl0 vdd vss levwake_pd_nor2
xwl1 ws1 clkb wl1 vdd vss levwake_pd_nor2
xwl2 ws2 clkb wl2 vdd vss levwake_pd_nor2
xwl3 ws3 clkb wl3 vdd vss levwake_pd_nor2

* row lines, static
xro0 a3b a2b rob0 vdd vss levwake_pd_nand2
xro1 a3b a2t rob1 vdd vss levwake_pd_nand2
xro2 a3t a2b rob2 vdd vss levwake_pd_nand2
xro3 a3t a2t rob3 vdd vss levwake_pd_nand2
xrr0 rob0 row0 vdd vss levwake_pd_inv4
xrr1 rob1 row1 vdd vss levwake_pd_inv4
xrr2 rob2 row2 vdd vss levwake_pd_inv4
xrr3 rob3 row3 vdd vss levwake_pd_inv4

* precharge control
* the precharge turns off in the high phase only while ready or fire is high, and pcb stays high
* until the timing wordline has fallen, so it never fights a read stack; asleep, ready and fire
* are low and the read bitlines are held at vdd whichever level the clock stopped at
xpaw ryb fib awake vdd vss levwake_pd_nand2
xpc1 ckt awake twl pcn vdd vss levwake_pd_aoi21
xpc2 pcn pcb vdd vss levwake_pd_inv8

* write enable
* follows the clock-qualified write enable, so the drivers turn off before d may change 1 ns
* after the falling edge (0.79 ns after it at tt in a scratch run of the macro, schematic);
* the bitlines then float at the written levels while wwl closes
* inv4 then two inv8: wen and wenb each reach two gates in each of the 16 write drivers
xwe3 wrenb wenp vdd vss levwake_pd_inv4
xwe4 wenp wenb vdd vss levwake_pd_inv8
xwe5 wenb wen vdd vss levwake_pd_inv8

* ready to the columns
xry3 ryb rdy vdd vss levwake_pd_inv4
.ends levwake_predecoder

* gates of the predecoder

.subckt levwake_pd_inv a y vdd vss
* input stage, light load
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends levwake_pd_inv

.subckt levwake_pd_inv4 a y vdd vss
* eight gate inputs and 10 fF of wire
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends levwake_pd_inv4

.subckt levwake_pd_inv8 a y vdd vss
* clkb, pcb and the write enables each carry 40 to 60 fF
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends levwake_pd_inv8

.subckt levwake_pd_nand2 a b y vdd vss
* drives one gate pair, or 3 um of aoi21 gate on awake, which has half a cycle to settle: 0.84 um
* pfets match the inverter's, the two-nfet stack is doubled to pull down like one 0.42 um nfet
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1176 pd=2.26 ps=1.12
xnb x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1176 as=0.2436 pd=1.12 ps=2.26
.ends levwake_pd_nand2

.subckt levwake_pd_nand3 a b c y vdd vss
* drives one nor2 input; the three-nfet stack at three times the minimum pulls down like
* one 0.42 um nfet
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna y a x1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1764 pd=3.1 ps=1.54
xnb x1 b x2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.1764 pd=1.54 ps=1.54
xnc x2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1764 as=0.3654 pd=1.54 ps=3.1
.ends levwake_pd_nand3

.subckt levwake_pd_nand4 a b c d y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* four in series, each at four times the minimum so the stack pulls down like one 1 um device
xna y a x1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2352 pd=3.94 ps=1.96
xnb x1 b x2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.2352 pd=1.96 ps=1.96
xnc x2 c x3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.2352 pd=1.96 ps=1.96
xnd x3 d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2352 as=0.4872 pd=1.96 ps=3.94
.ends levwake_pd_nand4

.subckt levwake_pd_aoi21 a1 a2 b y vdd vss
* a1 and b pfets match the nor2's two 4 um devices in series, so pcb falls after twl as before
xpa1 x a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb y b x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a2 pulls up only after a wake abort and holds y in sleep, untimed, so 1 um serves
xpa2 x a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the a1-a2 pair at twice the b nfet pulls down like it, so pcb rises as early as with the nor2
xna1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=2.28
xna2 n1 a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends levwake_pd_aoi21

.subckt levwake_pd_nor2 a b y vdd vss
* line driver: four wordline-driver inputs and 10 fF of wire rise within 0.25 ns at ss_cold
* through the two-pfet stack, so the pfets are four times the nfets
xpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.56 pd=8.58 ps=4.28
xpb y b x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.56 as=1.16 pd=4.28 ps=8.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends levwake_pd_nor2
