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

We ran them twice. The first set (2026-12-24 and 2026-12-25) was on the schematics with estimated wire loads,
before the array was drawn; the column_mc and predictor_gates runs were on the decks of commit 421a5ed, the others
on the work tree while the column slice and the replica were being changed (parent commit 6bdf5d9), on blocks that
those changes do not touch. The second set (2026-12-25, commit 3d302ae, ``make crossings``) is on the extracted
array: every bench that holds the array simulates its extraction with the periphery as schematic, and the column
slices carry the extracted array's line capacitances. It adds the access bench and the model's access time, which
the drawing moved most. No block stopped working and no row was missed at any point in either set.

How it is run
-------------

``make crossings`` runs every bench of the table below at the four points, one ``signoff sim`` a bench and point,
for example::

    signoff sim signoff/annpred.toml write_release --corner ff --at vdd=1.32 --at temp=0 -j 2 \
        --out build/crossings/write_release/ff-1.32V-0C

It goes on after a failed run and lists the failed runs at the end. The folder and the cores can be set with
``CROSS_OUT`` and ``CROSS_JOBS``, the benches with ``CROSS_BENCHES``. The second set ran as three ``make
crossings`` side by side, each with ``CROSS_JOBS=1`` and its own ``CROSS_BENCHES`` (the first two and the last
three predictor_gates pieces, and the other benches), beside the runs of ``make accuracy``, into the default
folder: each run lies in ``build/crossings/BENCH/POINT``, POINT as ``ss-0.9V-0C``, and column_mc's 20 samples in
``build/crossings/column_mc/ff-0.9V-85C-20``. The bitcell's SNM rows name 100 samples, and snm runs 20 samples a
point here to keep the runs short. column_mc runs two mismatch samples a point, plus 20 at ff 0.9 V 85 C.

=============================================== ======================= ==================================================
Block                                           Bench                   Rows judged at each point
=============================================== ======================= ==================================================
bitcell                                         snm                     hold SNM mean and sigma (goal: mean minus 4 sigma
                                                                        at least 120 mV, at 0.9 V)
array                                           leakage                 leakage (at most 2 nA a bit), leakage_states (2)
control, decoder, write driver                  write_release           write_release_errors (0), write_release_latch_close
                                                                        (at most 0.3 ns), write_release_margin (at least
                                                                        0.2 ns)
predictor generator                             predictor_gates_r0 to   each piece's PRED errors (0)
                                                _r14
sense, precharge, pred line buffer, replica     column_mc               mismatch_failures (0), miss and hit margin (at
                                                                        least 100 mV)
the core's read path                            access                  read_access (at most 8 ns, set at 0.9 V)
the model's block decks                         model_access            model_access (at most 8 ns, set at 0.9 V)
=============================================== ======================= ==================================================

Two of the four points are corners of sign-off for the benches whose rows are set at 0.9 V: ss 0.9 V 0 C is the ss
corner, and ff 0.9 V 85 C is what the ff corner (85 C) gives with the supply held at 0.9 V. Their access and
model_access figures therefore equal CI's.

Write release
-------------

Control, decoder, one write driver and three cells, writing rows 3, 4 and 5 in turn. Below 1.08 V the bench
clocks at 50 MHz, at 1.32 V at 100 MHz. Each cell gives the figure on schematics with estimated loads, then on the
extracted loads.

============== ============ =============== ================= ============= =======
Point          write_errors latch_close_ns  release_margin_ns wwl_early_mv  Rows
============== ============ =============== ================= ============= =======
ss 0.9 V 0 C   0, 0         0.203, 0.261    2.045, 2.305      0.27, 0.27    all met
ff 0.9 V 85 C  0, 0         0.108, 0.138    1.073, 1.212      0.41, 0.39    all met
ss 0.9 V 85 C  0, 0         0.187, 0.243    1.937, 2.169      0.30, 0.29    all met
ff 1.32 V 0 C  0, 0         0.050, 0.064    0.501, 0.566      0.59, 0.55    all met
============== ============ =============== ================= ============= =======

The latches close later on the extracted loads, since the data latches' gate line now carries its wire
(doc/failures/control-data-latch-wire.rst), and the release margin grows with the written wordline's load. The
latest closing, 0.261 ns at ss 0.9 V 0 C, is the ss corner's, within the row's 0.3 ns; the least release margin,
0.57 ns at ff 1.32 V 0 C, is under the ff corner's 0.62 ns and 2.8 times the row's 0.2 ns.

Array leakage
-------------

The array alone, wordlines low and bitlines precharged, in both data states (first on the schematic array, then on
its extraction). The leakage row is specified at ff 1.32 V 85 C, where CI measures 1.51 nA a bit on the extraction;
every point below is lower, and both states held at every point in both sets.

============== ======================================= =========
Point          leak_per_bit_na (nA), schematic, drawn  Rows
============== ======================================= =========
ss 0.9 V 0 C   0.0012, 0.0014                          all met
ff 0.9 V 85 C  1.132, 1.137                            all met
ss 0.9 V 85 C  0.0123, 0.0126                          all met
ff 1.32 V 0 C  0.0949, 0.1186                          all met
============== ======================================= =========

