Sense slow when the read wordline ends 100 mV past the trip
===========================================================

Case. With the read wordline ended as soon as a mispredicted read bitline is 100 mV
past the trip point, the sense took 2.3 ns from the trip crossing to DOUT at ss,
0.9 V and 0 C. With the wordline held it takes 1.44 ns.

Cause. At ss and 0 C the skewed inverter's PMOS is below threshold with 100 mV of
overdrive, so it charges its output with about 2 uA. The bitline floats once the
wordline is off, and the inverter's rising output lifts it by about 20 mV through
the gate overlap, which takes away a fifth of the overdrive.

Fix. None in the sense. The read wordline must stay on until the latch window
closes, so that the slowest bitline is at least 200 mV past the trip when it stops.
With the wordline ended 220 mV past the trip, the sense is as fast as with it held.

Run. Scratch column bench at ss 0.9 V 0 C, wordline end swept from 100 mV to 220 mV
past the trip.
