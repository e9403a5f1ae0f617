Design review
=============

The plan was reviewed before any circuit was drawn, and again when a second set of cases came in. Each row gives
the failing case in short, its severity, what the design does about it, and the test or run that covers it with
its latest result. "CI run" is the CI run of commit afdafb3 (see the README's results); the CI run of commit 373ae21
gave the same figures for every row that it had. Rows R1, R4, R11, R17, R18, R22, case 3, case 5 and the fourth
round's rows give the runs of 2026-12-25 on the generator's fourth design, which they name: `signoff sim` runs at
one corner and the CI run of commit 3b81b1c. The array is drawn and
extracted there: every bench that holds the array simulates its extraction with the periphery as schematic, and
the column slices take the extracted line loads. The long benches have since moved to the settings that the
convergence study chose (R24), which moved their figures by less than the study's tolerances; the README gives them
from the CI run of commit 26a44d9.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test and latest result
   * - R1
     - Power at 1.2 V, 100 MHz, 50% correct prediction: the predictor's flip-flops, adder and clock tree alone
       take most of the 150 uW.
     - serious
     - Sum starting at 2^N (no rounding adder), clock gates on the sum and count (read flag), PRED (window end)
       and NSEL (window start), read enable on the predecoders only, self-timed RWL.
     - power (N = 4, one whole window of 16 reads) and power_n0 (N = 0, 8 measured reads) print power_uw, core_uw
       and predictor_uw, the generator being the stock flow's routed netlist with its extracted wire, on streams of
       distinct words with 50% correct prediction. signoff sim of power_split and power_n0_split, tt, extracted
       array: 328.9 uW at N = 4 (core 99.6 uW, generator 229.3 uW) and 267.1 uW at N = 0 (core 115.7 uW, generator
       151.4 uW), with no read, glitch or PRED error. Both power rows are missed and pending; four attempts at the
       generator, the split of its energy and a floor analysis (about 120 uW for the generator and 91 uW for the
       core at N = 4 in this kit) are recorded in doc/failures/predictor-power.rst.
   * - R2
     - A transparent output latch shows pred first and the stored bit later, so DOUT glitches and a first-crossing
       access time reads far too short.
     - serious
     - The replica column's strobe opens the output latch once, after the slowest column has tripped.
     - access measures the last DOUT crossing after a previous DOUT equal to the pred word and to its complement
       (moved_bits counts bits that move when they must hold); image and power count every read with more than
       one DOUT transition as an error. CI run, extracted array: access 2.84 to 5.98 ns over the five corners at 0.9 V,
       no wrong or moved bit; image counted no glitch at any of the five corners, nor power at tt, nor energy
       at tt (every DOUT bit of its 8 reads). The CI run of ff95244 had counted one glitch in image at ss,
       before the first read, from output latches that the operating point left balanced; the bench now sets
       them (doc/failures/bench-output-latch-operating-point.rst).
   * - R3
     - The write driver let go at the falling edge while the far WWL was still high, so the cell saw a read
       disturb on new data.
     - serious
     - Inputs latched at the rising edge; the write driver has its own enable, held until a replica of the write
       wordline path shows the wordline low.
     - column_mc writes both values into the far cell through the real control and decoder and judges the stored
       nodes at the next rising edge, 200 samples at ss and ff: no failure in either (least miss margin 200.1 mV at
       ss and 640.8 mV at ff, least hit margin 563.8 and 582.6 mV; CI run, slice on the extracted loads; 49 mV at ss
       in the first cut). The image bench holds inputs only for the stated hold time, and
       write_release (second review, case 1) writes three rows in a row at every corner.
   * - R4
     - The adder had half a cycle after a slow DOUT, and a wrong predictor passes every read-back row.
     - serious
     - DOUT is added on the rising edge after the read; the flow's input delay on DOUT is the measured access.
     - image and power compare PRED before every rising edge with the window average computed from the data;
       the logic bench does the same on the RTL for N = 0 to 7 (failures = 0), and the five predictor_gates pieces
       on the routed gate netlist at ss (0 errors each, CI run of commit 3b81b1c). CI run: no PRED error in image at
       any of the five corners, nor in power at tt; power_n0 none either (CI run of commit 3b81b1c).
   * - R5
     - A new PRED reaching the pred lines while a read wordline is high discharges a correct column.
     - minor
     - PRED loads on the falling edge after the window ends, when the self-timed RWL has ended.
     - The image bench's N = 0 pass prints pred_margin_ns, the least time from a read wordline falling to a pred
       line moving, which must be positive at every corner (project row pred_margin). CI run: 5.23 to 8.12 ns over the five corners
       (5.23 ns at tt).
   * - R6
     - Leakage taken from the macro's VDD counts the periphery.
     - minor
     - The array's cell supply is a pin of its own; the array is measured alone with its lines held at the
       precharged and idle levels.
     - leakage prints the array per bit (the row) and leakage_core the whole core, each in both data states
       with the states checked. CI run at ff, extracted array: 1.51 nA a bit for the array, 1.37 uA for the whole core.
   * - R7
     - The transistor-level benches overrun CI's time.
     - serious for CI
     - column_mc is a one-column slice of at most 6 cycles; the image bench runs the predictor's RTL through
       d_cosim, because the gate-level predictor took far longer than its budget; power keeps the gate netlist.
     - The README lists the time of each bench's runs and of the whole CI run. The first cut's CI took 81 minutes
       on 8 cores; the cuts of R9 brought it to 57 minutes and then 39 minutes on schematics, and the drawn array's
       extraction to 42 minutes, within the 45 allowed.

   * - R8
     - The fixed part of a read may reach 0.4 pJ, which puts the energy ratio near its limit.
     - minor
     - Fixed part budgeted at 0.20 pJ.
     - energy prints fixed_pj and per_column_fj beside the ratio. CI run at tt, 0.9 V, extracted array: ratio 0.288,
       fixed part 0.188 pJ, 29.1 fJ a mispredicted column.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test and latest result
   * - 1
     - The input latches reopen at the falling edge while WWL is still high, so the next cycle's DIN (or address)
       lands in the row being written.
     - serious
     - The input latches stay closed after the falling edge until the write wordline replica shows WWL low and
       the write driver has let go; the write driver has its own enable (WD_EN) apart from the decoder's WR_EN.
     - write_release (control, the whole decoder, a write driver and two cells of column 15, every corner):
       a write of 0 into row 3, then at once a write of 1 into row 4 with A and DIN changed the stated hold time
       after the rising edge. It counts a wrong row, WWL4 rising in the first write's cycle, and latches reopening
       before WWL3 is low (write_errors), and prints the time from WWL3 low to the latches reopening
       (release_margin_ns), and latch_close_ns, the time from the clock pin to the last input-latch gate past
       half supply. CI run, on the extracted loads: no error at any corner, release margin 0.62 to 2.31 ns, latches
       closed 0.07 to 0.26 ns after the clock pin (doc/failures/control-data-latch-wire.rst).
       The image bench also changes every input the stated hold time after each rising edge.
   * - 2
     - A replica column outside the drawn array keeps its estimated load while the real bitlines grow.
     - serious
     - The replica column is the 17th column of the array block itself, at the far end of the wordlines, drawn and
       extracted with the array.
     - The drawn array (doc/layout.rst) carries the replica as its 17th column with its own RBLR pin. CI run:
       RBLR 20.42 fF against 19.88 fF on a read bitline in the extraction, after the fix in
       doc/failures/layout-replica-bitline-load.rst, and the least miss margin at ss 200.1 mV.
   * - 3
     - A wrong or dead predictor passes every transistor-level row, since DOUT = pred XOR miss holds for any PRED.
     - serious
     - PRED is checked against the window average in image and power; the image reads run at N = 1 and N = 0,
       so PRED moves during the run.
     - image and power count pred_errors. The image bench runs the predictor's RTL through d_cosim, so the
       gate netlist, now the flow's routed netlist with its wire, runs alone in five pieces on the image case's
       reads, each from a reset (predictor_gates_r0, _r2, _r6, _r10 and _r14), with PRED checked against the
       window average at ss (0.9 V, 0 C, the gates at their slowest; not run at the other corners), and in power
       and power_n0 at tt. signoff sim at ss, 2026-12-25: 0 errors in _r0 and _r6; the CI run gives all five.
   * - 4
     - The adder does not have a whole cycle; a flow constrained with DOUT at the clock edge reports false slack.
     - serious
     - The adder has the period minus the access time; the flow gives DOUT an input delay equal to the worst
       measured clock-to-DOUT time, and the earliest for hold (rtl/flow/constraint.sdc).
     - DOUT's input delay is 6.04 ns for setup, the latest clock-to-DOUT crossing at ss and 0.9 V (image bench,
       CI run; the access bench gave 5.98 ns), and 1.40 ns for hold, the earliest at ff and 1.32 V (image bench,
       CI run; the image bench prints both as dout_last_ns and dout_first_ns). The stock flow's run in the CI
       run routed with no violation. On the fourth design (`make route` and `make flow`, 2026-12-25) the worst setup
       slack is 0.593 ns (slow; 0.826 ns fast) and the worst hold slack 0.176 ns (fast; 0.243 ns slow), each
       library alone with a 5% derate (flow_routing, flow_setup and flow_hold met); the worst setup path starts at RE
       through a hold delay, not at DOUT. DOUT's input delay is the largest value measured, with no stated margin
       over it (fourth round, minor findings): not changed yet.
   * - 5
     - Power is judged only at N = 4; at N = 0 the PRED and NSEL registers are clocked every read.
     - serious
     - The PRED register is clocked only at a window end, and NSEL's register only when NSEL has changed at a
       window start (fourth design).
     - power_n0 at N = 0, a locked row beside power (R25): 267.1 uW, of which the PRED and NSEL registers 22.9 uW
       (signoff sim of power_n0_split, tt); pending.

