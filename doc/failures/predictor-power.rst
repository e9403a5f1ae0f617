Macro power over its row, and the predictor generator over its budget
======================================================================

Case. The power row holds the macro to 150 uW at 1.2 V, tt, 100 MHz, 50% correct prediction, the predictor
included, at N = 4 (power) and at N = 0 (power_n0), and the macro's power is the worse of the two. The
architecture budgets the predictor generator at 0.85 pJ a cycle (85 uW) of it. Both rows are missed: 328.9 uW at
N = 4 and 267.1 uW at N = 0 on the fourth design, each with the generator routed by the stock flow. The figures
below come from `signoff sim` runs at tt on 2026-12-25 (power_split, power_n0_split and power_joint, with the
extracted array and the periphery as schematic); the CI run in the README gives the power rows again.

What the benches simulate
-------------------------

Every bench that holds the generator's gates (power, power_n0, the five predictor_gates pieces, and the split and
joint decks below) simulates the netlist that the stock flow builds and routes (`make route`, rtl/flow/flow.sh),
typed out as SPICE by rtl/routed_to_spice.py: the flow's 6_final.v on the kit's cell netlists, with each routed
net's total capacitance from the flow's extraction (6_final.spef, read by rtl/spef.py) as one capacitor from that
net to VSS; capacitance only, as for the array. Before, the benches simulated a netlist from a synthesis script
of the project's own (rtl/synth.tcl, now removed), which the flow never built.

The netlists' counts, from build/predictor/netlist_stats.txt of `make predictor` on each design and from the
instance names in the flow's 6_final.v (the third design rebuilt from commit 6cba501's RTL and flow settings):

======================================  =================  =================  =================
                                        third, synth.tcl   third, routed      fourth, routed
======================================  =================  =================  =================
cells                                   263                445                360
flip-flops (sg13g2_dfrbpq_1)            32                 32                 32
clock gates (sg13g2_lgcp_1)             5                  5                  5
clock tree                              none               19 buf_4, 1 buf_1  21 buf_1 (2 at
                                                           and 1 inv_1 load   the root), 1 buf_1
                                                                              and 1 inv_1 load
