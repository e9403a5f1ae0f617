The column_mc slice
===================

The mismatch rows run column_mc 200 times at ss and 200 times at ff. It used to simulate the far column whole:
the whole control and decoder, 16 cells, the 16 replica cells, 1056 devices and 46 to 60 s a sample. The slice keeps
what the far cell's writes and reads pass through, and what the rest of the column does to them, in 470 devices
(526 in its first form, before the unselected wordlines were merged; see below). The whole column stays as the
column_full bench, kept for this comparison and not run in CI.

What the slice keeps
--------------------

Column 15, row 15, written and read both ways in six cycles, as before.

- Whole, as the blocks' own subcircuits: the selected cell; the replica column's selected cell; the column's
  precharge, sense, write driver and pred buffer; the control with one data latch, its own column's (the 16 data
  latches are their own subcircuit beside the control, so the core places all 16 and the slice one); row 15's
  read and write predecoders, its shared predecoder, its two row gates and its two wordline drivers; the wire
  load of every kept line (see Wire load, below).
- As pieces drawn in the bench, each labelled with its block: the other 15 cells of the column as their two read
  stacks and two write access devices, storing 0 with Q on VSS and QB on VDDC (the bench's state before: every
  unselected cell stores 0, which turns on their RBL1 data gates, so the read with pred 1 sees the leakage of all
  15 unselected rows); the other 15 replica cells as their word devices; the other 15 read and 15 write
  wordlines held low by their driver's output NMOS. The 15 unselected read wordlines carry the same devices and
  the same wire and stay at VSS together, so they are one node, held by their 15 output NMOS in parallel (one
  device of 15 fingers), and so are the 15 unselected write wordlines; the gate loads of the other 15 cells of
  those rows become one device on each merged node. Apart, each line would move as the merged node does, but for
  the mismatch of the devices on it. The first form of the slice kept the 30 lines apart, with 56 more devices.
