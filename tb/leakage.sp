* leakage: array leakage with the wordlines low and the bitlines precharged, both data states
* The array alone, once with every cell at 0 and the predictor at 1 and once the other way, so that every read
* stack leaks through its off wordline device: its lines are held by bench sources at the precharged and idle
* levels, and its leakage is all that the cell supply and the sources at VDD deliver. The whole core's leakage
* is in the leakage_core bench.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../cells/array.sp

* array, cells at 0, predictor at 1: RBL1 stacks leak into PREDB
vlines0 lines0 0 {vdd}
vcell0 cell0 0 {vdd}
xarray0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0
+ lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0
+ lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0
+ lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0
+ lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0 lines0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ lines0 cell0 0 array
.include stimulus/leakage_array0.inc

* array, cells at 1, predictor at 0: RBL0 stacks leak into PRED
vlines1 lines1 0 {vdd}
vcell1 cell1 0 {vdd}
xarray1
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1
+ lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1
+ lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1
+ lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1 lines1
+ lines1 cell1 0 array
.include stimulus/leakage_array1.inc

.tran 0.1n 6n

* currents once the start has settled
.meas tran i_array0 avg par('-(i(vlines0) + i(vcell0))') from=5n to=6n
.meas tran i_array1 avg par('-(i(vlines1) + i(vcell1))') from=5n to=6n
.meas tran q_state0 find v(xarray0.xcell_7_7.q) at=6n
.meas tran q_state1 find v(xarray1.xcell_7_7.q) at=6n

.meas tran array0_per_bit_na param='i_array0 / 256 * 1e9'
.meas tran array1_per_bit_na param='i_array1 / 256 * 1e9'
.meas tran leak_per_bit_na param='max(array0_per_bit_na, array1_per_bit_na)'
.meas tran states_held param='(q_state0 < vdd/2 ? 1 : 0) + (q_state1 > vdd/2 ? 1 : 0)'
.end
