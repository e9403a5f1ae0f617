Skewed inverter current while the bitline is parked
===================================================

Case. At ff, 1.32 V and 85 C the sense of a mispredicted column used 50 fJ a read,
against 14 fJ at tt.

Cause. After the read wordline ends, the bitline stays near 0.57 V for the rest of
the high phase, where the skewed inverter's NMOS stack still conducts about 8 uA.
At tt the parked level is 0.48 V and the current is 0.2 uA.

Fix. None yet. A footer driven back from the inverter output would cut the current
but needs a reset path during precharge and an extra inverter on the RBL1 side,
which costs more at tt than it saves. No row judges the energy at ff, so this is
recorded and left.

Run. Scratch column bench at ff 1.32 V 85 C, sense supply integrated over a read
cycle less an idle cycle.
