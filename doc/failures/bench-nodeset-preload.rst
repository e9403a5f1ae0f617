Preloaded words lost at the operating point of the whole core
=============================================================

Case. The energy bench at tt, 0.9 V, with rows 0 to 7 preloaded by ``.nodeset`` on
every cell (the pred word in rows 0 to 3, its complement in rows 4 to 7), gave a
ratio of 0.957: 0.278 pJ a read at 100% and 0.291 pJ at 0%, 0.78 fJ for each
mispredicted column where a read bitline alone takes about 15 fJ. The same kind of
preload in the whole-core leakage bench left a cell of the all-0 core at 1.

Cause. The operating point of the whole core did not converge by direct Newton
iteration, and ngspice went on to gmin stepping, which starts again from zero and
does not keep the ``.nodeset`` values. Every cell came out of it at its metastable
point (the cell supply drew 78 uA at the operating point, 0.3 uA a cell), and the
transient resolved each cell either way, so both kinds of read mispredicted about
half of the columns.

Fix. The benches of the whole core write their words with real write cycles before
they read (energy, power, leakage_core), as the image and access benches did, and
the whole-core leakage bench checks six cells of each core at the end. The array
alone (leakage) keeps ``.nodeset``: its operating point converges directly and it
checks both states.

Runs. energy at tt 0.9 V before the fix (signoff sim, this note's figures); the
results after it are in the README's table.