- As gate-capacitor devices, the loads that the removed parts put on the kept lines: the other 15 cells of each
  wordline (and on rows 0 to 14 the replica cell's dummy gates); the other columns' periphery on LAT_EN, LAT_ENB,
  PCHG_N and WD_EN; the other 15 data latches on the two data latch gates; the other predecoders on the latched
  address lines, RD_EN and WR_EN; the other row gates on the three predecoder outputs that row 15 uses.

.. list-table:: Devices (transistors, counting the kit's standard cells that drive the inputs)
   :header-rows: 1

   * - Part
     - Whole column
     - Slice
   * - control and data latches
     - 359
     - 209
   * - decoder, wordline holds and decoder loads
     - 328
     - 52
   * - column cells
     - 160
     - 100
   * - replica column
     - 80
     - 20
   * - column periphery
     - 48
     - 48
   * - other load devices
     - 39
     - 15
   * - input buffers and output load
     - 42
     - 26
   * - total
     - 1056
     - 470

Wire load
---------

The wire of every kept line inside the array comes from the drawn array, extracted by signoff (capacitance only);
only each line's run out of the array stays an estimate (cells/wires.sp: 2.3 fF a column line, 0.3 fF a wordline).
column_mc is a command bench for this: for each corner and sample, tb/run_slice.py has tb/column_loads.py read the
extracted array's capacitors from the netlist that signoff hands the bench, writes one capacitor to ground for each
kept line into column_mc_loads.inc, which tb/column_mc.sp includes, and runs that deck on signoff's header (models,
corner, temperature, supply and the sample's seed) and netlist. A line's load is the sum of every capacitor on it,
coupling counted as to ground. RWLU and WWLU carry the sum over rows 0 to 14, as their merged devices do. The bench
fails where the netlist holds no extracted array (a run on the schematic), where a line has no capacitor, and where
a measure has no value. write_release and column_full take their loads in the same way: write_release those of
column 15's write and read bitlines, the replica bitline and the written wordlines 3 to 5, column_full those of the
whole column and every wordline.

The mismatch draws stay those of the deck. Samples 1 and 2 at ss gave the same figures to every printed digit
from the command bench and from a plain deck with the same capacitors written in (`signoff sim --samples 2` on a
copy of the configuration), and a second run of sample 1 gave the same figures again, while samples 1 and 2 differ
(99.0 and 268.0 mV of miss margin). The deck on the estimated loads gave sample 1, the lowest of the 100 samples at
ss in the table of the merged form below, 191.0 mV in the same tree (187.7 mV in that table), so the seeds draw
as before.

.. list-table:: Wire load of the kept lines (fF), from the extraction of layout/array.py's GDS on 2026-12-25
   :header-rows: 1

   * - Line
     - In the array
     - With the run outside
     - Estimate before
   * - BL, BLB
     - 14.94, 14.95
     - 17.24, 17.25
     - 18.6
   * - RBL0, RBL1
     - 19.88, 19.90
     - 22.18, 22.20
     - 18.6
   * - PL, PLB
     - 14.22, 14.66
     - 16.52, 16.96
     - 18.6
   * - RBLR (replica column)
     - 20.42 (15.46 in the first drawing)
     - 22.72 (17.76)
     - 18.6
   * - RWL15, WWL15
     - 26.96, 32.18
     - 27.26, 32.48
     - 10.0
   * - RWLU, WWLU (rows 0 to 14)
     - 446.93, 482.58
     - 451.43, 487.08
     - 150.0

RBL0 couples 7.4 fF to PL and 7.1 fF to BL, and RWL15 7.6 fF to WWL15. In the first drawing RBLR had 11.2 fF of its
15.5 fF to VDDC and nothing on its other side.

CPU time
--------

ngspice's 'Total analysis time', one thread a run, three runs of these at a time on a machine of 8 cores that other
runs shared, so each figure is somewhat above the run's CPU time alone. All on 2026-12-24, from the schematic.

- The first timed slice samples, before the replica change: samples 1 and 2 at ss took 31.4 s and 30.3 s, and the
  run without mismatch 21.8 s (`signoff sim` of column_mc at ss with `--samples 2 -j 2`).
- The slice, 200 samples with the 0.4u-wide replica stack that was tried and not kept: 22.8 s a sample on average
  at ss (17.7 to 37.9 s, 4553 s in all) and 26.0 s at ff (17.0 to 37.5 s, 5198 s in all).
- On the final replica, 30 samples: 26.3 s a sample at ss and 24.2 s at ff on the slice, 58.6 s and 53.0 s on the
  whole column (table below). The README's bench table has the slice's times in the CI run.

- The merged wordlines (470 devices) against the first form (526), six samples of each at ss side by side on the
  same shared machine (`signoff sim` with `--samples 6 -j 3`, the first form from a copy of its deck): 16.5 s a
  sample against 18.9 s, 13% less, about in step with the 11% fewer devices. In the CI run of commit 6f64f6b the
  first form took 24.6 s a sample on average over its 400 runs.

- On the extracted loads (section On the extracted loads, below), 10 samples at each corner, two runs of this
  bench at a time beside four or five other ngspice runs: 18.7 s a sample at ss (16.4 to 20.4 s) and 17.0 s at ff
  (15.0 to 18.5 s). Sample 1 at ss run alone by tb/run_slice.py under `time`, on the same shared machine: 18.1 s of
  user and 0.2 s of system CPU for the script and ngspice together, 17.4 s of ngspice's analysis.

The first form took about 38% of the whole column's time a sample at ss, so the two mismatch rows' 400 runs took
about 2.7 hours of CPU instead of about 5.9; the merged form takes about 13% less again. The target was about 22 s a
sample.

Comparison with the whole column
--------------------------------

The kit draws mismatch per device in netlist order, so one seed gives the slice and the whole column different
draws. The two are compared without mismatch (least read margin within 5 mV) and over 30 samples (mean of the least
read margin within 5 mV, its sigma within 10%). The whole column is the column_full bench, run by `signoff sim` on a
copy of the configuration with a [[bench]] column_full, a copy of the mismatch row on column_full.failures and a row
without samples for the runs without mismatch: `signoff sim COPY column_full --corner ss --samples 30 -j 3` and the
same at ff, `--samples 0` for the runs without mismatch. The slice's 30 samples are samples 1 to 30 of its 200 at
each corner (`signoff sim signoff/annpred.toml column_mc --corner ss -j 3`, and at ff), which are the runs that
`--samples 30` makes, seed for seed. All on 2026-12-24, from the schematic.

Before the replica change, without mismatch, the least read margin was 249.48 mV on the slice and 250.44 mV on the
whole column at ss, 523.27 mV and 523.56 mV at ff.

On the final replica (data device 0.2u by 0.78u; failure note "Miss margin of 49 mV at ss under mismatch"), the
whole column's runs are `signoff sim` of column_full on such a copy, `--samples 30 -j 3` at ss and at ff (each
also runs the row without samples), and the slice's runs without mismatch `--corner ss,ff --samples 0`. The slice's
30 samples at ss are a `--samples 30` run and at ff samples 1 to 30 of its 200 (the same seeds). The slice and the
whole column took the same replica and the same cells (those of commit 8e56614), on 2026-12-24,
from the schematic.

.. list-table:: First form of the slice (526 devices) against whole column, final replica (mV; the strobe in ns from the clock pin)
   :header-rows: 1
   :widths: 34 11 11 11 11

   * - Figure
     - ss, slice
     - ss, whole
     - ff, slice
     - ff, whole
   * - Least read margin, no mismatch
     - 299.36
     - 299.18
     - 614.21
     - 613.43
   * - Miss margin, no mismatch
     - 299.36
     - 299.18
     - 666.40
     - 665.84
   * - Hit margin, no mismatch
     - 589.75
     - 589.47
     - 614.21
     - 613.43
   * - Strobe, no mismatch
     - 4.56
     - 4.55
     - 1.13
     - 1.12
   * - 30 samples: mean of the least read margin
     - 284.3
     - 288.4
     - 609.5
     - 610.9
   * - 30 samples: sigma of the least read margin
     - 13.8
     - 12.3
     - 6.1
     - 6.0
   * - 30 samples: lowest sample of the least read margin
     - 241.9
     - 250.2
     - 594.4
     - 594.9
   * - 30 samples: mean and sigma of the miss margin
     - 284.3, 13.8
     - 288.4, 12.3
     - 658.9, 10.3
     - 659.5, 7.6
   * - 30 samples: mean and sigma of the hit margin
     - 583.9, 6.8
     - 585.2, 5.8
     - 609.5, 6.1
     - 610.9, 6.0
   * - CPU a run, mean over the 30 samples
     - 26.3 s
     - 58.6 s
     - 24.2 s
     - 53.0 s

Without mismatch the slice is within 0.8 mV of the whole column at ss and at ff. Over 30 samples the mean of the
least read margin is within 5 mV at both corners (4.1 mV apart at ss, 1.4 mV at ff). Its sigma is within 10% at
ff (2%) but not at ss, where the slice's 13.8 mV is 12% above the whole column's 12.3 mV.

The two benches draw different mismatch, so their 30-sample figures differ by chance as well: the standard error
of a 30-sample sigma is about 13%, so two independent draws of the same circuit differ in sigma by more than 10%
about 6 times in 10. Every device on the read path (the selected cell, the replica cell, the sense, the control and
row 15's decoder) is the same subcircuit in both benches. The ss sigma is therefore not within the 10% asked, and
the comparison does not show whether that is the slice or chance; more samples of the whole column at ss would
settle it. They were not run.

An earlier comparison on a replica stack of twice the cell's width (0.4u by 0.13u over 0.4u by 1.6u, not kept) gave
the same picture: without mismatch within 0.4 mV; over 30 samples at ss the means 260.0 and 269.5 mV and the sigmas
23.7 and 19.6 mV; at ff, over 23 samples of the whole column, 608.2 and 611.9 mV, 6.1 and 5.2 mV.

The merged form (470 devices)
-----------------------------

The form in use merges the 15 unselected read wordlines into one node and the 15 unselected write wordlines into
another (see above). It was compared with the whole column as the first form was: without mismatch by `signoff sim
signoff/annpred.toml column_mc --corner ss,ff --samples 0 -j 2`, and under mismatch by `--samples 30` at ss and at
ff and `--samples 100` at ss. The whole column's 100 samples at ss are a `signoff sim` of column_full with
`--samples 100 -j 3` on a copy of the configuration as above; its first 30 are the 30 of the table above, seed for
seed, and gave the same figures. The whole column at ff was not rerun: its column is the 30 samples above. All on
2026-12-24, from the schematic, with the column_mc deck of commit 421a5ed.

.. list-table:: Merged slice against whole column (mV)
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Figure
     - ss, slice
     - ss, whole
     - ff, slice
     - ff, whole
   * - Least read margin, no mismatch
     - 299.49
     - 299.18
     - 614.20
     - 613.43
   * - 30 samples: mean, sigma and lowest of the least read margin
     - 287.8, 23.0, 187.7
     - 288.4, 12.3, 250.2
     - 610.5, 6.4, 596.3
     - 610.9, 6.0, 594.9
   * - 100 samples: mean, sigma and lowest of the least read margin
     - 288.1, 17.1, 187.7
     - 291.5, 12.5, 250.2
     - not run
     - not run
   * - 100 samples: median, and the interquartile range over 1.349
     - 292.2, 8.0
     - 294.1, 9.0
     - not run
     - not run
   * - CPU a run, mean (100 samples at ss, 30 at ff), on a shared machine
     - 14.4 s
     - 40.0 s
     - 18.1 s
     - 53.0 s

Without mismatch the merged slice is within 0.8 mV of the whole column at both corners (0.31 mV at ss, 0.77 mV at
ff), as the first form was. At ff its 30 samples match: the mean 0.4 mV apart and the sigma 7% apart, within the
5 mV and 10% asked. At ss the means are within 5 mV (0.6 mV over 30 samples, 3.4 mV over 100), but the sigma is
not within 10%: 23.0 against 12.3 mV over 30 samples and 17.1 against 12.5 mV over 100. Three of the slice's 100
samples lie below the whole column's lowest (187.7, 220.8 and 228.0 mV against 250.2 mV), and they make the
difference: the medians are 1.9 mV apart and the spreads from the quartiles 11% apart. The two benches draw
different mismatch for every device after the first that differs in netlist order, so whether the slice's low
tail is the slice or chance is not shown by these runs; the whole column's own tail would need more samples than
were run. The mismatch rows run the slice, so its tail is what they judge: its lowest sample at ss is still 88 mV
above the 100 mV row (the CI run's 200 samples are in the README).

On the extracted loads
----------------------

`signoff sim` of column_mc with `--samples 10 -j 2` at ss and at ff, on a copy of the configuration whose array
has its layout and whose column_mc is the command bench, on 2026-12-25; the runs without mismatch of column_mc and
column_full are `--samples 0` on the same copy with a row on read_margin_mv for each. The estimated loads' columns
are the same ten seeds from the merged form's runs above (samples 1 to 10 of the 100 at ss and of the 30 at ff), and
its runs without mismatch from the table above.

.. list-table:: column_mc on the extracted and the estimated loads (mV)
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Figure
     - ss, extracted
     - ss, estimated
     - ff, extracted
     - ff, estimated
   * - 10 samples: least and mean of the miss margin
     - 99.0, 253.4
     - 187.7, 281.6
     - 590.1, 627.7
     - 641.1, 662.4
   * - 10 samples: least and mean of the hit margin
     - 571.6, 578.5
     - 577.4, 584.6
     - 591.8, 600.4
     - 600.3, 608.9
   * - 10 samples: failures
     - 0
     - 0
     - 0
     - 0
   * - Least read margin without mismatch, slice
     - 282.48
     - 299.49
     - 604.86
     - 614.20
   * - Least read margin without mismatch, whole column
     - 283.43
     - 299.18
     - 604.76
     - 613.43

Without mismatch the slice stays within 1 mV of the whole column on the extracted loads (0.95 mV at ss, 0.10 mV at
ff), so the sums on RWLU and WWLU stand in for the 15 lines.

The miss margin falls most where a sample is weak: at ss sample 1 by 89 mV (187.7 to 99.0 mV, below the 100 mV of
the miss_margin row; 191.0 mV on the estimated loads in the present tree), the other nine by 0.1 to 49 mV; at ff
the ten fall by 22 to 51 mV. In the drawn array the read bitlines carry more wire than the
replica bitline (22.2 fF on RBL0 against 17.8 fF on RBLR, with the runs outside; the estimate gave both 18.6 fF), so
the strobe comes earlier against a read bitline's fall. With 4.42 fF more on RBLR, so that it carries what RBL0
does, sample 1 at ss gave 165.6 mV (a copy of the deck, `signoff sim --samples 2`).

The fix is in the layout: the replica column now carries a VSS line where a real column has BL, so RBLR has a
read bitline's neighbours and 20.42 fF in the array (doc/failures/layout-replica-bitline-load.rst). The ten samples
above were run on the first drawing. On the fixed drawing, in the CI run of commit 373ae21 (200 samples a
corner), the least miss margin is 200.1 mV at ss and 640.8 mV at ff, and the least hit margin 563.8 mV at ss and
582.6 mV at ff, with no failure. The slice then also carried the control lines' wire along the array
(cells/wires.sp, 17.0 fF each), which the runs above did not.
