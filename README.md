# annpred

annpred is a 16-word by 16-bit SRAM macro on IHP SG13G2 for the reference-pixel buffer of a motion-estimation
engine. A word holds two 8-bit pixels. Every bit is a 10T cell whose two read stacks end on the column's pred
and predB lines instead of ground, so a read bitline discharges only when the stored bit differs from the
predictor bit. The predictor generator, a small synthesised block, sets the predictor to the rounded average of
the pixels read in the last window of 2^N reads, and predictor bit b serves columns b and b+8. When stored pixels
are close to the recent average, most columns move nothing on a read.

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

A, RE, WE and DIN are caught by input latches that close on the rising edge: setup 1.0 ns, hold 0.5 ns. The macro
is specified at 100 MHz from 1.08 V up and at 50 MHz below.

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

## Results

Every figure below comes from schematics with estimated wire loads (nothing is drawn yet), from the CI run of
2026-12-24 on commit 421a5ed (`bash .ci/run` on a clean clone, `signoff run signoff/annpred.toml`), unless the row
says otherwise. "Pending" rows stand in signoff/pending with their reason.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| read_access: clock to valid DOUT, mispredicted read, far row, 0.9 V | at most 8 ns | 5.13 ns | ss (2.45 to 5.13 ns over the five corners) | met |
| energy_ratio: read energy at 100% over 0% correct prediction, 0.9 V | at most 0.6 | 0.237 (fixed part 0.130 pJ, 26.1 fJ a mispredicted column) | tt | met |
| energy_ratio_stretch | at most 0.5 (stretch) | 0.237 | tt | met |
| mismatch_failures: worst column, writes and reads both ways | 0 of 200 samples | 0 at ss, 0 at ff | ss, ff | met |
| hold SNM, mean minus 4 sigma, 0.9 V (goal over the ten mean and sigma rows) | at least 120 mV | 258.0 mV (signoff's goal figure; mean 310.1 mV, sigma 13.0 mV, 100 samples) | ff, the worst of the five corners | met |
| leakage: array, per bit, worse data state | at most 2 nA | 1.52 nA | ff | met |
| image: 16-row image written and read back, errors | 0 | 0 at every corner (no wrong read, no DOUT glitch, no PRED error) | every corner | met |
| function_typical: 100 MHz read stream with the predictor, errors | 0 | 0 | tt | met |
| power: 100 MHz, 1.2 V, 50% correct prediction, predictor included | at most 150 uW | 259.5 uW (core 79.8 uW, predictor 179.7 uW) | tt | pending |
| model_energy: model against transistors | within 15% | no model yet | | pending |
| logic_bench: predictor RTL self-check, failures | 0 | 0 (547 windows) | Icarus | met |
| logic_reset: unknown outputs after reset | 0 | 0 | Icarus | met |
| flow_routing, flow_setup, flow_hold | 0 violations, slack at least 0 | no flow yet | | pending |
| array_leakage (drawn array's configuration): the array alone, per bit | at most 2 nA | 1.52 nA on the schematic; nothing drawn to extract | ff | pending |

The project's own rows, beside the specification's:

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| miss_margin: mispredicted read bitline below the sense trip when the output latch opens, least of 200 samples | at least 100 mV | 182.7 mV at ss, 630.4 mV at ff | ss, ff | met |
| hit_margin: correctly predicted read bitline above the trip, 15 unselected rows leaking, least of 200 samples | at least 100 mV | 570.1 mV at ss, 589.5 mV at ff | ss, ff | met |
| core_leakage: whole core, idle, worse data state | at most 5 uA (stretch) | 1.38 uA | ff | met |
| write_release_errors (second review, case 1) | 0 | 0 | every corner | met |
| write_release_latch_close: clock pin to input latches closed | at most 0.3 ns | 0.20 ns (0.05 to 0.20 ns) | ss | met |
| write_release_margin: written wordline low to latches reopening | at least 0.2 ns | 0.55 ns | ff | met |
| predictor_gates_n1, predictor_gates_n0: gate netlist on the image case's reads, rows 0 to 7 and rows 6 to 15, PRED errors (case 3) | 0 | 0 and 0 | ss | met |
| predictor_power_alone: the generator's own supply in the power bench | at most 85 uW (stretch, the budget) | 179.7 uW | tt | missed |
| predictor_power_pred: PRED against the window average on the power stream, errors | 0 | 0 | tt | met |
| pred_margin: read wordline low to a pred line moving (R5) | at least 0 ns | 5.48 ns (tt; 5.48 to 8.62 ns over the five corners) | every corner | met |
| energy_reads: every DOUT bit of the energy bench's 6 reads, wrong reads and glitches | 0 | 0 | tt, 0.9 V | met |
| leakage_states, core_leakage_states: cells holding their state | 2 and 6 | 2 and 6 | ff | met |

The read margins come from the replica column's timing: its data device is six times the cell's length, so the
strobe waits for a slow cell under mismatch (doc/failures/column-read-margin.rst). The first cut's least miss margin
was 49 mV at ss. The least of 200 samples at ss is 182.7 mV on the slice in use, 203.2 mV on the slice's first form
(CI run of commit 6f64f6b): the two draw different mismatch for the same seed (doc/column-slice.rst). The leakage figure rose from 1.47 to 1.52 nA a bit with it, since a longer device leaks more in
this kit. The core's idle leakage is lower than the first cut's 3.59 uA because that bench read it while an address
edge was still passing the open input latches (doc/failures/bench-leakage-core-address-edge.rst).

The planted fault wdriver_bl_data_phase (tests/faults/) gates the write driver's BL pull-down by the data instead
of its complement; signoff reruns write_release_errors at every corner on a patched copy, and the faults check passed (the row failed on the copy).
Each block's shortest bench was also run once at the crossings of the supply and temperature ranges (ss and ff at
0.9 V and 85 C, ss at 0.9 V and 0 C, ff at 1.32 V and 0 C), outside CI: every row held (doc/crossings.rst).

## Running it

The project needs these tools on the PATH: ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus Verilog,
Yosys with read_slang, Python 3 with pytest, and `signoff`, the project's sign-off command. The IHP SG13G2 kit is
expected under `PDK_ROOT` (default /opt/pdk). `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending.

The main job, the image bench at the typical corner:

    make setup image

The tests (the read checker, the SNM measure, the stimulus and array generators, the benches' wiring of the array
and the predictor's RTL bench):

    make setup test

`bash .ci/run` does what CI does: it builds everything from source, runs the tests, prints signoff/pending and
runs `signoff run` on each configuration in signoff/, the drawn array's (signoff/annpred_array.toml) first.
`make crossings` runs each block's shortest bench once at the crossings of the supply and temperature ranges
(outside CI; doc/crossings.rst).

No block has a feedback amplifier or a self-biased circuit, so no stability or start-up row applies.

### CPU time of the benches

One ngspice run a bench, one thread, every simulation on the KLU solver. The times are the wall time of each run
(from its deck's and log's file times) in the CI run of commit 421a5ed, with 8 runs at a time on 8 cores, so close
to each run's CPU time on a loaded machine; the figures come from schematics. The same runs take different times
from one CI run to the next: write_release, which did not change, took 17 to 21 s a run here and 28 to 39 s in the
CI run of commit 6f64f6b.

| Bench | What it simulates | Runs in CI | Time a run | Budget a run |
|---|---|---|---|---|
| logic | the predictor's RTL in Icarus, 547 windows | 1 | about 1 s | 600 s with the flow |
| predictor_gates_n1 | the predictor's gates alone, the image case's reads of rows 0 to 7 at N = 1 after one write, 12 cycles | ss | 267 s | 800 s for both halves |
| predictor_gates_n0 | the same, the reads of rows 6 and 7 at N = 1 and 8 to 15 at N = 0, 13 cycles | ss | 291 s | (with n1) |
| snm | one cell's hold butterfly, a DC sweep | 100 samples at each of 5 corners | 0.3 s a sample (144 s in all) | 400 s with the state benches |
| column_mc | the far column as a slice of 470 devices (doc/column-slice.rst), 6 cycles | 200 samples at ss and at ff | 18.3 s a sample on average (12.9 to 31.1 s); 7,333 s in all | 22 s |
| write_release | control, decoder, a write driver and 3 cells, 5 cycles | 5 corners, and 5 more with the planted fault | 17 to 21 s | 600 s for the fault |
| access | the core, row 15 and the output latches preloaded, two reads and an idle cycle (2.6 cycles) | 5 corners at 0.9 V | 118 to 157 s | 200 s |
| energy | the core, six rows preloaded, six reads (6.6 cycles) | tt at 0.9 V | 264 s | 300 s |
| leakage | the array alone, two states | ff | 13 s | 400 s with the state benches |
| array_leakage | the same deck, in the drawn array's configuration, beside the macro's sign-off | ff | 19 s (the check's time) | 400 s |
| leakage_core | two whole cores preloaded, idle for 15 ns | ff | 220 s | 400 s with the state benches |
| image | the core with the predictor's RTL through d_cosim, 16 writes and 16 reads, 35 cycles | 5 corners | 1,152 to 1,236 s | 1,100 s |
| power | the whole macro with the predictor's gates, one whole window of 16 reads at N = 4, 19 cycles | tt | 1,629 s | 900 s |

The whole CI run of commit 421a5ed on a clean clone took 39 minutes (23:59 on 2026-12-24 to 00:38 UTC on
2026-12-25, 8 cores, rc 0, SIGNOFF OPEN for both configurations), within the 45 minutes allowed and over the
specification's aim of 30. The CI run of commit 6f64f6b took 57 minutes and the first cut's 81. The runs add up to
about 16,900 s, so even packed perfectly they need 35 minutes on 8 cores. A machine with 2 cores would not finish
inside CI's two hours: 16,900 s over 2 cores is 2.3 hours at this run's speeds, and the one run also timed alone on
this machine (image at tt, 1,080 s with nothing else running, on the deck before its run was cut 0.7 cycles short)
was only 10% faster than under CI's load, which leaves about two hours of runs before the build, the tests and the
run's tail. signoff starts the locked rows' runs first: the five image runs
(19 to 21 minutes each) and the power run (27 minutes) start at once, the 400 column_mc samples fill the other
cores and then the freed ones until about 33 minutes in, and the project rows' runs come last, so the two halves of
predictor_gates and leakage_core (4 to 5 minutes each, side by side) end the run before the planted fault's five
runs. Two single runs, image and power, exceed the 15-minute cap for one run (pending as run_time); their time goes
into evaluating every transistor at each Newton iteration (the image run at tt: 43,936 iterations over 11,611 time
points, 1,178 s of its 1,324 s in loading the devices, from ngspice's rusage on a rerun outside signoff of the first
cut's image deck), and neither can lose cycles without judging less. What shortened the run, besides the machine:
column_mc as a slice and then with its unselected wordlines merged (7,333 s against 21,104 s in the first cut),
access and energy preloaded and then on two reads and two of each kind (956 s against 2,398 s), leakage_core
preloaded and idle (220 s against 1,042 s), predictor_power folded into power, and predictor_gates cut to the reads
and split into two halves that run side by side (267 and 291 s against 779 s). A larger time step was measured and
not taken, since it moves the figures (doc/design_review.rst, R9).

## Layout of the project

| Folder | What it holds |
|---|---|
| cells/ | one block a file, hand-written SPICE; core.sp and annpred.sp join them, each also without its array (annpred_periphery, annpred_open); array.sp is typed out by cells/array.py |
| rtl/ | the predictor generator, its synthesis script and the script that types its gates out as SPICE |
| tb/ | benches (ngspice decks) and the RTL testbenches; a bench that sets or probes cell states holds the array at its top level beside the rest, so that an extracted array's inner nets can be named |
| tb/stimulus/ | the benches' input sources, output loads and preloads, typed out from tests/cases by stimulus.py beside them |
| tb/measure/ | the project's own measurements: the read checker (check_reads.py, with the case reader cases.py) and the SNM measure |
| tests/ | tests of the project's own measurements and generators; tests/cases holds the case files that benches and tests read, tests/faults the planted faults |
| signoff/ | the sign-off configurations, the copied limits and the open items |
| doc/ | the design review table, the column slice's comparison, the crossings and notes on design failures |
