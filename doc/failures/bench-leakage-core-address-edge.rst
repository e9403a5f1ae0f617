Whole-core leakage measured over an address edge
================================================

Case. The whole-core leakage bench gave 3.59 uA at ff (1.32 V, 85 C) for the
worse core in the CI run of commit 427ec70. With the cells and latches set by
``.ic`` and every input held low, the same two cores draw 1.36 uA (core 0, all
0000) and 1.35 uA (core 1, all ffff), the same over 5 to 10 ns and 10 to 15 ns.

Cause. The bench wrote the 16 rows with address sources that were PULSE sources
without a pulse count: CLK stopped after 16 pulses, but A0, A1 and A2 went on
toggling. Its window, the last 5 ns (185 to 190 ns at 10 ns a cycle), held the
rising edge of A0 at 185.5 ns. With CLK low the input latches are open, so the
edge went through the address latch into the predecoders of both cores, and its
charge counted as leakage. The same idle cores with A1 high and A0 rising at
12.5 ns drew 3.53 uA over 10 to 15 ns against 1.36 uA over 5 to 10 ns, which
accounts for the old figure.

Fix. The bench no longer writes: both cores' cells, output latches and data
latches start from ``.ic``, CLK, RE, WE and A are held low through sg13g2_buf_2,
and the run is 15 ns from the operating point. It prints each core's current over
5 to 10 ns beside the figure's window (10 to 15 ns) and their difference
(core0_drift_pct, core1_drift_pct), so a window that is not settled or not idle
shows.

Runs. ``signoff sim`` of leakage_core at ff, 2026-12-24, schematic, the bench as
fixed (1.36 uA, drift under 1e-4 percent, states_held 6), and the same bench with
A1 held high and A0 rising at 12.5 ns (3.53 uA), each on a copy of the
configuration whose cells and benches were copied from the work tree.
