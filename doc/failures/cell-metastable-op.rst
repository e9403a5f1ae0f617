Array operating point with every cell at its metastable point
==============================================================

Case: an operating point of cells/array.sp at ff, 1.32 V, 85 C, wordlines low
and bitlines high, with no initial state given to the cells. The array drew
1.26 mA from its cell supply, 4.9 uA a bit instead of 1.45 nA.

Cause: the bitcell is symmetric, so Q = QB is a solution of the DC equations,
and the operating point found it from its all-zero start. Every cell sat at
0.46 V on both nodes with both inverters conducting.

Fix: give every cell its state with ``.nodeset`` (or ``.ic`` without ``uic``)
on ``xarray.xcell_R_C.q`` and ``.qb`` before any operating point, and check Q
and QB of a corner cell in the result. With the states set the same deck gives
1.45 nA a bit.
