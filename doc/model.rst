The model of read energy and access time
=========================================

model/annpred_model.sv is a real-number SystemVerilog model of the core (array and periphery) at its pins. It
reads like its equations::

    read energy = E_fixed + n_miss x E_column + n_dout x E_dout + n_flip x E_flip
    access time = t_wordline + t_bitline + t_sense

For each read, n_miss is the number of columns whose stored bit differs from its predictor bit (predictor bit b
serves columns b and b + 8), and n_dout the number of DOUT bits that change. For each change of PRED, n_flip is the
number of columns whose predictor bit changed: each column has its own pred buffer and line pair, so one flipped
PRED bit is two flips. Writes, idle cycles and leakage add nothing: the model is of read energy. The predictor
generator's energy is not in it (the power bench measures the generator). The model measures nothing itself: its
seven values come from plusargs (+E_FIXED_PJ=... and so on), set by the bench that runs it.

Where each value comes from
---------------------------

Each value comes from a short block deck at the same corner and supply, run by the model's benches through
signoff's netlist of the extracted array with the periphery as schematic (tb/run_model.py). None comes from the run
that the model is compared with (design review, R13).

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Value
     - Deck
     - What the deck does
   * - E_fixed
     - tb/model/fixed.sp (the core)
     - Reads a row that holds the pred word, DOUT already equal to it: no read bitline and no DOUT bit moves.
       The charge of the core's supplies from one rising edge to the next.
   * - E_column, E_flip
     - tb/model/column.sp (column_mc's slice, tb/column_slice.inc, on the extracted loads)
     - The selected cell (storing 1) read with pred 1 and with pred 0, DOUT holding 1 in both: the difference is
       one column's miss. Idle cycles with and without a change of the column's predictor bit: the difference,
       averaged over a rise and a fall, is one flip of its pred buffer and line pair.
   * - E_dout
     - tb/model/dout.sp (one sense block, its bitlines precharged, DOUT loaded as in the core benches; the strobe
       from the control's own LAT_EN and LAT_ENB drivers, with the other 15 sense blocks' gates and the wire on
       their lines)
     - PRED set in the low phase reaches DOUT at the strobe: a strobe that moves DOUT against one that does not,
       less the pred select's own swing (PRED moved with no strobe), which a miss or a flip already pays. The
       latch meets the strobe's real edges, so its current while it flips is in the figure.
   * - t_wordline
     - tb/model/wordline.sp (the control and row 15's decoder path, RWL15 on its extracted load)
     - Clock pin to the far end of RWL15.
   * - t_bitline
     - tb/model/bitline.sp (row 15's driver, the replica column, the control's replica sense and strobe)
     - RWL15 to the strobe LAT_EN. The replica times the read, so the bitline term is the replica's; a data
       column only has to be past its trip by then, which column_mc checks under mismatch.
   * - t_sense
     - tb/model/sense.sp (column 15's sense block, a DOUT rise and a DOUT fall)
     - LAT_EN to DOUT, the slower of the two, with the predictor's inputs on DOUT.

The comparison with the transistors
-----------------------------------

The bench model (``python3 tb/run_model.py energy``) runs the seven decks, then the core on the comparison stream
(tb/model/stream.sp, tests/cases/model_stream.case): nine reads of distinct words, each 8 of its 16 bits away from
the pred word in use, PRED changed from 0x5A to 0x3C in the low phase after the fifth read (8 flips). Over reads 1
to 8 about half of DOUT's bits toggle each read (64 transitions in all). The model then runs in Icarus
(model/replay_tb.sv) on the same stream with the deck's values, and the bench prints both energies and their
error; tb/measure/check_reads.py judges every read's 16 DOUT bits of the core's run. The locked row model_energy
holds the error within 15% at tt, its one point.

The CI run of commit 26a44d9 (extracted array, periphery as schematic, 1.2 V, 574 s under CI's load), with the DOUT
deck strobed by the control's own latch drivers; every value but E_dout and the model's energy is as in the CI run of
commit afdafb3, whose DOUT deck strobed through bench buffers and gave E_dout 14.6 fJ and a model of 7.600 pJ
(1.06%):

.. list-table::
   :header-rows: 1

   * - Value
     - Figure
   * - E_fixed
     - 0.340 pJ
   * - E_column
     - 54.8 fJ
   * - E_dout
     - 14.7 fJ (the pred select's own swing, 2.2 fJ, taken off)
   * - E_flip
     - 54.8 fJ
   * - t_wordline, t_bitline, t_sense
     - 0.42, 1.25 and 0.28 ns (access time 1.96 ns at 1.2 V)
   * - Core on the stream, 8 reads
     - 7.520 pJ (0.940 pJ a read), no wrong read and no DOUT glitch
   * - Model on the stream: 64 mispredicted columns, 64 DOUT transitions, 8 flips
     - 7.608 pJ (0.951 pJ a read)
   * - Error
     - 1.17% over the core (model_energy, at most 15%)

The model's access time
-----------------------

The bench model_access (``python3 tb/run_model.py access``) runs only the three delay decks and the model, at
every corner at 0.9 V, and the project row model_access holds the model's access time to the specification's
8 ns (R19). The CI run of commit afdafb3, against the access bench on the whole core in the same run:

.. list-table::
   :header-rows: 1

   * - Corner, 0.9 V
     - t_wordline + t_bitline + t_sense
     - Model's access time
     - Access bench
   * - tt
     - 0.89 + 2.52 + 0.61 ns
     - 4.03 ns
     - 3.99 ns
   * - ss
     - 1.28 + 3.82 + 0.90 ns
     - 6.00 ns
     - 5.98 ns
   * - ff
     - 0.63 + 1.84 + 0.42 ns
     - 2.89 ns
     - 2.84 ns
   * - sf
     - 0.93 + 2.66 + 0.68 ns
     - 4.26 ns
     - 4.21 ns
   * - fs
     - 0.86 + 2.47 + 0.54 ns
     - 3.87 ns
     - 3.83 ns

The decks' sum runs 0.3 to 1.9% over the access bench. In the CI run of commit 26a44d9, with the access bench at the
0.2 ns step that the convergence study chose (doc/simulation-accuracy.rst), the decks give the same times and the
bench 3.99, 5.98, 2.83, 4.19 and 3.83 ns, so the sum runs 0.3 to 2.3% over it. Most of the difference is the predictor's inputs on DOUT,
which the sense deck carries and the core-only access bench does not: without them the sense deck gave 0.575 ns at
tt and 0.849 ns at ss (the decks run through tb/run_slice.py outside signoff, on the CI run's netlist of commit
373ae21).

The planted fault decoder_driver_weak (tests/faults/decoder_driver_weak.patch) draws the output PMOS of the
wordline driver ten times too long. The model's access time at ss then rises to 8.83 ns and the row model_access
fails on the patched copy.

The sweep
---------

``make sweep`` (outside CI) runs the bench model_parameters (the seven decks alone) at tt and 0.9, 1.08, 1.2 and
1.32 V, and then the model with the generator's RTL in Icarus on synthetic streams (model/sweep_tb.sv,
model/sweep.py): a read every cycle, each word drawn so that a set share of its bits differs from the predictor
word in use. model/sweep_table.py types the result out as doc/model_sweep.md, which names its run. The streams are
synthetic; real pixel statistics are not swept, and N matters in them only through how often PRED changes.

The model against the transistor points at tt (model values from the parameters of the ``make sweep`` run on
commit 29f48c8, with the DOUT deck strobed by the control's own drivers; transistor figures from the CI run of
commit 26a44d9, with each bench at the setting that the convergence study chose):

.. list-table::
   :header-rows: 1

   * - Point
     - Model
     - Transistors
   * - 0.9 V, read of a correctly predicted word, DOUT unchanged (energy bench's fixed part)
     - 0.190 pJ
     - 0.190 pJ (energy bench, extracted array)
   * - 0.9 V, read of the pred word's complement, DOUT unchanged (16 mispredicted columns)
     - 0.667 pJ (0.190 + 16 x 0.0298)
     - 0.656 pJ (energy bench, extracted array)
   * - 1.2 V, the comparison stream (50%, distinct words, one PRED change)
     - 0.951 pJ a read
     - 0.940 pJ a read (model bench)
   * - Read access, 0.9 V
     - 4.03 ns
     - 3.99 ns (access bench, extracted array)
