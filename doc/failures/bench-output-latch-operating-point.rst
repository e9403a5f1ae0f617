Output latches balanced at the image bench's operating point
============================================================

Case. In the CI run of commit ff95244 the image bench at ss, 0.9 V, 0 C counted one
error: a glitch read in cycle 1, the first write after the reset, where DOUT7 and
DOUT15 fell 6.9 ns after the rising edge although no read had happened. The other
four corners counted none, as had ss in the run before, on the default solver.

Cause. The operating point (KLU, dynamic gmin stepping) put all 16 output latches
of the sense block at their balanced point: latch and latchb both at 0.44 V, every
DOUT at 0.83 V. Cold and slow, the small keeper loop leaves that point slowly; the
pred lines of bits 7 and 15 rising after the reset (PRED 0 to 128) tipped those two
latches, which fell over some 30 ns and crossed half supply in the first write cycle.
In silicon a latch resolves at power-up, and DOUT is undefined before the first read,
so this is the bench's start, not the circuit: no read was wrong.

Fix. The image bench sets each output latch by ``.ic`` (DOUT = 0), which holds
through the operating point. The other whole-core benches are unchanged: access reads
before it measures, power and energy read at tt, where the operating point resolved
the latches (DOUT 0x8080 in the power run's reset cycle), and none of them counted a
glitch.

Runs. image at ss in the CI run of commit ff95244 (waveforms read with
tb/measure/check_reads.py's functions, operating point from its log); image at ss after the
fix, signoff sim (its figures are in the README's table).
