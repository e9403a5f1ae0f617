Predictor generator over its power budget
=========================================

Case. The architecture budgets the predictor generator at 0.85 pJ a cycle (85 uW at
100 MHz) within the 150 uW of the power row. Its gate netlist alone, on the power
bench's stream (20 reads at N = 4, 50% correct prediction, tt, 1.2 V), takes about
twice that, so the power row is missed.

Cause. Measured on scratch decks of the gate netlist alone at tt, 1.2 V: 183 uW
with the stream, 76 uW with DOUT held still, 7.5 uW with no reads. So about
1.1 pJ of each read is the adder and what follows it switching on DOUT's new word,
and about 0.7 pJ is the clock of the flip-flops that a read clocks (the kit's
sg13g2_dfrbpq_1 takes about 36 fJ a clock edge). These scratch decks were not kept.

Attempts (three recorded).

1. The first RTL: sum and count clocked by the read flag, PRED by the window end,
   NSEL by the window start. 183 uW (scratch deck, PRED loaded by nothing).
2. The upper sum and count bits clocked only on a carry into them. 185 uW on the
   same scratch deck: the clock gates cost what the flip-flops saved. 189.6 uW in the
   predictor_power bench, which also loads PRED with the pred line buffers.
3. The shifter that forms PRED sees the sum only while the window's done flag is
   high, so that it no longer follows every add. 174.7 uW in the predictor_power
   bench (signoff sim, tt): 8% less.

The row stays open. What is left to try is structural: fewer flip-flops clocked a
read (a count that ripples, a sum kept in fewer bits at small N), and an adder
whose inputs do not see DOUT's intermediate values (DOUT moves once a read, but the
byte adder and the accumulator ripple in series).