port buffers                            none               22 in, 8 out       none
placement and fanout buffers            none               23                 16
hold delays (dlygate4sd3_1)             none               4                  5
nets                                    no wire            466                381
wire to ground, all nets                none               987.3 fF           693.6 fF
wire between nets, counted once         none               183.3 fF           126.2 fF
wire as typed (each net's total)        none               1353.8 fF          945.9 fF
wire on the clock nets (ground,         none               85.0, 12.0,        85.6, 10.4,
between, typed)                                            97.1 fF            96.2 fF
======================================  =================  =================  =================

Cells by kind (without the kit's prefix), as netlist_stats.txt lists them. Fourth design: nand2_1 67, buf_1 38, inv_1 34,
dfrbpq_1 32, xor2_1 22, nand2_2 22, a21oi_1 19, nand3_1 18, nor2_1 17, o21ai_1 15, nor2b_1 12, xnor2_1 10, mux2_1 8,
nor3_1 6, nor2_2 5, lgcp_1 5, dlygate4sd3_1 5, nand4_1 4, a21o_1 4, or2_1 3, nor4_1 3, nand2b_1 3, a22oi_1 2, and one
each of tiehi, nand3b_1, inv_4, inv_2, and3_1 and a21oi_2. Third design, routed: nand2_1 57, buf_1 54, o21ai_1 32,
dfrbpq_1 32, nor2_1 26, nand3_1 21, a21oi_1 20, buf_4 19, xnor2_1 16, and2_1 16, xor2_1 15, inv_1 14, nor3_1 13,
a22oi_1 12, nand4_1 10, mux2_1 10, nand2b_1 9, a221oi_1 8, or2_1 7, nor2b_1 7, a21o_1 7, or3_1 5, nand3b_1 5,
lgcp_1 5, nor4_1 4, dlygate4sd3_1 4, and3_1 4, nor2b_2 3, or4_1 2, mux4_1 2, and one each of tiehi, nor4_2, nor2_2,
inv_8, and4_1 and a21oi_2. By group (below): clock 27, reg 11, flop 21, input 65, arith 321 cells in the third;
clock 29, reg 11, flop 21, input 33, arith 266 in the fourth.

A SPEF lists each coupling capacitor under both of its nets, so the typed total counts coupling twice; it is the
charge each net's driver moves when its neighbours hold still, which is what an energy figure needs, while the
wire on the die is the ground part plus the coupling once.

Two decks and the joint run
---------------------------

A whole-macro deck on the routed netlist took 2,174 s of CPU at N = 4 on the fourth design (power_joint), too
long for CI beside power_n0. Each power bench is a command bench (tb/run_power.py) that runs two decks on one
stream: the core (tb/power_core.sp) with PRED as the case's reference gives it, 0.85 ns after each falling clock
edge, and each DOUT loaded by the generator's own routed input stage and wire (predictor_dout_load.sp); then the
generator (tb/power_predictor.sp) on the core deck's own DOUT waveforms, replayed through an sg13g2_inv_1 each,
with PRED loaded by the pred-line buffers' inputs. The replay inverter lands each DOUT edge up to 0.12 ns after
the core deck's (CI run of 3b81b1c, the 152 DOUT crossings at N = 4 and 78 at N = 0 compared); the generator's
deck judges no timing, and the two-deck sum compared with the joint run below carries this lag. The power is the sum of the two rails over
cycles 3 to the case's last. The bench checks the reads (DOUT from the core's deck, PRED from the generator's) and prints how far
the generator's PRED edges land from those the core was given (pred_skew_ns: 0.017 ns at N = 4, 0.032 ns at
N = 0).

At N = 4 on the fourth design the joint deck (tb/power_joint.sp, one deck with the generator inside the macro)
gave 327.96 uW, the core 99.76 uW and the generator 228.2 uW; the two decks gave 328.91 uW, the core 99.576 and the
generator 229.34 uW: the sum is 0.29% over the joint figure (the core 0.18% under, the generator 0.50% over),
within the 2% asked. An earlier two-deck run with PRED 0.4 ns after the falling edge (pred_skew 0.45 ns) gave the
same sum, 328.91 uW, with the core at 99.567 uW.

The split of the generator's energy
-----------------------------------

power_split and power_n0_split (outside CI) run the generator's deck twice more on the same DOUT: once with each
group of cells on a rail of its own (predictor_groups), and once the same without the wire's capacitors
(predictor_groups_bare). The groups do not overlap; each cell is in the first that takes it: clock (every buffer,
inverter and clock gate that the clock reaches), reg (the PRED and NSEL flip-flops), flop (the other flip-flops),
input (every cell with an input on DOUT, RE, WE, NSEL or RST_N, or on a port buffer's output: DOUT's first gates
above all), arith (the rest: the adder, the accumulator's and the counter's logic, the shifter, the hold delays).
Each figure is the group's rail over the measured cycles, in uW at 100 MHz (uW equals fJ a cycle over 10).

========================  ==========  ==========  ==========  ==========
group                     third N=4   fourth N=4  third N=0   fourth N=0
========================  ==========  ==========  ==========  ==========
clock tree and gates      85.59       59.19       119.83      53.94
flip-flops                59.38       54.41       49.80       32.29
adder and accumulator     127.38      105.44      58.87       33.97
DOUT's inputs, ports      33.32       7.75        34.93       8.29
PRED and NSEL registers   2.22        2.54        26.44       22.90
sum of the groups         307.89      229.34      289.87      151.39
the generator's rail      307.90      229.34      289.87      151.38
sum without the wire      279.24      206.19      264.61      137.51
the wire's share          9.3%        10.1%       8.7%        9.2%
the core, same run        96.84       99.58       112.78      115.66
the macro                 404.74      328.91      402.65      267.05
========================  ==========  ==========  ==========  ==========

Every sum of groups is within 0.01% of its rail. Without the wire the clock tree loses 8 to 13 uW and the adder
8 to 13 uW; the flip-flops, the inputs and the registers move little, since their energy is mostly inside the
cells. The core draws 2.7 to 2.9 uW more with the fourth design, since DOUT now drives the generator's gates
directly instead of a port buffer each.

Where it goes. At N = 4 the adder and accumulator take 46% of the generator: the accumulator's base is the
running sum, so both inputs of the 9-bit add move every read, and DOUT's new word ripples through the byte adder
into it. The clock takes 26% and the flip-flops 24%. At N = 0 every read ends a window, the sum starts at 1 each
read and the adder's base holds still (34 uW), while the PRED register loads every read (22.9 uW against 2.5 at
N = 4) and the clock feeds it.

Attempts (four recorded)
------------------------

1. The first RTL: sum and count clocked by the read flag, PRED by the window end, NSEL by the window start. 183 uW
   (a scratch deck of the synth netlist alone, PRED loaded by nothing; not kept).
2. The upper sum and count bits clocked only on a carry into them. 185 uW on the same scratch deck, 189.6 uW in
   the predictor_power bench with the pred-line buffers on PRED: the clock gates cost what the flip-flops saved.
