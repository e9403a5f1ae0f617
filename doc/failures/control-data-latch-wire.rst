Data latch gate too slow once its wire was counted
==================================================

Case. Once the drawn column pitch was known, the control's lines that run along the whole array (PCHG_N,
LAT_EN, LAT_ENB, WD_EN, DGATE, DGATEB) got a wire estimate of 17.0 fF each (cells/wires.sp, wires_control).
write_release then gave latch_close_ns = 0.41 ns at ss and 0.30 ns at sf (signoff sim of write_release at all
five corners on the extracted loads), over the project row's 0.3 ns.

Cause. The data latches' gate DGATE and its complement were sized for the 16 latches and about 20 fF, with no
wire in the netlist, so their closing edges slowed by about half with 17 fF more.

Fix. The closing devices grew with the load: control_dgate's NMOS on CLK from 1.2u to 2.2u and control_dgateb's
PMOS from 1.6u to 3.0u. write_release at ss and sf (signoff sim, same loads): latch_close_ns 0.26 and 0.19 ns, no
write error.
