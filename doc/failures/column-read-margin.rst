Miss margin of 49 mV at ss under mismatch
=========================================

Case. Over the 200 mismatch samples of column_mc at ss (0.9 V, 0 C) the least read margin was 49 mV (CI run of
commit 427ec70, schematic), against 100 mV wanted at ss and at ff. The least margin is that of a miss: a
mispredicted read bitline only 49 mV below its sense trip when the output latch opened. The hits, the leaking
bitlines that must stay above the trip, keep over 500 mV.

Cause. The strobe is timed by one replica stack on RBLR. Its word device was the cell's (0.2u by 0.13u) and its data
device 0.2u by 0.26u, so the replica was a little slower than a nominal cell, and both the slow cell and the replica
vary by the mismatch of minimum-width devices near threshold. Without mismatch the missed bitline is 60 mV at the
strobe, 250 mV under the trip (column_mc, ss, no samples); a slow cell read against a fast replica closes that gap.

Attempts. Each changes the replica cell alone (the slice's other replica word devices follow its width) and was
run as a copy of the column_mc slice under its own bench name, `signoff sim` at ss with no samples and then with
30 samples, on 2026-12-24, from the schematic. The strobe is the time from the clock pin rising to LAT_ENB falling; the access time at ss is estimated
as the 4.40 ns of the CI run plus the strobe's move without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 26

   * - Replica stack (word, data)
     - Strobe, no mismatch
     - Miss margin, no mismatch
     - Least miss margin, 30 samples
     - Miss margin mean, sigma
     - Result
   * - 0.2u/0.13u, 0.2u/0.26u (before)
     - 3.83 ns
     - 249 mV
     - 156 mV of 2 samples; 49 mV of 200 (CI)
     -
     - too low
   * - 0.2u/0.13u, 0.2u/0.52u
     - 4.18 ns
     - 283 mV
     - not run
     -
     - nominal only
   * - 0.4u/0.13u, 0.4u/0.52u
     - 3.43 ns
     - 168 mV
     - not run
     -
     - strobe earlier: rejected
   * - 0.2u/0.13u, 0.2u/0.78u (chosen)
     - 4.56 ns
     - 299 mV
     - 242 mV
     - 284 mV, 14 mV (strobe sigma 0.19 ns)
     - met; access 5.15 ns (access bench, ss)
   * - 0.4u/0.13u, 0.4u/1.6u
     - 4.23 ns
     - 287 mV
     - 191 mV
     - 260 mV, 24 mV (strobe sigma 0.12 ns)
     - met; access about 4.80 ns; not kept

Fix. The replica's data device at six times the cell's length, 0.2u by 0.78u, under a word device like the cell's.
It moves the strobe 0.73 ns later at ss without mismatch, and the access bench gives 5.15 ns at 0.9 V ss (within
the plan's 5.5 ns; `signoff sim signoff/annpred.toml access --corner ss`, 2026-12-24, schematic).

The 0.4u-wide stack also met the margin, for 0.35 ns less access: its wider devices halve the replica's own spread.
It ran 200 samples at ss and at ff with no failure (least miss margin 164.8 mV at ss and 624.1 mV at ff, least hit
margin 563.6 and 587.8 mV). It was not kept, because the replica must be drawn like a real read stack except for its
length, so that it follows the cells over process and, once drawn, over their extracted loads. A device twice as
wide tracks a minimum cell's narrow-width effects less well.

Runs on the fix, column_mc (the slice), from the schematic, 2026-12-24: 200 samples at ff (`signoff sim
signoff/annpred.toml column_mc --corner ff -j 3`): no failure, least miss margin 626.5 mV, least hit margin
589.3 mV. At ss: 30 samples as in the table above. The CI run of commit 6f64f6b ran the 200 samples at ss and at
ff: no failure, least miss margin 203.2 mV at ss and 626.5 mV at ff, least hit margin 563.7 mV and 589.3 mV.
