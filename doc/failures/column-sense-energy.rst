Mispredicted column energy over budget at 1.2 V
===============================================

Case. A mispredicted column used 41 fJ a read at tt and 1.2 V with the first sense
sizes, against 25 fJ budgeted (0.20 pJ for eight columns).

Cause. The sense took 19 fJ, mostly in the skewed inverters and the select gate,
and the read bitline restore took 22 fJ for a stop 0.73 V below VDD.

Fix. The skewed inverter PMOS went from 1.5u to 1.2u and every device that only
switches while the bitlines are precharged went to minimum width. The sense now
takes 14 fJ. The column is still at 36 fJ (22 fJ restore, 14 fJ sense) with the
read wordline ended 100 mV past the trip, so this stays open. At 0.9 V it is
19 fJ, above the 15 fJ that the energy ratio assumes. The restore part only falls
if the bitline stops nearer the trip point.

Run. Scratch column bench at tt 1.2 V, column supply and precharge supply
integrated over a read cycle less an idle cycle.
