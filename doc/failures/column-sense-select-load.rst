Pred select loading the skewed inverter
=======================================

Case. With stand-in column loads, a transmission-gate select driven straight from the skewed inverters slowed
the inverter output by 0.14 ns at ss, 0.9 V and 0 C.

Cause. With its gate on, the select hangs the data node and the latch input gates
on the skewed inverter, which has almost no drive near its trip point.

Fix. The skewed inverters drive gates only: a small inverter on the RBL0 side and
the AOI select on the RBL1 side.

Run. Scratch column bench, stage crossings at ss 0.9 V 0 C.