3. The shifter that forms PRED sees the sum only while the window's done flag is high. 174.7 uW in the
   predictor_power bench, and 179.4 uW inside the macro in the CI run of afdafb3, both on the synth netlist. On
   the routed netlist the same design draws 307.9 uW at N = 4 and 289.9 uW at N = 0 (the table's third design).
4. The fourth design, chosen from the third's split: the clock and the adder were the largest parts at both N,
   and DOUT's inputs with their port buffers took 33 to 35 uW. RTL: every register group has its own clock gate,
   opened only on an edge where the group's next value can differ from its present one (the upper sum and count
   on a carry or when a window starts over a non-zero value, the start flag and the held N only after reset or
   when NSEL has changed at a window start), so that at N = 0 the upper sum, the upper count and the held N stay
   unclocked. Flow (rtl/flow/config.mk): synthesis for area, no buffer on any port, a clock tree of the smallest
   buffer (sg13g2_buf_1 in place of buf_4), and a denser placement (utilisation 55%, density 0.70, against 35%
   and 0.60). A reviewer who had no part in it tried to break it first (doc/design_review.rst). Result: the
   generator 229.3 uW at N = 4 (25% less) and 151.4 uW at N = 0 (48% less); the clock fell by 26 and 66 uW, the
   inputs by 26 uW, the adder by 22 and 25 uW. Both power rows are still missed: 328.9 and 267.1 uW.

Tried and not taken: utilisation 65% with a clock tree clustered by 30 within 200 um gave 358 cells but 963 fF of
typed wire against 946 fF, so it was not simulated.

Floor
-----

What the kit's cells need for what the generator must do each read, at tt and 1.2 V, from the kit's typical
Liberty (sg13g2_stdcell_typ_1p20V_25C.lib, internal power at the fastest input slew, 18.6 ps):

- A flip-flop (sg13g2_dfrbpq_1) clocked with its output held takes 11.0 fJ at the rising clock and 20.7 fJ at the
  falling one inside the cell, and its 2.8 fF clock pin 4.0 fJ a cycle from the clock's driver: 36 fJ a cycle.
  When its output changes the clock-to-output arc adds 25 to 26 fJ at the lightest load.
- A clock gate (sg13g2_lgcp_1) takes 7.0 and 8.5 fJ at its clock pin's two edges and 4.9 fF of clock load
  (7.1 fJ a cycle), and 8.7 and 5.2 fJ at its gated clock's two edges when open.

A flip-flop clocked thus costs about 32 fJ a cycle inside the cell and 4 fJ on the clock, and 25 fJ more when its
output moves; the split measured 27 fJ a clock inside the flip-flops at N = 0 (flop group, 12 flip-flops clocked a
read), so the Liberty figures are not low.

At N = 4, over a window of 16 reads, the generator must each read register the 9 low bits of the sum (about half
of them change), its read flag, the low count bit and the done flag, and once in two reads carry into the 4 upper
sum and 4 upper count bits: about 16 flip-flop clocks a read, 0.51 pJ, with 0.15 pJ more for the outputs that
move. Their clock, 16 clock pins, four gates (three of them open) and part of the clock nets' 96 fF of wire,
needs about 0.23 pJ. The adds, an 8-bit add of the two pixels and a 9-bit accumulate (17 full-adder bits), cost at
least what the measured arith group shows at N = 0, where the accumulator's base holds still: 0.34 pJ. So the
generator's floor in this library is about 1.2 pJ a read at N = 4, 120 uW, before any signal wire. At N = 0 it
must register the 9 sum bits, the read flag and all 8 PRED bits every read (18 clocks, 0.58 pJ, and about 0.18 pJ
for the 7 outputs that move), clock them (about 0.24 pJ) and add (0.34 pJ): about 1.3 pJ, 130 uW. At both N the
generator alone is over its 85 uW budget at its floor.

The core's floor at this array, from the model's parameters at tt and 1.2 V (the model bench in the CI run of
afdafb3, extracted array): a read's fixed part 0.340 pJ (34.0 uW at a read every cycle), 54.8 fJ a mispredicted
column (8 columns a read at 50% correct prediction on distinct words: 43.8 uW), 14.6 fJ a DOUT transition (about 8
a read: 11.7 uW) and 54.8 fJ a pred-line flip (0.31 a read at N = 4: 1.7 uW; 2 a read at N = 0: 11.0 uW). That is
about 91 uW at N = 4 and 100 uW at N = 0, against 99.6 and 115.7 uW measured with the generator's routed input
stage on DOUT. With the core at its floor, 150 uW leaves 59 uW at N = 4 and 50 uW at N = 0 for the generator,
half its floor at N = 4 and two fifths of it at N = 0.

Best figures reached: 328.9 uW at N = 4 (core 99.6 uW, generator 229.3 uW) and 267.1 uW at N = 0 (core 115.7 uW,
generator 151.4 uW), fourth design on its routed netlist. The generator is 1.9 times its floor at N = 4, where the
accumulator's ripple and the clock tree are the parts over it, and 1.2 times at N = 0. Even at both floors the
macro would draw about 210 uW at N = 4 and 230 uW at N = 0, so 150 uW is out of reach at 1.2 V with this array,
the specified 50% stream on distinct words and a generator that keeps PRED the exact rounded average. The rows
stay pending with these figures.
