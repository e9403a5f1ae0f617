Simulation accuracy of the long benches
======================================

Every transistor bench runs ngspice's transient with gear integration and the KLU solver. The core benches and
the column slice take 0.1 ns as their print step, which ngspice also takes as the largest time step when no other
is given, and every bench runs at reltol 1e-4. We checked that these settings give converged figures by running
each long bench again at its worst corner for its rows with a reference setting, half the largest step (50 ps) and
reltol 1e-5, and with two cheaper settings, a largest step of 0.2 ns and reltol 1e-3.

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
moves a figure; where CI's own setting does not agree, the bench is tightened. A row that the reference misses
stays missed.

How it is run
-------------

The step is the parameter ``tstep`` of each long deck (tb/image.sp, tb/power_core.sp, tb/power_predictor.sp,
tb/column_mc.sp, tb/access.sp and tb/energy.sp), 0.1 ns by default, and reltol is the variable ``reltol`` of
signoff/annpred.toml, 1e-4 by default. ``signoff sim ... --at tstep=50p -D reltol=1e-5`` sets both for one run;
the benches that tb/run_reads.py, tb/run_power.py and tb/run_slice.py assemble state the header's parameters again
at the end of their decks, as signoff does for a deck bench, so that the given step wins over the deck's default.

``make accuracy`` runs every bench at every setting, one ``signoff sim`` a bench and setting, into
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
of sample M - 1 + k of signoff's default draw (sample k has seed k). At CI's setting the rerun samples gave the CI
run's figures to the last digit (sample 193 at ss: miss margin 200.051 mV; sample 74: hit margin 563.777 mV).

Results
-------

The runs of ``make accuracy`` on 2026-12-25 (commits 3d302ae and 29f48c8, whose benches give the same figures:
the second changed only the model's DOUT deck and gathered four decks' common lines in one include, and the access
deck assembled by signoff was byte for byte the same), with the extracted array and the periphery as schematic;
column_mc's extra settings ran with ``ACC_SETTINGS="halfstep tightreltol midreltol"``, and image at fs with
``ACC_BENCHES=image_fs ACC_SETTINGS="reference before reltol"``, and image at both corners at reltol 3e-4
(``ACC_SETTINGS=modreltol``). Up to ten runs shared the 8 cores, so the CPU
times are those of a loaded machine, and two runs of one deck differ by several percent: we count a setting as
cheaper than the one before the study only when it saves at least 10% of its CPU time. A run whose simulation
stopped gives no figure and agrees with nothing. The tables were typed out by ``python3 tb/accuracy_table.py
build/accuracy``; each value is followed by its distance from the reference.

.. ACCURACY-TABLES

Choices
-------

================= ============================ ============================================= ======================
Bench             Setting that CI takes         Why                                           CPU at the worst
                                                                                            corner, before and now
================= ============================ ============================================= ======================
image             0.1 ns, reltol 3e-4          every setting agrees at tt, where 1e-3 is the  1,253 s, 915 s
                                               cheapest, but 1e-3 moves pred_margin at fs
                                               by 1.03%; 3e-4 agrees at both
power             0.1 ns, reltol 1e-3          every setting agrees; 1e-3 is the cheapest    1,440 s, 670 s
power_n0          0.1 ns, reltol 1e-4          at 1e-3 its generator deck stops on a time    900 s, 900 s
                  (unchanged)                  step too small; the 0.2 ns step agrees but
                                               saves under 10%
energy            0.1 ns, reltol 1e-3          every setting agrees; 1e-3 is the cheapest    309 s, 219 s
access            0.2 ns, reltol 1e-4          1e-3 moves the access time by 1.8%; the       155 s, 132 s
                                               0.2 ns step agrees and saves 15%
column_mc         0.1 ns, reltol 3e-5          the setting before misses: a margin 5.3 mV    62 s, 99 s at ss;
                  (tightened)                  from the reference at ss (the least miss       60 s, 88 s at ff
                                               margin of CI's 200 samples) and 6.6 mV at ff;
                                               3e-5 is the cheapest setting within 5 mV at
                                               both corners (the 50 ps step alone agrees at
                                               ss but not at ff)
================= ============================ ============================================= ======================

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
