# annpred

annpred is a 16-word by 16-bit SRAM macro on IHP SG13G2 for the reference-pixel buffer of a motion-estimation
engine. A word holds two 8-bit pixels. Every bit is a 10T cell whose two read stacks end on the column's pred
and predB lines instead of ground, so a read bitline discharges only when the stored bit differs from the
predictor bit. The predictor generator, a small synthesised block, sets the predictor to the rounded average of
the pixels read in the last window of 2^N reads, and predictor bit b serves columns b and b+8. When stored pixels
are close to the recent average, most columns move nothing on a read. The datasheet, doc/datasheet.md, gives the
macro's pins, timing, operating conditions, every row of the specification at each corner and its main curves.

The scheme is the prediction-based reduced bit-line switching of Sinangil and Chandrakasan, "An
Application-Specific SRAM Design Using Output Prediction to Reduce Bit-Line Switching Activity and Statistically
Gated Sense Amplifiers for Up to 1.9x Lower Energy/Access", IEEE Journal of Solid-State Circuits, January 2014,
section III-A.

```
            CLK RE WE A[3:0] DIN[15:0]                         NSEL[2:0] RST_N
                  |                                                  |
        +---------v----------+    RWL/WWL[15:0]   +-------------+    |
        | control: input     |---> decoder ------>| 16 x 16     |    |
        | latches, clocks,   |                    | 10T array   |    |
        | replica column     |<------ RBLR -------| + replica   |    |
        | and wordline       |                    | column      |    |
        +--+----+-----+------+                    +--+---+---+--+    |
           |    |     |  PCHG_N -> precharge (16) ---+   |   |       |
           |    |     +- WD_EN --> wdriver (16) ---------+   |       |
           |    +------- LAT_EN -> sense (16) <-- RBL0/RBL1  |       |
           |                         |                       |       |
           |                       DOUT[15:0] ---------> +---v-------v---+
           |                                             | predictor     |
           |            pred/predB <- predbuf (16) <-----| generator     |--> PRED[7:0]
           |                                             +---------------+
```

## Results

The bitcell array is drawn (layout/array.py, doc/layout.rst) and every bench that holds it simulates its
extraction (capacitance only) with the periphery as schematic; the core decks leave out the drawn array's 780
inert dummy devices, whose four terminals all sit on one rail. The column slices (column_mc, write_release) load
their lines with the extracted capacitances. The predictor generator in every bench that holds its gates is the
stock flow's routed netlist, typed out with each routed net's extracted capacitance (doc/failures/predictor-power.rst).
Every figure below comes from the CI run of 2026-12-25 on commit 26a44d9 (`bash .ci/run` on a clean clone,
`signoff run` of signoff/annpred.toml and signoff/annpred_array.toml) unless the row says otherwise. The long benches
ran in it at the settings that the convergence study chose (doc/simulation-accuracy.rst), so read access, the energy
ratio, the mismatch margins, pred_margin, power and the model's error moved from the CI run of commit 3b81b1c, each
by less than its tolerance against the study's reference; every other figure came out the same. "Extracted" means
the extracted array with the
periphery as schematic (signoff's table calls these rows "met on the schematic", since part of what they simulate
is schematic); "schematic" means no part of the bench is drawn. "Pending" rows stand in signoff/pending with their
reason.

![The drawn array: 16 x 16 cells, the replica column and the dummy rows and columns](doc/layout_array.png)

