Write lost below 1.08 V when WE comes only 1.0 ns before the edge
=================================================================

Case. The core with the extracted array at ss and at sf (0.9 V, 0 C, 50 MHz), every
input through a kit buffer with 100 ps edges and valid only from 1.0 ns before to
0.5 ns after the clock pin's rising edge, writes 0x3C5A into row 5 and 0x96E1 into
row 9 and reads both back. At ss both rows read 0x0000, what the data latches held
before; at sf row 9 reads 0x1440. Reads of the other rows in the same run are right.
The project's benches did not show it: they change every input 0.5 ns after the
previous rising edge, so WE is high through the whole low phase before a write.

Cause. The data latches open only while WE is high in the low phase (control:
dwait = nand(idle, WE), DGATE = nor(CLK, dwait)), so a WE that rises 1.0 ns before
the edge raises DGATE only about 0.25 ns before the edge at ss, too late for the
latches to pass DIN before they close.

Fix. The datasheet and the README give the setup that holds: 1.0 ns for A, RE and DIN
at every corner and for WE from 1.08 V; below 1.08 V, WE of a write must be valid
from the hold time after the previous rising edge. The circuit is unchanged.

Runs. Outside CI, on the extracted array: the case above; the same case with WE
alone valid from 0.5 ns after the previous rising edge writes both rows right at ss
and sf; a 1.0 ns setup on every input writes and reads right at tt, ff, fs and at ss
with 1.08 V.
