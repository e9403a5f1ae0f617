Simulation accuracy of the long benches
=======================================

Every transistor bench runs ngspice's transient with gear integration and the KLU solver. Until this study the core
benches and the column slice took 0.1 ns as their print step, which ngspice also takes as the largest time step
when no other is given, and every bench ran at reltol 1e-4, with nothing to show that their figures had converged.
We ran each long bench again at its worst corner for its rows with a reference setting, half the largest step
(50 ps) and reltol 1e-5, and with two cheaper settings, a largest step of 0.2 ns and reltol 1e-3, and, where those
did not settle the choice, with settings between. The long benches now run at the settings that this study chose
(Choices, below).

A setting agrees with the reference when each of the bench's judged figures lies within its tolerance:

============================================== =========================================================
Figure                                         Tolerance against the reference
============================================== =========================================================
timing (read access, pred_margin)              1%
energy and power (energy ratio, power, the     1%
generator's power)
margin (miss and hit margin)                   5 mV
error counts, correct share, PRED flips a read equal
============================================== =========================================================

For each bench, CI takes the cheapest setting that agrees, chosen on agreement alone and never on which way it
moves a figure; where the setting from before does not agree, the bench is tightened. A row that the reference
misses stays missed.

How it is run
-------------

The step is the parameter ``tstep`` of each long deck (tb/image.sp, tb/power_core.sp, tb/power_predictor.sp,
tb/column_mc.sp, tb/access.sp and tb/energy.sp), and reltol is the variable ``reltol`` of signoff/annpred.toml,
1e-4, or the bench's own where it sets one (Choices, below). ``signoff sim ... --at tstep=50p -D reltol=1e-5
--at reltol=1e-5`` sets both for one run: the benches that tb/run_reads.py, tb/run_power.py and tb/run_slice.py
assemble state the header's parameters again at the end of their decks, as signoff does for a deck bench, so that
the given step wins over the deck's default, and end with the given reltol, which wins over the deck's own.

``make accuracy`` runs every bench at every setting given (by default before, reference, step and reltol), one
``signoff sim`` a bench and setting, into
``build/accuracy/BENCH-SETTING`` with its CPU time in ``build/accuracy/BENCH-SETTING.time``, and
``python3 tb/accuracy_table.py build/accuracy`` types out the tables below from those folders. The worst corners:

============ ========================== ================================================================
Bench        Point                      Why
============ ========================== ================================================================
image        tt, and fs                 the least pred_margin of the five corners in CI (5.23 ns), and
                                        the next least (5.39 ns at fs), once reltol 1e-3 had moved it
                                        by 1.06% there; no corner has an error
power        tt                         its only corner
power_n0     tt                         its only corner
energy       tt, 0.9 V                  its only point
access       ss, 0.9 V                  the longest access time (5.98 ns)
column_mc    ss and ff, four samples    the samples with the least miss and hit margins of CI's 200 at
             each                       each corner (ss: 193 and 74; ff: 27 and 161), each with the
                                        sample after it, since signoff judges no single sample
============ ========================== ================================================================

column_mc reruns a sample by ``--at first_sample=M``: tb/run_slice.py gives the run's sample k the mismatch seed
of sample M - 1 + k of signoff's default draw (sample k has seed k). At the setting before the study the rerun
samples gave the CI run's figures to the last digit (sample 193 at ss: miss margin 200.051 mV; sample 74: hit margin 563.777 mV).

Results
-------

The runs of ``make accuracy`` on 2026-12-25 (commits 3d302ae and 29f48c8, whose benches give the same figures:
the second changed only the model's DOUT deck and gathered four decks' common lines in one include, and the access
deck assembled by signoff was byte for byte the same), with the extracted array and the periphery as schematic;
column_mc's extra settings ran with ``ACC_SETTINGS="halfstep tightreltol midreltol"``, and image at fs with
``ACC_BENCHES=image_fs ACC_SETTINGS="reference before reltol"``, and image at both corners at reltol 3e-4
with ``ACC_BENCHES="image image_fs" ACC_SETTINGS=modreltol``. Up to ten runs shared the 8 cores, so the CPU
times are those of a loaded machine, and two runs of one deck differ by several percent: we count a setting as
cheaper than the one before the study only when it saves at least 10% of its CPU time. A run whose simulation
stopped gives no figure and agrees with nothing. The tables were typed out by ``python3 tb/accuracy_table.py
build/accuracy``; each value is followed by its distance from the reference. "rc 1" beside a power run's CPU time
is ``signoff sim``'s exit status, which is 1 because the power rows miss their limit; those runs printed every
figure. ``make accuracy`` gives every setting both its step and its reltol, so that a setting runs as it did here
whatever a deck now sets by default; the study's runs were made while the decks still took 0.1 ns and
signoff's 1e-4, so the settings that gave only one of the two ran at that default for the other.

image at tt
~~~~~~~~~~~

Cheapest setting within tolerance: reltol 1e-3.

================ ===== ====================== =========================== ================ ================ ================
Figure           Where half step, reltol 1e-5 before: 0.1 ns, reltol 1e-4 0.2 ns step      reltol 1e-3      reltol 3e-4
================ ===== ====================== =========================== ================ ================ ================
image            tt    0                      0 (equal)                   0 (equal)        0 (equal)        0 (equal)
pred_margin      tt    5.23566                5.23398 (-0.03%)            5.23265 (-0.06%) 5.26284 (+0.52%) 5.27368 (+0.73%)
CPU (s)                2,626                  1,253                       1,181            598              915
Within tolerance                              yes                         yes              yes              yes
================ ===== ====================== =========================== ================ ================ ================

image at fs
~~~~~~~~~~~

Cheapest setting within tolerance: reltol 3e-4.

================ ===== ====================== =========================== ================ ================
Figure           Where half step, reltol 1e-5 before: 0.1 ns, reltol 1e-4 reltol 1e-3      reltol 3e-4
================ ===== ====================== =========================== ================ ================
image            fs    0                      0 (equal)                   0 (equal)        0 (equal)
pred_margin      fs    5.39324                5.39186 (-0.03%)            5.44886 (+1.03%) 5.41902 (+0.48%)
CPU (s)                2,668                  1,347                       706              950
Within tolerance                              yes                         no               yes
================ ===== ====================== =========================== ================ ================

Outside tolerance:

- reltol 1e-3: pred_margin fs +1.03%, outside its tolerance

power at tt
~~~~~~~~~~~

Cheapest setting within tolerance: reltol 1e-3.

===================== ===== ====================== =========================== ================ ================
Figure                Where half step, reltol 1e-5 before: 0.1 ns, reltol 1e-4 0.2 ns step      reltol 1e-3
===================== ===== ====================== =========================== ================ ================
function_typical      tt    0                      0 (equal)                   0 (equal)        0 (equal)
power                 tt    328.837                328.911 (+0.02%)            328.894 (+0.02%) 328.413 (-0.13%)
power_flips           tt    0.3125                 0.3125 (equal)              0.3125 (equal)   0.3125 (equal)
power_share           tt    0.5                    0.5 (equal)                 0.5 (equal)      0.5 (equal)
predictor_power_alone tt    229.122                229.335 (+0.09%)            229.377 (+0.11%) 229.325 (+0.09%)
predictor_power_pred  tt    0                      0 (equal)                   0 (equal)        0 (equal)
CPU (s)                     3,119 (rc 1)           1,440 (rc 1)                1,422 (rc 1)     670 (rc 1)
Within tolerance                                   yes                         yes              yes
===================== ===== ====================== =========================== ================ ================

power_n0 at tt
~~~~~~~~~~~~~~

Cheapest setting within tolerance: before: 0.1 ns, reltol 1e-4.

======================== ===== ====================== =========================== ================ ===========
Figure                   Where half step, reltol 1e-5 before: 0.1 ns, reltol 1e-4 0.2 ns step      reltol 1e-3
======================== ===== ====================== =========================== ================ ===========
power_n0                 tt    267.045                267.047 (+0.00%)            266.995 (-0.02%) none
power_n0_errors          tt    0                      0 (equal)                   0 (equal)        none
power_n0_flips           tt    2                      2 (equal)                   2 (equal)        none
power_n0_share           tt    0.5                    0.5 (equal)                 0.5 (equal)      none
predictor_power_alone_n0 tt    151.127                151.385 (+0.17%)            151.395 (+0.18%) none
CPU (s)                        1,813 (rc 1)           900 (rc 1)                  822 (rc 1)       328 (rc 1)
Within tolerance                                      yes                         yes              no
======================== ===== ====================== =========================== ================ ===========

Outside tolerance:

- reltol 1e-3: every figure  none: the run gave no figure, outside its tolerance

energy at tt, 0.9 V
~~~~~~~~~~~~~~~~~~~

Cheapest setting within tolerance: reltol 1e-3.

==================== ========== ====================== =========================== ================= =================
Figure               Where      half step, reltol 1e-5 before: 0.1 ns, reltol 1e-4 0.2 ns step       reltol 1e-3
==================== ========== ====================== =========================== ================= =================
energy_ratio         tt vdd=0.9 0.288734               0.288186 (-0.19%)           0.289075 (+0.12%) 0.289082 (+0.12%)
energy_ratio_stretch tt vdd=0.9 0.288734               0.288186 (-0.19%)           0.289075 (+0.12%) 0.289082 (+0.12%)
energy_reads         tt vdd=0.9 0                      0 (equal)                   0 (equal)         0 (equal)
CPU (s)                         634                    309                         294               219
Within tolerance                                       yes                         yes               yes
==================== ========== ====================== =========================== ================= =================

access at ss, 0.9 V
~~~~~~~~~~~~~~~~~~~

Cheapest setting within tolerance: 0.2 ns step.

================ ========== ====================== =========================== ================ ==============
Figure           Where      half step, reltol 1e-5 before: 0.1 ns, reltol 1e-4 0.2 ns step      reltol 1e-3
================ ========== ====================== =========================== ================ ==============
read_access      ss vdd=0.9 5.94876                5.97971 (+0.52%)            5.97744 (+0.48%) 6.054 (+1.77%)
CPU (s)                     259                    155                         132              123
Within tolerance                                   yes                         yes              no
================ ========== ====================== =========================== ================ ==============

Outside tolerance:

- reltol 1e-3: read_access ss vdd=0.9 +1.77%, outside its tolerance

column_mc at ss
~~~~~~~~~~~~~~~

Cheapest setting within tolerance: 50 ps step.

================= ============================== ====================== =========================== ================== ================= ================= ================= =================
Figure            Where                          half step, reltol 1e-5 before: 0.1 ns, reltol 1e-4 0.2 ns step        reltol 1e-3       50 ps step        reltol 1e-5       reltol 3e-5
================= ============================== ====================== =========================== ================== ================= ================= ================= =================
hit_margin        ss first_sample=193.0 sample 1 564.672                563.855 (-0.8 mV)           561.067 (-3.6 mV)  564.105 (-0.6 mV) 564.59 (-0.1 mV)  564.025 (-0.6 mV) 564.093 (-0.6 mV)
hit_margin        ss first_sample=193.0 sample 2 581.523                580.016 (-1.5 mV)           573.371 (-8.2 mV)  580.259 (-1.3 mV) 581.485 (-0.0 mV) 580.01 (-1.5 mV)  580.239 (-1.3 mV)
hit_margin        ss first_sample=74.0 sample 1  564.652                563.777 (-0.9 mV)           560.432 (-4.2 mV)  564.054 (-0.6 mV) 564.605 (-0.0 mV) 563.731 (-0.9 mV) 564.04 (-0.6 mV)
hit_margin        ss first_sample=74.0 sample 2  582.373                580.869 (-1.5 mV)           576.108 (-6.3 mV)  581.416 (-1.0 mV) 582.382 (+0.0 mV) 581.006 (-1.4 mV) 581.056 (-1.3 mV)
mismatch_failures ss first_sample=193.0 sample 1 0                      0 (equal)                   0 (equal)          0 (equal)         0 (equal)         0 (equal)         0 (equal)
mismatch_failures ss first_sample=193.0 sample 2 0                      0 (equal)                   0 (equal)          0 (equal)         0 (equal)         0 (equal)         0 (equal)
mismatch_failures ss first_sample=74.0 sample 1  0                      0 (equal)                   0 (equal)          0 (equal)         0 (equal)         0 (equal)         0 (equal)
mismatch_failures ss first_sample=74.0 sample 2  0                      0 (equal)                   0 (equal)          0 (equal)         0 (equal)         0 (equal)         0 (equal)
miss_margin       ss first_sample=193.0 sample 1 194.791                200.051 (+5.3 mV)           205.011 (+10.2 mV) 202.804 (+8.0 mV) 198.197 (+3.4 mV) 195.188 (+0.4 mV) 195.548 (+0.8 mV)
miss_margin       ss first_sample=193.0 sample 2 308.35                 310.263 (+1.9 mV)           316.276 (+7.9 mV)  310.8 (+2.4 mV)   308.659 (+0.3 mV) 309.49 (+1.1 mV)  309.534 (+1.2 mV)
miss_margin       ss first_sample=74.0 sample 1  274.499                276.093 (+1.6 mV)           281.464 (+7.0 mV)  281.028 (+6.5 mV) 276.165 (+1.7 mV) 275.322 (+0.8 mV) 275.419 (+0.9 mV)
miss_margin       ss first_sample=74.0 sample 2  302.105                304.6 (+2.5 mV)             308.467 (+6.4 mV)  305.352 (+3.2 mV) 302.701 (+0.6 mV) 303.436 (+1.3 mV) 303.361 (+1.3 mV)
CPU (s)                                          127                    62                          57                 45                77                123               99
Within tolerance                                                        no                          no                 no                yes               yes               yes
================= ============================== ====================== =========================== ================== ================= ================= ================= =================

Outside tolerance:

- before: 0.1 ns, reltol 1e-4: miss_margin ss first_sample=193.0 sample 1 +5.3 mV, outside its tolerance
- 0.2 ns step: hit_margin ss first_sample=193.0 sample 2 -8.2 mV, outside its tolerance
- 0.2 ns step: hit_margin ss first_sample=74.0 sample 2 -6.3 mV, outside its tolerance
- 0.2 ns step: miss_margin ss first_sample=193.0 sample 1 +10.2 mV, outside its tolerance
- 0.2 ns step: miss_margin ss first_sample=193.0 sample 2 +7.9 mV, outside its tolerance
- 0.2 ns step: miss_margin ss first_sample=74.0 sample 1 +7.0 mV, outside its tolerance
- 0.2 ns step: miss_margin ss first_sample=74.0 sample 2 +6.4 mV, outside its tolerance
- reltol 1e-3: miss_margin ss first_sample=193.0 sample 1 +8.0 mV, outside its tolerance
- reltol 1e-3: miss_margin ss first_sample=74.0 sample 1 +6.5 mV, outside its tolerance

column_mc at ff
~~~~~~~~~~~~~~~

Cheapest setting within tolerance: reltol 3e-5.

================= ============================== ====================== =========================== ================= ================== ================= ================= =================
Figure            Where                          half step, reltol 1e-5 before: 0.1 ns, reltol 1e-4 0.2 ns step       reltol 1e-3        50 ps step        reltol 1e-5       reltol 3e-5
================= ============================== ====================== =========================== ================= ================== ================= ================= =================
hit_margin        ff first_sample=161.0 sample 1 588.395                582.582 (-5.8 mV)           582.494 (-5.9 mV) 583.549 (-4.8 mV)  583.223 (-5.2 mV) 588.433 (+0.0 mV) 587.198 (-1.2 mV)
hit_margin        ff first_sample=161.0 sample 2 601.87                 598.561 (-3.3 mV)           597.04 (-4.8 mV)  583.941 (-17.9 mV) 597.945 (-3.9 mV) 601.912 (+0.0 mV) 600.147 (-1.7 mV)
hit_margin        ff first_sample=27.0 sample 1  611.648                607.227 (-4.4 mV)           607.143 (-4.5 mV) 595.031 (-16.6 mV) 607.289 (-4.4 mV) 611.63 (-0.0 mV)  610.298 (-1.4 mV)
hit_margin        ff first_sample=27.0 sample 2  611.827                605.226 (-6.6 mV)           605.226 (-6.6 mV) 583.143 (-28.7 mV) 605.519 (-6.3 mV) 611.441 (-0.4 mV) 610.335 (-1.5 mV)
mismatch_failures ff first_sample=161.0 sample 1 0                      0 (equal)                   0 (equal)         0 (equal)          0 (equal)         0 (equal)         0 (equal)
mismatch_failures ff first_sample=161.0 sample 2 0                      0 (equal)                   0 (equal)         0 (equal)          0 (equal)         0 (equal)         0 (equal)
mismatch_failures ff first_sample=27.0 sample 1  0                      0 (equal)                   0 (equal)         0 (equal)          0 (equal)         0 (equal)         0 (equal)
mismatch_failures ff first_sample=27.0 sample 2  0                      0 (equal)                   0 (equal)         0 (equal)          0 (equal)         0 (equal)         0 (equal)
miss_margin       ff first_sample=161.0 sample 1 668.033                672.044 (+4.0 mV)           673.542 (+5.5 mV) 668.491 (+0.5 mV)  671.155 (+3.1 mV) 668.019 (-0.0 mV) 669.654 (+1.6 mV)
miss_margin       ff first_sample=161.0 sample 2 674.405                680.819 (+6.4 mV)           679.846 (+5.4 mV) 670.125 (-4.3 mV)  679.295 (+4.9 mV) 674.955 (+0.6 mV) 676.123 (+1.7 mV)
miss_margin       ff first_sample=27.0 sample 1  637.594                640.784 (+3.2 mV)           639.756 (+2.2 mV) 650.4 (+12.8 mV)   641.353 (+3.8 mV) 637.595 (+0.0 mV) 639.215 (+1.6 mV)
miss_margin       ff first_sample=27.0 sample 2  666.153                669.182 (+3.0 mV)           669.021 (+2.9 mV) 667.759 (+1.6 mV)  669.427 (+3.3 mV) 666.107 (-0.0 mV) 667.623 (+1.5 mV)
CPU (s)                                          115                    60                          62                42                 70                110               88
Within tolerance                                                        no                          no                no                 no                yes               yes
================= ============================== ====================== =========================== ================= ================== ================= ================= =================

Outside tolerance:

- before: 0.1 ns, reltol 1e-4: hit_margin ff first_sample=161.0 sample 1 -5.8 mV, outside its tolerance
- before: 0.1 ns, reltol 1e-4: hit_margin ff first_sample=27.0 sample 2 -6.6 mV, outside its tolerance
- before: 0.1 ns, reltol 1e-4: miss_margin ff first_sample=161.0 sample 2 +6.4 mV, outside its tolerance
- 0.2 ns step: hit_margin ff first_sample=161.0 sample 1 -5.9 mV, outside its tolerance
- 0.2 ns step: hit_margin ff first_sample=27.0 sample 2 -6.6 mV, outside its tolerance
- 0.2 ns step: miss_margin ff first_sample=161.0 sample 1 +5.5 mV, outside its tolerance
- 0.2 ns step: miss_margin ff first_sample=161.0 sample 2 +5.4 mV, outside its tolerance
- reltol 1e-3: hit_margin ff first_sample=161.0 sample 2 -17.9 mV, outside its tolerance
- reltol 1e-3: hit_margin ff first_sample=27.0 sample 1 -16.6 mV, outside its tolerance
- reltol 1e-3: hit_margin ff first_sample=27.0 sample 2 -28.7 mV, outside its tolerance
- reltol 1e-3: miss_margin ff first_sample=27.0 sample 1 +12.8 mV, outside its tolerance
- 50 ps step: hit_margin ff first_sample=161.0 sample 1 -5.2 mV, outside its tolerance
- 50 ps step: hit_margin ff first_sample=27.0 sample 2 -6.3 mV, outside its tolerance

Choices
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Setting that CI takes
     - Why
     - CPU at the worst corner, before and now
   * - image
     - 0.1 ns, reltol 3e-4
     - every setting agrees at tt, where 1e-3 is the cheapest, but 1e-3 moves pred_margin at fs by 1.03%; 3e-4
       agrees at both
     - 1,253 s, 915 s
   * - power
     - 0.1 ns, reltol 1e-3
     - every setting agrees; 1e-3 is the cheapest
     - 1,440 s, 670 s
   * - power_n0
     - 0.1 ns, reltol 1e-4 (unchanged)
     - at 1e-3 its generator deck stops on a time step too small; the 0.2 ns step agrees but saves under 10%
     - 900 s, 900 s
   * - energy
     - 0.1 ns, reltol 1e-3
     - every setting agrees; 1e-3 is the cheapest
     - 309 s, 219 s
   * - access
     - 0.2 ns, reltol 1e-4
     - 1e-3 moves the access time by 1.8%; the 0.2 ns step agrees and saves 15%
     - 155 s, 132 s
   * - column_mc
     - 0.1 ns, reltol 3e-5 (tightened)
     - the setting before misses: a margin 5.3 mV from the reference at ss (the least miss margin of CI's 200
       samples) and 6.6 mV at ff; 3e-5 is the cheapest setting within 5 mV at both corners (the 50 ps step alone
       agrees at ss but not at ff)
     - 62 s, 99 s at ss; 60 s, 88 s at ff

Each bench that takes its own reltol says so beside its ``.tran`` line: tb/image.sp and tb/column_mc.sp with an
``.option`` line, tb/energy.sp through its control block (``.csparam``, since an option takes no parameter), and
power through tb/run_power.py, which writes it into both of power's decks and not into power_n0's, which share
them. A run given ``--at reltol=X`` takes X over any of these: the runners state it last, and energy's control block
reads the parameter. Two more runs checked the benches as CI now runs them, against the study's runs at the same
setting: power (``signoff sim signoff/annpred.toml power --corner tt``, 686 s) gave 328.413 uW as power-reltol did,
and energy gave 0.289082 as energy-reltol did; energy given ``--at reltol=1e-4`` gave 0.288186 as energy-before did.
A rerun of column_mc's sample 193 at ss gave the midreltol run's 195.548 mV.

The reference moves no row across its limit: the least miss margin at ss is 194.8 mV at the reference against the
100 mV limit, and every error count is the same at every setting that ran to its end.

The CI run of commit 26a44d9, the first at these settings, gave each bench the figures of the study's run at the
same setting: pred_margin 5.27368 ns at tt and 5.41902 ns at fs, power 328.413 uW, the energy ratio 0.289082, the
access time 5.97744 ns at ss, and the least miss margin 195.548 mV at ss (sample 193) and hit margin 587.198 mV at
ff (sample 161).

Figures that no row judges
--------------------------

The image bench also prints the earliest and latest clock-to-DOUT times of its reads, which no row judges. They set
the generator's DOUT input delays in the flow (6.04 ns for setup at ss and 1.40 ns for hold at ff, from the runs at
reltol 1e-4 of the CI run of commit afdafb3). They converge more slowly than pred_margin:

=========== ================================ =============== =============== ===============
Point       Figure                           Reference       reltol 1e-4     reltol 3e-4
=========== ================================ =============== =============== ===============
tt          dout_first_ns, dout_last_ns      1.856, 1.935    1.840, 1.930    1.787, 1.912
fs          dout_first_ns, dout_last_ns      1.689, 1.750    1.669, 1.750    1.623, 1.734
=========== ================================ =============== =============== ===============

At 1e-4 they lie within 1.2% of the reference, at 3e-4 up to 3.9% early. So the flow keeps the figures from the runs
at 1e-4, and the image bench's DOUT times in CI (6.09 ns at ss and 1.38 ns at ff in the CI run of commit 26a44d9)
are not used for it. The flow's setup slack (0.593 ns) and hold slack (0.176 ns) are larger than any of these
differences.