Review of the first cut (R9 to R17)
-----------------------------------

A reviewer read the specification, the revised plan and the first cut's measured figures, and worked cases through
them. "CI run" below is the CI run named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test and latest result
   * - R9
     - The CPU budget did not add up: at 45 to 57 ms of CPU a device and run, a column_mc slice of about 680
       devices takes 30 to 39 s a sample, and the image run cannot fall much below 1,100 s.
     - serious
     - Benches cut by devices and cycles, never by tolerance: column_mc is a slice of 470 devices (the selected
       cell whole, the other cells of the column as their read stacks and write access devices, one data latch,
       the selected row's decoder path, the 15 unselected wordlines of each kind as one node); access and energy
       preload their words and the output latches, access reads twice and energy twice of each kind;
       leakage_core preloads its states and runs 15 ns idle; predictor_power is folded into power;
       predictor_gates runs in pieces side by side (two halves, and five pieces since the generator is routed). A larger time step was measured and not taken: on the
       deck of column_mc's sample 2 at ss (copied from a `signoff sim` run folder and run by ngspice outside signoff,
       2026-12-24, schematic), a maximum step of 0.5 ns in place of the 0.1 ns that the print step sets took 27%
       less CPU but moved the miss margin by 7.8 mV and the hit margin by 11.5 mV.
     - One slice sample timed before the 400 were run, and the slice compared with the whole column
       (doc/column-slice.rst). The README's bench table gives each bench's runs and CPU time and the whole CI
       run's wall time: 42 minutes on 8 cores with the extracted array (the runs add up to about 18,300 s), within the 45 allowed and over the
       aim of 30. Two single runs still exceed 15 minutes (image and power, pending as run_time).
   * - R10
     - Preloads of inner cell nodes through the core stop working once the array is extracted.
     - serious
     - Every bench that sets or probes cell states (access, energy, power, leakage_core, leakage, and image for
       its .nodeset) places the array at its top level beside the periphery (annpred_periphery, or annpred_open
       in the macro), so that its preloads name xarray.xcell_R_C.q; tests/test_bench_netlists.py checks the
       wiring and that every preset node exists.
     - On schematics each moved bench gave the figures of the CI run of commit 421a5ed again (access at ss 5.13 ns,
       energy ratio 0.237, leakage_core 1.38 uA, power 259.5 uW, image 0 errors; signoff sim, 2026-12-25). On
       the extracted array before its layout key landed in signoff/annpred.toml: `signoff sim` of access at ss
       (5.97 ns), energy at tt (ratio 0.288), leakage_core at ff (1.37 uA, 6 states held) and image at tt (0
       errors), with no warning of a missing node. Power's first run on the extracted array was the CI run
       (273.9 uW, no PRED error), as was every other corner.
   * - R11
     - Power at N = 0 was never budgeted and may not fit.
     - serious
     - A power run of its own at N = 0, the worse of the two judged.
     - power_n0, a locked row at the power row's limit, on a stream built from the generator's reference that moves
       PRED by 2 bits a read: 267.1 uW (signoff sim of power_n0_split, tt); the macro's power is the worse, 328.9 uW
       at N = 4. Both pending.
   * - R12
     - Stopping the read bitline swing nearer the trip breaks the mismatch margin (49 mV at ss in the first cut).
     - serious
     - The strobe is not moved earlier. It is now later: the replica's data device is six times the cell's
       length, which restored the margin (doc/failures/column-read-margin.rst).
     - column_mc reruns at ss and at ff, 200 samples each, with the least miss margin and hit margin held to
       100 mV by project rows miss_margin and hit_margin. CI run, slice on the extracted loads: no failure; least miss margin 200.1 mV at ss and 640.8 mV at ff,
       least hit margin 563.8 mV and 582.6 mV. Read access at 0.9 V ss 5.98 ns on the extracted array, over the
       plan's 5.5 ns and within the specification's 8 ns.
   * - R13
     - A model without a DOUT term would miss the core by over 20% on a stream of distinct words.
     - serious
     - The model (model/annpred_model.sv) has a DOUT term from its own output-stage deck (tb/model/dout.sp), and
       every parameter comes from a block deck of its own, never from the run it is compared with: the fixed part
       from the core reading correctly predicted words (tb/model/fixed.sp), a column's miss and a pred-line flip
       from the column slice (tb/model/column.sp), the three delays from tb/model/wordline.sp, bitline.sp and
       sense.sp. The comparison runs the core on a stream of distinct words with 50% correct prediction.
     - The model bench prints each parameter, the core's energy and the model's on that stream, and their error.
       CI run (extracted array, periphery as schematic): fixed part 0.340 pJ, 54.8 fJ a mispredicted column, 14.6 fJ a DOUT transition, 54.8 fJ a
       pred-line flip; over 8 reads with 64 mispredicted columns, 64 DOUT transitions and 8 flips the core took
       7.520 pJ and the model gives 7.600 pJ, 1.06% over (model_energy met, at most 15%). The model's access time
       at 0.9 V is held to 8 ns at every corner by the project row model_access (R19): 2.89 to 6.00 ns (ss) in
       the CI run, and the planted fault decoder_driver_weak moves it to 8.83 ns at ss (caught in the CI run's
       faults check).
   * - R14
     - Dummy cells drawn as working cells break LVS or draw current from a balanced latch.
     - minor
     - Every dummy device has all its terminals on one rail: NMOS on VSS, PMOS on VDDC, the pull-down gates cut
       from the pull-ups and tied down on pads of their own (doc/layout.rst).
     - LVS in the drawn array's configuration matches with the 780 dummy devices dropped (700 in the dummy cells, five in each replica cell), and the extracted
       array's leakage row holds (CI run: SIGNOFF PASS for signoff/annpred_array.toml, 1.51 nA a bit at ff).
   * - R15
     - With the wires extracted, column_mc's wordlines lose part of their load.
     - minor
     - column_mc and write_release are command benches: tb/column_loads.py reads the extracted capacitance of
       the slice's column lines, its wordlines (rows 0 to 14 summed on the merged lines) and the replica bitline
       from the netlist that signoff hands the bench, and the slice carries them. The control's write-wordline
       replica load was raised to the extracted 32 fF.
     - column_mc prints the capacitances it read (CI run: BL 14.94, RBL0 19.88, PL 14.22, RBLR 20.42, RWL15 26.97,
       WWL15 32.31 fF in the array) beside its margins. The first drawing gave RBLR 15.46 fF and cut the least
       miss margin at ss to 99 mV (doc/failures/layout-replica-bitline-load.rst).
   * - R16
     - The array's analog configuration had no locked limits.
     - minor
     - signoff/annpred_array.toml includes the locked array limits and holds the array alone, with the bench
       array_leakage.
     - CI run: the row met on the extracted array (1.51 nA a bit at ff), with zero DRC errors in the kit's decks,
       an LVS match and the planted layout fault caught by LVS.
   * - R17
     - The power table's first-cut column took the generator's figure from its own bench.
     - minor
     - The figure is the generator's share inside the macro; the power bench prints it beside the core's.
     - power and power_n0 print core_uw, predictor_uw and core_share. signoff sim at tt, extracted array, the
       generator routed: at N = 4 the core 99.6 uW and the generator 229.3 uW (core share 0.303); at N = 0 115.7
       and 151.4 uW (0.433).

