Bitcell loses its state when a transient starts with uic
=========================================================

Case: a read of one column of the array (cells/array.sp with cells/wires.sp) at
ss, 0.9 V, 0 C, with every cell set by ``.ic`` to Q high and the transient run
with ``uic``. RBL0 never reached the sense trip point (0.65 VDD) in 4 ns, and Q
of the read cell sagged to 0.54 V.

Cause: with ``uic`` ngspice skips the operating point, so the device charges of
the PSP models do not match the node voltages given by ``.ic``. Within the
first 10 ps Q fell from VDD to about 0.6 VDD by charge sharing with the read
stack and pull-down gates. The long pull-up (0.15u by 1u, about 2 uA at ss
0.9 V) restores Q only slowly, so the read device was half on and some cells
sat near their trip point.

Fix: no ``uic``. The ``.ic`` values hold the nodes during the operating point,
which then starts the transient from a consistent state. The same read then
tripped 0.75 ns after RWL crossed half supply, and Q stayed within 2 mV of VDD.
Benches that set bitcells by ``.ic`` must check that the operating point
converged (no "Transient op" fallback) and never add ``uic``.
