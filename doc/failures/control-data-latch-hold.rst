Data latches still open half a nanosecond after the rising edge at ss
=====================================================================

Case. The access bench at ss, 0.9 V, 0 C writes 0f0f into row 0 and then f0f0 into
row 15, each input changed 0.5 ns (the stated hold time) after the rising edge. Row 0
came out as 0000 in columns 0 to 3 and 8 to 11: the data latch of a bit whose DIN fell
after the edge followed the new value about 0.8 ns after the clock pin, so the write
took the next cycle's data. The read of row 0 then showed those bits wrong.

Cause. The data latches' gate came three gates after CLK: the latch window (a NOR3),
a NAND2 with WE, whose 0.3u PMOS drove the 16 latches' PMOS pass devices and
feedback, and an inverter for the NMOS side. At ss this took 1.1 ns to half supply,
and a falling input passes through the NMOS pass device until its gate is low. The
write_release bench, which then tied all 16 data inputs to one buffer, did not show
it, although its latch node dipped to 0.53 V.

Fix. The data latches' gate is now one gate from CLK (control_dgate, a NOR2 of CLK
and the write-wait signal with a 1.2u NMOS on CLK) and its complement one more
(control_dgateb, 1.6u PMOS). write_release now gives every data input its own buffer,
writes DIN rising and falling, and prints latch_close_ns, the time from the clock pin
to the last latch gate past half supply; the project row holds it at 0.3 ns.

Runs. access at ss before the fix (signoff sim; t_access_ns could not be measured,
since those bits never moved in the measured read); write_release at ss: 0.20 ns after
the fix, about 0.9 ns with the old gate in the same bench (scratch copy).