Bitcell hold SNM
----------------

One cell's hold butterfly, 20 mismatch samples a point. The bench holds the bitcell's schematic alone, which the
drawing does not change, and the second set gave the first set's figures to the last digit. The SNM rows are set
at 0.9 V, so the figures at ff 1.32 V 0 C are for information. The last column is the goal's figure, mean minus
4 sigma, against at least 120 mV.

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

The predictor generator's gates alone on the image case's reads, checked by tb/measure/check_reads.py. The first set
ran the third design's synth netlist in two halves, predictor_gates_n1 and _n0 (``make crossings
CROSS_BENCHES="predictor_gates_n1 predictor_gates_n0" CROSS_JOBS=1``, 2026-12-25, commit 421a5ed). The second set
ran the fourth design's routed netlist with its wire in the five pieces that CI runs, each from a reset: _r0 (the
write and rows 0 and 1), _r2 (rows 2 to 5), _r6 (rows 6 to 9, NSEL from 1 to 0), _r10 (rows 10 to 13) and _r14
(rows 14 and 15). At every point, in both sets, every piece gave no PRED error, no wrong read and no glitch.

============== ============================================ ============================================
Point          First set: n1, n0 (pred, read, glitch)        Second set: r0, r2, r6, r10, r14
============== ============================================ ============================================
ss 0.9 V 0 C   0 0 0, 0 0 0                                  0 errors in each
ff 0.9 V 85 C  0 0 0, 0 0 0                                  0 errors in each
ss 0.9 V 85 C  0 0 0, 0 0 0                                  0 errors in each
ff 1.32 V 0 C  0 0 0, 0 0 0                                  0 errors in each
============== ============================================ ============================================

Before the split the whole image case (35 cycles) ran at the same points on the synth netlist, with the same
result (2026-12-24, schematic).

Column slice (column_mc)
------------------------

The far column written and read both ways under mismatch, on the slice with the final replica stack and its
unselected wordlines merged (doc/column-slice.rst). signoff takes no single mismatch sample, so each point ran two
(seeds 1 and 2), and ff 0.9 V 85 C ran 20. The margins are the least over the point's samples, and the strobe is
the time from the clock pin to the output latches opening. The first set is on the estimated loads (the column_mc
deck of commit 421a5ed), the second on the extracted array's loads.

================= ======= ======== ================= ================= ================= =====================
Point             Samples Failures Miss margin (mV)  Hit margin (mV)   Write margin (mV) Strobe (ns)
                                   estimated, drawn  estimated, drawn  drawn             estimated, drawn
================= ======= ======== ================= ================= ================= =====================
ss 0.9 V 0 C      2       0, 0     187.7, 201.3      577.4, 571.3      900               4.16-4.53, 4.82-5.23
ff 0.9 V 85 C     2       0, 0     370.1, 381.4      443.1, 437.8      900               2.05-2.15, 2.37-2.49
ss 0.9 V 85 C     2       0, 0     290.4, 300.1      524.2, 517.1      900               4.00-4.29, 4.63-4.96
ff 1.32 V 0 C     2       0, 0     597.4, 613.0      638.9, 630.7      1320              0.95-0.98, 1.10-1.13
ff 0.9 V 85 C     20      0, 0     370.1, 381.4      439.9, 433.6      900               2.05-2.28, 2.37-2.65
================= ======= ======== ================= ================= ================= =====================

The extracted loads slow the strobe by about a sixth and move both margins by under 14 mV. Every row of the slice
is met at every point. The least hit margin of all is at ff 0.9 V 85 C (433.6 mV over 20 samples), where the
leakiest unselected cells meet the weakest read current and, at 50 MHz, the longest high phase: the leaking
bitline stays well above the trip, which sits near 0.31 V at 0.9 V.

Read access
-----------

The access bench (the core with the extracted array, a mispredicted read of the far row) and the model's access time
from its three delay decks on the extracted loads, each at 0.9 V where its row is set, and at ff 1.32 V 0 C for
information. Neither was run at the crossings on schematics. Every read was right and no DOUT bit moved in the
bench's second read at any point.

============== ============== ================= ====================== =======
Point          read_access    model_access      Model over transistors Rows
============== ============== ================= ====================== =======
ss 0.9 V 0 C   5.980 ns       5.997 ns          +0.3%                  met
ff 0.9 V 85 C  2.844 ns       2.894 ns          +1.8%                  met
ss 0.9 V 85 C  5.638 ns       5.657 ns          +0.3%                  met
ff 1.32 V 0 C  1.279 ns       1.313 ns          +2.6%                  met
============== ============== ================= ====================== =======

At 0.9 V the slow process reads faster hot than cold (5.64 against 5.98 ns), since near threshold the lower
threshold voltage at 85 C outweighs the lower mobility; the longest access of all is the ss corner's, which CI holds.