The array is 125.31 x 45.92 um with its dummies and straps (signoff's figure array.area_um2 = 5754.2), at a bit
pitch of 6.49 x 2.50 um.

| Row | Limit | Figure | Where | From | Status |
|---|---|---|---|---|---|
| read_access: clock to valid DOUT, mispredicted read, far row, 0.9 V | at most 8 ns | 5.98 ns | ss (2.83 to 5.98 ns over the five corners) | extracted | met |
| energy_ratio: read energy at 100% over 0% correct prediction, 0.9 V | at most 0.6 | 0.289 (fixed part 0.190 pJ, 29.2 fJ a mispredicted column) | tt | extracted | met |
| energy_ratio_stretch | at most 0.5 (stretch) | 0.289 | tt | extracted | met |
| mismatch_failures: worst column, writes and reads both ways | 0 of 200 samples | 0 at ss, 0 at ff | ss, ff | slice on extracted loads | met |
| hold SNM, mean minus 4 sigma, 0.9 V (goal over the ten mean and sigma rows) | at least 120 mV | 258.0 mV (signoff's goal figure; mean 310.1 mV, sigma 13.0 mV, 100 samples) | ff, the worst of the five corners | schematic (one cell) | met |
| leakage: array, per bit, worse data state | at most 2 nA | 1.51 nA | ff | extracted | met |
| image: 16-row image written and read back, errors | 0 | 0 at every corner (no wrong read, no DOUT glitch, no PRED error) | every corner | extracted | met |
| function_typical: 100 MHz read stream with the predictor, errors | 0 | 0 | tt | extracted | met |
| power: 100 MHz, 1.2 V, 50% correct prediction, predictor included, N = 4 | at most 150 uW | 328.4 uW (core 99.1 uW, predictor 229.3 uW) | tt | extracted, the generator routed | pending |
| power_n0: the same at N = 0 | at most 150 uW | 267.0 uW (core 115.7 uW, predictor 151.4 uW) | tt | extracted, the generator routed | pending |
| model_energy: model against transistors, read energy on a 50% stream of distinct words | within 15% | 1.17% (model 7.608 pJ, core 7.520 pJ over 8 reads, doc/model.rst) | tt | model against extracted | met |
| logic_bench: the predictor's RTL around the core's model, failures | 0 | 0 (465 windows, NSEL 0 to 7, 20 resets and 74 NSEL changes mid-window) | Icarus | RTL and model | met |
| logic_reset: unknown outputs after reset | 0 | 0 | Icarus | RTL | met |
| flow_routing: the predictor through the stock OpenROAD flow, router violations | 0 | 0 | the flow | routed layout | met |
| flow_setup: worst setup slack, slow and fast libraries each alone, 5% derate | at least 0 ns | 0.593 ns (slow; 0.826 ns fast) | the flow | routed layout | met |
| flow_hold: worst hold slack, the same corners | at least 0 ns | 0.176 ns (fast; 0.243 ns slow) | the flow | routed layout | met |
| array_leakage (drawn array's configuration): the array alone, per bit | at most 2 nA | 1.51 nA | ff | extracted | met |
| drawn array: DRC (the kit's KLayout decks), LVS, extraction | 0 errors, a match | 0 errors, a match, SIGNOFF PASS | | layout | met |

The project's own rows, beside the specification's:

| Row | Limit | Figure | Where | From | Status |
|---|---|---|---|---|---|
| kit_rules: LU.b and the wide-line spacing on the drawn GDS, by layout/kit_rules.py | 0 violations | 0 | the GDS | layout | met |
| model_access: the model's access time from its three delay decks, 0.9 V (R19) | at most 8 ns | 6.00 ns (2.89 to 6.00 ns over the five corners) | ss | model from decks on the extracted loads | met |
| logic_registers: the reset test's registers unknown after reset, or missing from its list | 0 | 0 | Icarus | RTL | met |
| miss_margin: mispredicted read bitline below the trip when the output latch opens, least of 200 samples; the trip is the bitline level at which that sample's skewed inverter crosses mid-supply on its own miss read, which lies below the inverter's DC switching point | at least 100 mV | 195.5 mV at ss, 639.2 mV at ff | ss, ff | slice on extracted loads | met |
| hit_margin: correctly predicted read bitline above the trip (as in miss_margin, below the DC switching point), 15 unselected rows leaking, least of 200 samples | at least 100 mV | 564.0 mV at ss, 587.2 mV at ff | ss, ff | slice on extracted loads | met |
| core_leakage: whole core, idle, worse data state | at most 5 uA (stretch) | 1.37 uA | ff | extracted | met |
| write_release_errors (second review, case 1) | 0 | 0 | every corner | slice on extracted loads | met |
| write_release_latch_close: clock pin to input latches closed | at most 0.3 ns | 0.26 ns (0.07 to 0.26 ns) | ss | slice on extracted loads | met |
| write_release_margin: written wordline low to latches reopening | at least 0.2 ns | 0.62 ns | ff | slice on extracted loads | met |
| predictor_gates_r0, _r2, _r6, _r10, _r14: the routed gate netlist on the image case's reads in five pieces from a reset (the write and rows 0 and 1, rows 2 to 5, rows 6 to 9 with NSEL from 1 to 0, rows 10 to 13, rows 14 and 15), PRED errors (case 3) | 0 | 0 in each | ss | routed netlist with its wire | met |
| predictor_power_alone, predictor_power_alone_n0: the generator's own supply in power and power_n0 | at most 85 uW (stretch, the budget) | 229.3 uW and 151.4 uW | tt | routed netlist with its wire | missed |
| predictor_power_pred, power_n0_errors: PRED against the window average, and the reads, on the power streams, errors | 0 | 0 and 0 | tt | extracted, the generator routed | met |
| power_share, power_n0_share: correctly predicted bits over the measured reads (R22, R25) | 0.5 | 0.5 and 0.5 | tt | the streams in the benches | met |
| power_flips, power_n0_flips: PRED bits flipped a read (R25) | at least 0.0625 and 2 | 0.3125 and 2 | tt | the streams in the benches | met |
| pred_margin: read wordline low to a pred line moving (R5) | at least 0 ns | 5.27 ns (tt; 5.27 to 8.07 ns over the five corners) | every corner | extracted | met |
| energy_reads: every DOUT bit of the energy bench's 6 reads, wrong reads and glitches | 0 | 0 | tt, 0.9 V | extracted | met |
| leakage_states, core_leakage_states: cells holding their state | 2 and 6 | 2 and 6 | ff | extracted | met |

Every row that was met on schematics with estimated wire loads is still met with the extracted array. The
drawing moved the figures through its loads: the wordlines carry 27 fF (read) and 32 fF (write) of wire against
an estimate of 10 fF, and the control's lines along the array (precharge, latch and write enables, data latch
gates) now carry 17 fF of estimated wire each at the drawn pitch, which the estimate before did not count. So
read access at ss rose from 5.13 to 5.98 ns, the energy ratio from 0.237 to 0.288 (its fixed part from 0.130 to
0.188 pJ), and power from 259.5 to 273.9 uW (the core from 79.8 to 94.5 uW), against the CI run of commit 421a5ed
on schematics. Two design failures came with the drawing, each with its note in doc/failures/: the replica
bitline first carried less wire than the read bitlines, which cut the least miss margin at ss to 99 mV
(layout-replica-bitline-load.rst), and the data latches' gate closed too late with its wire counted
(control-data-latch-wire.rst).

Power misses its row at both N. At N = 4 the macro draws 328.4 uW, the core 99.1 uW and the generator 229.3 uW;
at N = 0, where every read ends a window and PRED moves 2 bits a read, 267.0 uW, the core 115.7 uW and the
generator 151.4 uW. Each power bench runs the core and the generator as two decks on one stream, each loaded by the
other's input stage; one joint run of the whole macro at N = 4, outside CI, came within 0.29% of their sum. The
generator's energy split by groups, four attempts at it and a floor analysis are in doc/failures/predictor-power.rst:
at its floor in this kit the generator alone needs about 120 uW at N = 4 and the core about 91 uW, so 150 uW is out
of reach with this architecture at 1.2 V, and both rows stay pending.

The read margins come from the replica column's timing: its data device is six times the cell's length, so the
strobe waits for a slow cell under mismatch (doc/failures/column-read-margin.rst). The first cut's least miss margin
was 49 mV at ss. The least of 200 samples at ss is 195.5 mV on the extracted loads at reltol 3e-5 (200.1 mV at
1e-4, 5.3 mV from the reference, which the convergence study did not accept), and was 182.7 mV on the
estimated loads (CI run of commit 421a5ed) and 203.2 mV on the slice's first form (CI run of commit 6f64f6b): the
slice forms draw different mismatch for the same seed (doc/column-slice.rst). The array's leakage rose from 1.47
to 1.52 nA a bit with the longer replica device on schematics, since a longer device leaks more in this kit; the
extracted array gives 1.51 nA. The core's idle leakage is lower than the first cut's 3.59 uA because that bench read it while an address
edge was still passing the open input latches (doc/failures/bench-leakage-core-address-edge.rst).

The planted fault wdriver_bl_data_phase (tests/faults/) gates the write driver's BL pull-down by the data instead
of its complement; signoff reruns write_release_errors at every corner on a patched copy, and the faults check passed (the row failed on the copy).
The planted layout fault layout_word_contact leaves the word gates' contact out of the drawing script; the drawn
array's configuration rebuilds the GDS on a patched copy, its LVS fails there, and the faults check passed.
The planted fault decoder_driver_weak draws the output PMOS of the decoder's wordline driver 1.3 um long instead of
0.13 um; on the patched copy the model's access time rises to 4.96 to 8.83 ns over the corners (8.83 ns at ss) and
model_access fails. The planted logic fault predictor_sum_start starts each window's sum at 0 instead of 2^N, so
PRED is truncated instead of rounded; the logic bench counts 2,882 failures on the patched copy. Those figures are
the faults check's runs in the CI run, which passed for all three faults of signoff/annpred.toml.

The model (model/annpred_model.sv, doc/model.rst) takes its seven values from block decks at the run's corner, never
from the run it is compared with: at tt and 1.2 V a read's fixed part is 0.340 pJ, a mispredicted column 54.8 fJ, a
DOUT transition 14.7 fJ and a pred-line flip 54.8 fJ. On the comparison stream (8 reads of distinct words, 50%
correct prediction, one PRED change) the core took 7.520 pJ and the model gives 7.608 pJ. Its access time at 0.9 V
runs 0.3 to 2.3% over the access bench's at each corner. `make sweep` gives the model's energy against the
correct-prediction rate, N and supply (doc/model_sweep.md, synthetic streams). The predictor's stock-flow run
(rtl/flow/) gives DOUT an input delay of 6.04 ns for setup and 1.40 ns for hold, the image bench's latest DOUT at
ss (dout_last_ns) and earliest at ff (dout_first_ns) at reltol 1e-4 (CI run of commit afdafb3); its worst setup path
starts at RE. No row judges those two times, and at the image bench's present reltol of 3e-4 they are not converged
to 1%: it prints 6.09 and 1.38 ns, and at tt and fs its DOUT times lie up to 3.9% early against the reference, where
those at 1e-4 lie within 1.2% (doc/simulation-accuracy.rst). The flow keeps the figures at 1e-4; its setup slack of
0.59 ns and hold slack of 0.18 ns cover the differences.
Each block's shortest bench was also run once at the crossings of the supply and temperature ranges (ss and ff at
0.9 V and 85 C, ss at 0.9 V and 0 C, ff at 1.32 V and 0 C), outside CI, first on schematics with estimated wire
loads and again on the extracted array with the access bench and the model's access time added: every row held at
every point in both sets (doc/crossings.rst).

## Ports

| Pin | Direction | Width | Description |
|---|---|---|---|
| VDD, VSS | supply | 1 | 0.9 to 1.32 V |
| CLK | in | 1 | clock; the high phase is the access |
| RST_N | in | 1 | predictor reset, active low |
| A | in | 4 | row address |
| RE | in | 1 | read enable |
| WE | in | 1 | write enable, wins over RE |
| DIN | in | 16 | write data |
| NSEL | in | 3 | predictor window exponent N, 0 to 4 (5 to 7 act as 4) |
| DOUT | out | 16 | read data, held until the next read |
| PRED | out | 8 | predictor in use |

A, RE, WE and DIN are caught by input latches that close on the rising edge: hold 0.5 ns, and setup 1.0 ns for A, RE
and DIN at every corner and for WE from 1.08 V. Below 1.08 V, WE of a write must be valid from the hold time after
the previous rising edge, as characterised, because the data latches open only once WE is high in the low phase; a
write whose WE rises 1.0 ns before the edge fails at ss and sf (extracted array, a run outside CI). The macro is
specified at 100 MHz from 1.08 V up and at 50 MHz below, with a high phase of at most 5 ns and 10 ns respectively,
as characterised; a longer high phase is not characterised, and one of microseconds turns a correctly predicted read
wrong at ff, 1.32 V, 85 C (the datasheet, Operating conditions).

## How it works

CLK low: every read bitline is precharged, the wordlines are low and the input latches are open. CLK high is the
access. A read raises one read wordline; a column whose bit differs from the predictor bit discharges one of its
two read bitlines, and a skewed inverter trips. A replica column, which always mispredicts, times a strobe that
opens the output latches once and then ends the read wordline, so DOUT = pred XOR miss moves at most once a read. A
write drives the write bitlines from the latched DIN while the write wordline is high, and keeps driving until a
replica of the wordline path shows it low; the input latches stay closed until then.

The predictor generator adds both pixels of the held DOUT on the rising edge after each read, starting each
window's sum at 2^N so that the shift right by N+1 rounds, and loads PRED on the falling edge after the window's
last add. DOUT settles at the strobe, so the adder has the period minus the access time, not a whole cycle; the
flow's constraints must give DOUT an input delay equal to the worst measured clock-to-DOUT time.

## Running it

The project needs these tools on the PATH: ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus Verilog,
Yosys with read_slang, KLayout with its Python module (the Python in `PYTHON_EXE`, default /opt/eda/bin/python3,
draws and measures the layout), Magic and netgen (which signoff uses for LVS and extraction), OpenROAD with the
OpenROAD flow scripts and their ihp-sg13g2 platform under `FLOW_HOME` (default /opt/orfs/flow), Python 3 with
pytest, and `signoff`, the project's sign-off command. The IHP SG13G2 kit is
expected under `PDK_ROOT` (default /opt/pdk). `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending.

The main job, the image bench at the typical corner:

    make setup image

The tests (the read checker, the SNM measure, the stimulus and array generators, the benches' wiring of the array,
the kit-rule measure, the column slices' load reader and runner, the model, its benches' error and replay and the
sweep's reader, the model's delay decks' measures, the flow's report reader, the extraction reader and the routed
netlist's typing-out, the power benches' runner and streams, the assembly of the benches judged by their reads, the
convergence table and the datasheet plots' readers, and the predictor's Icarus benches around the model); they also
draw the array's GDS, and need no routed generator:

    make setup test

`bash .ci/run` does what CI does: it builds everything from source, runs the tests, prints signoff/pending and
runs `signoff run` on each configuration in signoff/, the drawn array's (signoff/annpred_array.toml) first.
`make logic` runs the predictor's two Icarus benches (its self-checking bench around the model, and the reset
test). `make route` takes the predictor through the kit's stock OpenROAD flow once (rtl/flow/flow.sh route, into
build/flow/), and `make predictor` types its routed netlist out as SPICE in build/predictor/: the generator as one
subcircuit with each routed net's extracted capacitance on that net (predictor.sp), the same cells on five rails by
group for the power split (predictor_groups.sp), the generator's DOUT input stage with its wire as the core's DOUT
load (predictor_dout_load.sp), and the netlist's counts (netlist_stats.txt). Every bench that holds the generator's
gates simulates that netlist. `make flow` judges the routed run's slack at the slow and fast corners and does not
route again (rtl/flow/). `make cases` types the power benches' streams out from the generator's reference
(tests/cases/power_streams.py). `make sweep` runs the model's parameter decks at four supplies and the model on synthetic
streams, outside CI, and types out doc/model_sweep.md (doc/model.rst describes the model and its benches).
`make accuracy` runs each long bench at its worst corner at CI's settings, at a reference setting and at two cheaper
ones, outside CI, and tb/accuracy_table.py types out its tables (doc/simulation-accuracy.rst). `make plots` runs the
bitcell's butterfly bench and draws the datasheet's curves (doc/datasheet_plots.py) from the runs it is given; it
needs matplotlib (`python3 -m pip install matplotlib`), which neither CI nor the tests use.
`make layout` draws the array into build/layout/array.gds and `make pictures` renders doc/layout_array.png and
doc/layout_bitcell.png from it; `make kit_rules` measures LU.b and the wide-line spacing on it. `make crossings` runs each block's shortest bench once at the crossings of the supply and temperature ranges
(outside CI; doc/crossings.rst).

No block has a feedback amplifier or a self-biased circuit, so no stability or start-up row applies.

### CPU time of the benches

One ngspice run a bench, one thread, every simulation on the KLU solver; the core benches go straight to gmin
stepping for their operating point (`.option noopiter`), which cut leakage_core's time by a quarter with the same
figures. The long benches run at the settings that the convergence study chose (doc/simulation-accuracy.rst): image
at reltol 3e-4, power and energy at 1e-3, access at a 0.2 ns step, column_mc at reltol 3e-5, and every other bench
at 0.1 ns and reltol 1e-4. The times are the wall time of each run (from its files' times) in the CI run of commit
26a44d9, with 8 runs at a time on 8 cores, so close to each run's CPU time on a loaded machine. Every bench that holds the array
simulates its extraction: 3,420 devices, 780 of them dummies with every terminal on one rail, which LVS drops, and
about 11,700 capacitors. The benches that tb/run_model.py assembles (image, power, power_n0, model) leave the 780
dummies out, which changes no figure (image at tt gave the same waveforms to the last digit in 1,263 s against
1,414 s, signoff sim on 2026-12-25); access, energy and leakage_core are decks that signoff assembles, and keep them.
The generator's routed netlist is 2,834 transistors and about 37 s of CPU a simulated cycle, as much as the core.
The same runs take different times from one CI run to the next (image took 1,626 to 1,722 s a run in the CI run of
commit afdafb3 with the dummies in).

| Bench | What it simulates | Runs in CI | Time a run | Budget a run |
|---|---|---|---|---|
| route (make route, beside the tests) | the predictor through the stock OpenROAD flow (rtl/flow/flow.sh route), then typed out as SPICE | 1, before signoff | 81 s (about 90 s with the tests beside it) | 600 s with the flow and logic |
| flow | rtl/flow/flow.sh judge: that run timed at the slow and fast libraries, and its reports read | 1 | about 1 s | (with the route) |
| logic | the predictor's RTL around the core's model in Icarus (465 windows) and the reset test | 1 | about 1 s | (with the route) |
| kit_rules | layout/kit_rules.py on the drawn GDS | 1 | about 1 s | (with the array) |
| model | the model's seven block decks, the core on the comparison stream (10 cycles), the model in Icarus | tt | 574 s | 900 s |
| model_access | the three delay decks and the model | 5 corners at 0.9 V, and 5 more with the planted fault | 14 to 16 s | (with the faults) |
| predictor_gates_r0, _r2, _r6, _r10, _r14 | the predictor's routed gates alone on a piece of the image case's reads from a reset, 5 to 7 cycles | ss, each | 140 to 219 s; 951 s in all | 800 s for all |
| snm | one cell's hold butterfly, a DC sweep | 100 samples at each of 5 corners | 0.3 s a sample (143 s in all) | 400 s with the state benches |
| column_mc | the far column as a slice of 470 devices on the extracted loads (doc/column-slice.rst), 6 cycles, reltol 3e-5 | 200 samples at ss and at ff | 22.8 s a sample on average (19 to 28 s); 9,105 s in all | 22 s |
| write_release | control, decoder, a write driver and 3 cells on the extracted loads, 5 cycles | 5 corners, and 5 more with the planted fault | 20 to 24 s | 600 s for the faults |
| access | the core, row 15 and the output latches preloaded, two reads and an idle cycle (2.6 cycles), 0.2 ns step | 5 corners at 0.9 V | 139 to 163 s | 200 s |
| energy | the core, six rows preloaded, six reads (6.6 cycles), reltol 1e-3 | tt at 0.9 V | 218 s | 300 s |
| leakage | the array alone, two states | ff | 21 s | 400 s with the state benches |
| array_leakage | the same deck, in the drawn array's configuration, beside the macro's sign-off | ff | the configuration's checks (DRC, LVS, extraction, the leakage row, the layout fault) | 400 s with DRC, LVS and extraction |
| leakage_core | two whole cores preloaded, idle for 15 ns | ff | 183 s | 400 s with the state benches |
| image | the core with the predictor's RTL through d_cosim, 16 writes and 16 reads, 35 cycles (tb/run_reads.py), reltol 3e-4 | 5 corners | 909 to 1,026 s | 1,100 s |
| power | two decks on one stream at N = 4: the core, then the routed generator on the core's DOUT, 19 cycles each (tb/run_power.py), reltol 1e-3 | tt | 736 s | 900 s |
| power_n0 | the same at N = 0, 11 cycles each, reltol 1e-4 | tt | 965 s | 900 s |
| power_joint, power_split, power_n0_split | outside CI: the whole macro in one deck at N = 4; each power bench with the generator's groups on rails of their own, with and without the wire | tt, by hand | 2,174 s; 2,820 s; 1,610 s (CPU, signoff sim on 2026-12-25) | none |
| accuracy (make accuracy) | outside CI: each long bench at its worst corner at the setting from before, a reference (50 ps, reltol 1e-5) and cheaper settings (doc/simulation-accuracy.rst) | by hand | the reference 2,626 s (image, tt), 2,668 s (image, fs), 3,119 s (power), 1,813 s (power_n0), 634 s (energy), 259 s (access), 115 to 127 s (column_mc, four samples) (CPU, 2026-12-25) | none |
| snm_curves (make plots) | outside CI: the snm deck's butterfly written out, no mismatch | 5 corners, by hand | under 1 s a corner | none |

The whole CI run of commit 26a44d9 on a clean clone took 42.7 minutes (2,560 s, 18:27:19 to 19:09:59 UTC on
2026-12-25, 8 cores, rc 0, SIGNOFF OPEN for the macro with the two power rows open, and SIGNOFF PASS for the drawn
array), within the 45 minutes allowed and over the specification's aim of 30. The build took 95 s before signoff
started, the route beside the tests. signoff starts the locked rows' runs first: the five image runs (15 to 17
minutes each), power (12 minutes), power_n0 (16 minutes) and the model start at once, energy and access fill the
freed cores, and the 400 column_mc samples run from 17.5 to 37.7 minutes after the CI run began. The project rows'
runs start only when every locked row's run has started, here at 37.9 minutes: the five predictor_gates pieces (the
longest 3.7 minutes) and leakage_core ended by 41.6, and the planted faults' runs by 42.6.

The runs add up to about 18,800 s, as in the CI run of commit 3b81b1c (18,700 s, 43.6 minutes), so even packed
perfectly they need 39 minutes on 8 cores; a machine with 2 cores would not finish inside CI's two hours (about 2.6
hours at this run's speeds). The convergence study's settings did not pay for time in all: image, power and energy
took about 3,000 s less than before and access about 100 s less, but column_mc, whose setting missed its reference and was tightened, took
3,360 s more. The earlier CI runs took 42.9 to 44.9 minutes (commits afdafb3, 4c66ddf and 8cb7c8c); that of commit
373ae21 42 minutes, that of commit 421a5ed on schematics 39, that of commit 6f64f6b 57 and the first cut's 81. The
margin to 45 minutes is thin, and a slower machine would not keep it. Every image run (909 to 1,026 s) still exceeds
the 15-minute cap for one run, and power_n0, predictor_gates and column_mc exceed their budgets (pending as
run_time); their time goes into evaluating every transistor at each Newton iteration, and none can lose cycles
without judging less (doc/design_review.rst, R9).

## Layout of the project

| Folder | What it holds |
|---|---|
| cells/ | one block a file, hand-written SPICE; core.sp and annpred.sp join them, each also without its array (annpred_periphery, annpred_open); array.sp is typed out by cells/array.py; wires.sp holds the estimated wire loads outside the drawn array |
| layout/ | the array's drawing script (array.py, which writes build/layout/array.gds) and the project's own measure of the kit's rules LU.b and the wide-line spacing (kit_rules.py) |
| rtl/ | the predictor generator, the reader of the flow's extraction (spef.py) and the script that types the flow's routed netlist out as SPICE with each net's extracted capacitance (routed_to_spice.py); rtl/flow/ the stock OpenROAD flow's settings, constraints, timing judge and report reader |
| model/ | the real-number model of the core (annpred_model.sv), its replay bench for the model's comparison, and the sweep (sweep_tb.sv, sweep.py, sweep_table.py) |
| tb/ | benches (ngspice decks) and the RTL testbenches; tb/run_power.py runs each power bench's two decks, tb/run_reads.py the benches judged by their reads (image and the predictor_gates pieces), tb/accuracy_table.py types out the convergence study's tables; tb/model/ the model's block decks and its core decks, run by tb/run_model.py; a bench that sets or probes cell states holds the array at its top level beside the rest, so that an extracted array's inner nets can be named |
| tb/stimulus/ | the benches' input sources, output loads and preloads, typed out from tests/cases by stimulus.py beside them |
| tb/measure/ | the project's own measurements: the read checker (check_reads.py, with the case reader cases.py) and the SNM measure; tb/column_loads.py reads the extracted array's line loads for the column slices, which tb/run_slice.py runs |
| tests/ | tests of the project's own measurements and generators; tests/cases holds the case files that benches and tests read, tests/faults the planted faults |
| signoff/ | the sign-off configurations, the copied limits and the open items |
| doc/ | the datasheet (datasheet.md) with its curves and the script that draws them (datasheet_plots.py), the design review table, the drawn array (layout.rst, with its two pictures), the column slice's comparison, the crossings, the long benches' convergence (simulation-accuracy.rst) and notes on design failures |
