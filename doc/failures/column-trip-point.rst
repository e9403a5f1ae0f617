Skewed inverter trip point below 0.65 VDD
=========================================

Case. The aim was a trip point near 0.65 VDD at tt. The inverter reaches 0.576 VDD
(0.691 V at 1.2 V).

Cause. At the trip the PMOS is close to threshold, so the trip point grows only with
the logarithm of the PMOS to NMOS ratio. Going from 0.5u to 3u of PMOS against a
stack of two minimum NMOS moves it from 0.54 to 0.61 VDD. A longer NMOS moves it
by less than 0.02 VDD, because in this kit a longer channel has the lower threshold.

Fix. Two stacked minimum NMOS against a 1.2u PMOS. A wider PMOS adds bitline
capacitance, so the restore energy that a higher trip would save is spent again.

Run. DC sweep of the sense input at tt 1.2 V, ss 0.9 V 0 C and ff 1.32 V 85 C.
