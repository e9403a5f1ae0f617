Crossings of supply and temperature
===================================

The sign-off corners pair the slow process with the low supply and the cold end (ss and sf at 0.9 V, 0 C) and the
fast process with the high supply and the hot end (ff and fs at 1.32 V, 85 C). The specification allows any supply
from 0.9 to 1.32 V and any temperature from 0 to 85 C at any process, so we ran each block's shortest bench once,
outside CI, at four crossings of those ranges:

============== ======= ====== ==== ===============================================================
Point          Process VDD    Temp Why
============== ======= ====== ==== ===============================================================
ss 0.9 V 0 C   ss      0.9 V  0 C  slow and cold, the ss corner of sign-off itself, for comparison
ff 0.9 V 85 C  ff      0.9 V  85 C fast and hot at the low supply: most leakage against least drive
ss 0.9 V 85 C  ss      0.9 V  85 C slow and hot at the low supply
ff 1.32 V 0 C  ff      1.32 V 0 C  fast and cold at the high supply: the fastest edges
============== ======= ====== ==== ===============================================================

The macro contains no resistor or capacitor of the kit. The only capacitors in its netlists and benches are the
wire-load estimates (ideal capacitors at the nominal values of the kit's extraction rules) and the benches' loads,
and none of them follows a corner. The crossing of passives against transistors therefore does not apply.

Every figure below is from the schematics with estimated wire loads, from runs of 2026-12-24 and 2026-12-25. The
column_mc and predictor_gates runs are on the decks of commit 421a5ed; the others ran on the work tree while the column slice and the replica were being changed
(parent commit 6bdf5d9), on blocks that those changes do not touch. No block stopped working and no row was missed
at any point.

How it is run
-------------

``make crossings`` runs every bench of the table below at the four points, one ``signoff sim`` a bench and point,
for example::

    signoff sim signoff/annpred.toml write_release --corner ff --at vdd=1.32 --at temp=0 -j 2 \
        --out build/crossings/write_release/ff-1.32V-0C

It goes on after a failed run and lists the failed runs at the end. The folder and the cores can be set with
``CROSS_OUT`` and ``CROSS_JOBS``, the benches with ``CROSS_BENCHES``. The runs below were made with
``CROSS_JOBS=1`` and ``CROSS_OUT`` set to a folder of their own under build/, each run in its folder's
``BENCH/POINT``. The bitcell's SNM rows name 100 samples, and snm runs 20 samples a point
here to keep the runs short. column_mc runs two mismatch samples a point, plus 20 samples at ff 0.9 V 85 C.

=============================================== ======================= ==================================================
Block                                           Bench                   Rows judged at each point
=============================================== ======================= ==================================================
bitcell                                         snm                     hold SNM mean and sigma (goal: mean minus 4 sigma
                                                                        at least 120 mV, at 0.9 V)
array                                           leakage                 leakage (at most 2 nA a bit), leakage_states (2)
control, decoder, write driver                  write_release           write_release_errors (0), write_release_latch_close
                                                                        (at most 0.3 ns), write_release_margin (at least
                                                                        0.2 ns)
predictor generator                             predictor_gates_n1, _n0 predictor_gates_n1 and _n0 (0 PRED
                                                                        errors each)
sense, precharge, pred line buffer, replica     column_mc               mismatch_failures (0)
=============================================== ======================= ==================================================

Write release
-------------

Control, decoder, one write driver and three cells, writing rows 3, 4 and 5 in turn (``make crossings
CROSS_BENCHES="write_release leakage snm" CROSS_JOBS=1`` with that folder, 2026-12-24,
schematic). Below 1.08 V the bench clocks at 50 MHz, at 1.32 V at 100 MHz. CPU is ngspice's total analysis time.

============== ============ ============== ================= ============ ======= =======
Point          write_errors latch_close_ns release_margin_ns wwl_early_mv Rows    CPU (s)
============== ============ ============== ================= ============ ======= =======
ss 0.9 V 0 C   0            0.203          2.045             0.27         all met 29.9
ff 0.9 V 85 C  0            0.108          1.073             0.41         all met 30.7
ss 0.9 V 85 C  0            0.187          1.937             0.30         all met 23.7
ff 1.32 V 0 C  0            0.050          0.501             0.59         all met 20.5
============== ============ ============== ================= ============ ======= =======

The release margin is least at ff 1.32 V 0 C, 0.50 ns against 0.55 ns at the ff corner (1.32 V, 85 C), and still
2.5 times the row's 0.2 ns.

Array leakage
-------------

The array alone, wordlines low and bitlines precharged, in both data states (same command and date, schematic).
The leakage row is specified at ff 1.32 V 85 C, where CI measures 1.47 nA a bit; the points below are all lower.

============== ===================== =========== ========= =======
Point          leak_per_bit_na (nA)  states_held Rows      CPU (s)
============== ===================== =========== ========= =======
ss 0.9 V 0 C   0.0012                2           all met   8.4
ff 0.9 V 85 C  1.132                 2           all met   8.2
ss 0.9 V 85 C  0.0123                2           all met   7.9
ff 1.32 V 0 C  0.0949                2           all met   8.0
============== ===================== =========== ========= =======

Bitcell hold SNM
----------------

One cell's hold butterfly, 20 mismatch samples a point (same command and date, schematic). The SNM rows are set at
0.9 V, so the figures at ff 1.32 V 0 C are for information. The last column is the goal's figure, mean minus
4 sigma, against at least 120 mV. The 20 samples of a point took 10 to 12 s of wall time on one core.

============== ========= ========== ==================== =====================
Point          Mean (mV) Sigma (mV) Least, greatest (mV) Mean - 4 sigma (mV)
============== ========= ========== ==================== =====================
ss 0.9 V 0 C   401.0     5.71       388.9, 408.8         378.1
ff 0.9 V 85 C  312.1     12.57      291.8, 330.9         261.8
ss 0.9 V 85 C  376.3     8.10       364.1, 388.8         343.9
ff 1.32 V 0 C  440.9     14.86      417.4, 463.1         381.4
============== ========= ========== ==================== =====================

Predictor gates
---------------

The predictor generator's gate netlist alone on the image case's reads, checked by tb/measure/check_reads.py, in
its two halves: predictor_gates_n1 (rows 0 to 7 at N = 1, after one write) and predictor_gates_n0 (rows 6 and 7 at
N = 1, then NSEL 0 and rows 8 to 15), one `signoff sim` a half and point, all eight side by side on one core each
(the commands of ``make crossings`` for the two benches; 2026-12-25, commit 421a5ed, schematic, run folders
``build/crossings/BENCH/POINT``). The time is the wall time of the run, from its deck's and log's file times.
These runs were on the synth netlist of the third design. The benches are now five pieces on the fourth design's
routed netlist (predictor_gates_r0 to _r14, which ``make crossings`` names), and they have not been run at the
crossings.

============== ===== =========== =========== ============ ===== ========
Point          Half  pred_errors read_errors glitch_reads Row   Time (s)
============== ===== =========== =========== ============ ===== ========
ss 0.9 V 0 C   n1    0           0           0            met   276
ss 0.9 V 0 C   n0    0           0           0            met   304
ff 0.9 V 85 C  n1    0           0           0            met   272
ff 0.9 V 85 C  n0    0           0           0            met   300
ss 0.9 V 85 C  n1    0           0           0            met   261
ss 0.9 V 85 C  n0    0           0           0            met   289
ff 1.32 V 0 C  n1    0           0           0            met   275
ff 1.32 V 0 C  n0    0           0           0            met   298
============== ===== =========== =========== ============ ===== ========

Before the split the whole image case (35 cycles) ran at the same points, with the same result: no PRED error, no
wrong read and no glitch at any point (``make crossings CROSS_BENCHES=predictor_gates
CROSS_JOBS=1`` with that folder, 2026-12-24, schematic; 742 to 843 s a run).

Column slice (column_mc)
------------------------

The far column written and read both ways under mismatch, on the slice with the final replica stack and its
unselected wordlines merged (doc/column-slice.rst; ``make crossings CROSS_BENCHES=column_mc CROSS_JOBS=2
CROSS_OUT=build/crossings``, 2026-12-24, the column_mc deck of commit 421a5ed, schematic, run folders
``build/crossings/column_mc/POINT``). signoff takes no single mismatch sample, so each point ran two (seeds 1
and 2), and ff 0.9 V 85 C ran 20 more. The margins are the least over the point's samples; the strobe is the time
from the clock pin to the output latches opening; CPU is ngspice's total analysis time, the mean a sample, with
other runs sharing the machine.

================= ======= ======== ============ =========== ============ ============ ========
Point             Samples Failures Miss margin  Hit margin  Write margin Strobe       CPU (s)
================= ======= ======== ============ =========== ============ ============ ========
ss 0.9 V 0 C      2       0        187.7 mV     577.4 mV    900 mV       4.16-4.53 ns 15.3
ff 0.9 V 85 C     2       0        370.1 mV     443.1 mV    900 mV       2.05-2.15 ns 14.6
ss 0.9 V 85 C     2       0        290.4 mV     524.2 mV    900 mV       4.00-4.29 ns 11.2
ff 1.32 V 0 C     2       0        597.4 mV     638.9 mV    1320 mV      0.95-0.98 ns 12.2
ff 0.9 V 85 C     20      0        370.1 mV     439.9 mV    900 mV       2.05-2.28 ns 13.2
================= ======= ======== ============ =========== ============ ============ ========

The first form of the slice (526 devices, commit 8e56614) gave at the same points and seeds: ss 0.9 V 0 C 267.9 and
581.3 mV, ff 0.9 V 85 C 398.3 and 448.6 mV (388.3 and 439.1 mV over 20 samples), ss 0.9 V 85 C 332.1 and 529.3 mV,
ff 1.32 V 0 C 603.7 and 643.3 mV (miss and hit margin). The two forms draw different mismatch for the same seed
(doc/column-slice.rst), so the figures of a sample differ between them: seed 1 at ss 0.9 V 0 C is the merged
form's lowest sample at ss (187.7 mV).

Every row of the slice is met at every point. The least hit margin of all is at ff 0.9 V 85 C (439 mV over 20
samples), where the leakiest unselected cells meet the weakest read current and, at 50 MHz, the longest high
phase: the leaking bitline stays well above the trip, which sits near 0.31 V at 0.9 V.