Review of the work plan after the first landing (R18 to R22)
------------------------------------------------------------

A reviewer read the specification, the plan, the landed project and the work that followed, and signoff's
scheduling; nothing was simulated in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test and latest result
   * - R18
     - Power at both N in one bench breaks CI's time, and a power row late in the order starts its long run late.
     - serious
     - The locked rows stand longest run first; power at N = 0 is to be a short bench of its own beside the
       locked power row at N = 4; no single run may exceed 15 minutes.
     - The README's bench table and the CI runs' minutes: 43.6 in the CI run of commit 3b81b1c. power_n0 is a locked
       bench of its own that starts at once, 963 s at tt; power takes 1,567 s, and image and power still exceed the
       15-minute cap for one run (pending run_time).
   * - R19
     - A model bench that reruns the core's 50% stream at five corners costs about 5,400 s of CPU.
     - serious
     - The model's comparison with the core runs at tt alone (bench model); its access time comes from a short
       bench of its own, model_access, the three delay decks and the model, which the project row model_access
       and the planted fault decoder_driver_weak aim at.
     - CI run: model 699 s at tt, model_access 14 to 15 s a corner.
   * - R20
     - Circuit faults aimed at the array stop being simulated once it is extracted, and a rewrite of the generator
       breaks a logic fault's patch.
     - serious
     - Circuit faults aim at blocks that stay schematic: wdriver_bl_data_phase (write driver, write_release) and
       decoder_driver_weak (the decoder's wordline driver, model_access). Work that rewrites a patched file
       remakes its patch.
     - The faults check of each CI run.
   * - R21
     - The flow checked setup only at the slow corner and hold only at the fast one, while the clock tree's
       latency is largest with the slow library.
     - serious
     - rtl/flow/judge.tcl checks setup and hold at both corners, each library alone with a 5% derate, and the
       worst of each is the row's figure.
     - ``make -s flow`` prints each check's slack at each corner. CI run: setup 0.975 ns (slow) and 0.996 ns
       (fast), hold 0.229 ns (slow) and 0.110 ns (fast).
   * - R22
     - A power stream at N = 0 built against the previous read runs at an unknown correct-prediction rate: at
       N = 0 read k + 2 is predicted from read k.
     - serious
     - The N = 0 stream is built from the project's reference model of the generator (tests/cases/power_streams.py,
       with the logic bench's reference in tb/measure/cases.py), and each power bench prints its share of correctly
       predicted bits, held by a row.
     - power_share and power_n0_share: 0.5 at both N (signoff sim of power_split and power_n0_split, tt);
       tests/test_power_streams.py checks both streams against the reference.

Fourth round: the work plan after the drawn array, the model and the flow (R23 to R28)
--------------------------------------------------------------------------------------

The landed project at commit 6cba501 was reviewed by reading its netlists, benches, the flow's output and a
clean-clone CI run, and one reviewer read the specification, the plan and the project. "signoff sim" below is a
run at one corner on 2026-12-25 on the fourth design; "CI run" here is the CI run of commit 3b81b1c.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test and latest result
   * - R23
     - The generator's power came from a netlist that the flow does not build (263 cells from a synthesis script
       of the project's own, against the 445 cells that the flow placed and routed, with a clock tree, port
       buffers, placement buffers, hold delays and 1.17 pF of wire).
     - serious
     - `make route` takes the generator through the stock flow once, beside the tests; rtl/routed_to_spice.py
       types the flow's 6_final.v out as SPICE with each routed net's total from 6_final.spef as one capacitor
       (rtl/spef.py reads it); every bench that holds the generator's gates simulates it, and the synthesis
       script is gone.
     - tests/test_spef.py (a net with a known total, a net missing from the extraction, garbled and truncated
       files, units from the header) and tests/test_routed_to_spice.py. The netlists' counts, the power on each and
       the split of the generator's energy are in doc/failures/predictor-power.rst: on the third design the
       routed netlist draws 307.9 uW at N = 4 where the synth netlist drew 179.4 uW.
   * - R24
     - No run showed the long benches converged.
     - serious
     - Each long bench (image, power, power_n0, energy, access, column_mc) ran at its worst corner at the setting
       from before, at a reference (50 ps, reltol 1e-5) and at cheaper settings (``make accuracy``); CI takes the
       cheapest setting within 1% on timing and energy, 5 mV on a margin and equal counts, and column_mc, whose
       setting missed, is tightened to reltol 3e-5. The step is each deck's parameter tstep and reltol signoff's
       variable, or the bench's own where it takes one.
     - doc/simulation-accuracy.rst, from the runs of ``make accuracy`` on 2026-12-25 (build/accuracy/BENCH-SETTING)
       and tests/test_accuracy_table.py. image runs at reltol 3e-4, power and energy at 1e-3 and access at a 0.2 ns step,
       each within tolerance of its reference; column_mc's least-margin samples lay up to 6.6 mV from the
       reference at 1e-4 and within 1.7 mV at 3e-5. The CI run of commit 26a44d9, the first at these settings,
       gave the study's figures at each and took 42.7 minutes on 8 cores; the settings did not pay for time in all,
       since column_mc's tightening took what the others saved. The earlier trial on predictor_gates (0 PRED errors
       at CI's setting and at the reference's, in 434 s against 1,185 s) stands beside it.
   * - R25
     - Power at N = 0 as a project row could neither start early nor stand as the macro's figure, and a 50% stream
       at N = 0 could hold PRED still.
     - serious
     - The lock holds power_n0 beside power at the same limit, copied unchanged; the N = 0 stream is typed out
       from the generator's reference so that PRED moves 2 bits a read; each power bench prints its share and its
       PRED flips a read, held by project rows.
     - signoff sim of power_n0_split, tt: 267.1 uW, share 0.5, 2 flips a read, 0 errors; power_split: 328.9 uW,
       share 0.5, 0.3125 flips a read (the window's load moves PRED from 128 to 114). Both power rows pending.
   * - R26
     - The routed netlist breaks CI's time unless something pays for it.
     - serious
     - Power and power_n0 run the core and the generator as two decks on one stream (tb/run_power.py), each
       loaded by the other's real input stage; the flow routes beside the tests and signoff's flow bench only
       judges that run (under a second); the benches that hold the extracted array leave out its 780 inert dummy
       devices (all four terminals on one rail), which changes no figure; predictor_gates runs in five pieces from a
       reset instead of two long halves, so that the project rows' runs at the end of CI are short.
     - The joint deck (power_joint, outside CI, 2,174 s of CPU) gave 327.96 uW at N = 4 and the two decks 328.91 uW,
       0.29% over (doc/failures/predictor-power.rst). Image at tt gave the same waveforms to the last digit with
       and without the dummy devices, in 1,263 s against 1,414 s; the power_n0 core deck gave 115.581 uW both
       ways in 635 s against 721 s. CI run: 43.6 minutes on 8 cores, within the 45 allowed (power 1,567 s,
       power_n0 963 s, the predictor_gates pieces 159 to 242 s, image 1,332 to 1,452 s a corner).
   * - R27
     - The datasheet asked for curves that no run makes.
     - serious
     - doc/datasheet_plots.py draws each curve from the run that made it and names that run and whether it shows
       the model or transistors: signoff's spec/values.csv of the CI run, the energy bench's run of ``make
       accuracy``, the model's sweep (doc/model_sweep.md), the bitcell's butterfly bench (tb/snm_curves.sp, run by
       ``make plots``) and the access runs of ``make crossings``. Power against N has transistor points at N = 0
       and 4 only, and says that N = 1 to 3 were not simulated; the model's line is the core alone.
     - tests/test_datasheet_plots.py (each reader's known answer, a missing file, row or heading, a garbled
       number); the plots in doc/datasheet.md, from ``make plots`` on the runs that each caption names.
   * - R28
     - The read checker never judged a read in a case's last cycle.
     - serious
     - tb/measure/check_reads.py judges every read at 0.9 period after its rising edge, or fails when the
       waveform ends before that; every bench runs far enough for its last read.
     - tests/test_check_reads.py: a case ending in a read with its DOUT right (0 errors), wrong (1 error), and a
       waveform that stops before the last read is due (fails). power.case ends in a read, which power now judges.

Review of the generator's fourth design
---------------------------------------

Before the fourth design was built, a reviewer who had no part in it tried to break it, on its RTL against the
third design's and on its routed netlist; nothing broke.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Attempt
     - Result
   * - Formal equivalence with the third design (sby, k-induction to depth 12, both clock edges, free inputs)
     - PRED and every register proven equal. Three mutants fail as they must: carry_sum as low_next[9] alone
       (step 9), carry_count without its window-start term (step 9), new_n as start alone (step 7).
   * - Random stress: 900,000 cycles (seeds 1 to 3, three modes), the new RTL, the third design's RTL and the
       routed netlist against a reference, DOUT settling 1.4 to 6.04 ns, asynchronous resets, NSEL moves
     - 0 errors; the three mutants give 23,000 to 35,000.
   * - Directed window, reset and NSEL sequences through the reference of tb/measure/cases.py: 2,609 cycles at
       DOUT times of 1.4, 3.0 and 6.04 ns, and random cases of 50,000 cycles
     - 0 errors; the mutants give 1,040 to 2,269.
   * - The project's benches: `make logic` (465 windows), the reset test, predictor_tb on the routed netlist
     - 0 failures each.
   * - DOUT into a clock gate's enable: only high_gate's carry_sum sees DOUT, as in the third design
     - The flow's timing at GATE: setup 1.570 ns (slow) and 2.958 ns (fast), hold 1.058 and 0.437 ns.
   * - NSEL and hold: new_n puts NSEL on start_gate's enable
     - Its hold slack 0.556 ns (slow) and 0.428 ns (fast). Worst hold at a gate's enable: window_gate, 0.349 ns
       (fast). Worst hold in all: 0.176 ns (fast, read_flag to count[0]) and 0.243 ns (slow, the reset's removal
       at n_held[0]); worst setup 0.593 ns (slow, RE to read_flag through a hold delay).
   * - Behaviour to note
     - NSEL is taken at the first edge after a window's last add, so a change made while the macro is idle waits
       for a whole window; NSEL 5 to 7 act as 4. Both are as in the third design.

Not tried in that review: timing simulation from SDF, the transistor level (the five predictor_gates pieces at ss
and the power benches at tt run it since), equivalence of the routed netlist, the 0.9 V corner in a library (the
kit has none), metastability.

The planted logic fault predictor_sum_start is remade for the fourth design's RTL; the CI run's faults check
gives its figure.

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test and latest result
   * - D1
     - Below 1.08 V, WE rising 1.0 ns before the edge loses the write; PRED after reset, the margins' trip and the
       longest high phase were wrong or missing.
     - serious
     - Datasheet and README corrected.
     - Runs outside CI, extracted array (doc/failures/control-write-enable-setup.rst).
