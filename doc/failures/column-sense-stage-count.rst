Sense chain too slow at ss
==========================

Case. With stand-in column loads, the first sense chain was a skewed inverter on each read bitline, a NOR miss
gate, an inverter, a transmission-gate XOR against the pred lines, a stacked
clocked-inverter latch input and the output inverter. At ss, 0.9 V and 0 C it took
1.53 ns from the read bitline crossing the trip point to DOUT, over the 1.5 ns
budget.

Cause. Six stages behind a skewed inverter whose output rises slowly, with the
miss path one inverter longer than the hit path, and a weak latch input driving the
output gates.

Fix. Only the bitline whose read stacks end on the low pred line can fall, so the
select reads that one alone. An AOI gate, data = not (high0 and PREDB or trip1 and
PRED), replaces the miss gate and XOR and saves a stage. Devices that only switch
while the bitlines are precharged were made minimum, so each gate is skewed toward
the read edge. The chain now takes 1.44 ns with the read wordline held and 0.98 ns
at sf.

Run. Scratch column bench with the bitcell and the estimated wire load, latch held
transparent, stage crossings at ss 0.9 V 0 C.
