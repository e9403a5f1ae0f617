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
2026-12-24 on commit 6f64f6b (`bash .ci/run` on a clean clone, `signoff run signoff/annpred.toml`), unless the row
says otherwise. "Pending" rows stand in signoff/pending with their reason.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| read_access: clock to valid DOUT, mispredicted read, far row, 0.9 V | at most 8 ns | 5.15 ns | ss (2.44 to 5.15 ns over the five corners) | met |
| energy_ratio: read energy at 100% over 0% correct prediction, 0.9 V | at most 0.6 | 0.238 (fixed part 0.128 pJ, 25.7 fJ a mispredicted column) | tt | met |
| energy_ratio_stretch | at most 0.5 (stretch) | 0.238 | tt | met |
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
| miss_margin: mispredicted read bitline below the sense trip when the output latch opens, least of 200 samples | at least 100 mV | 203.2 mV at ss, 626.5 mV at ff | ss, ff | met |
| hit_margin: correctly predicted read bitline above the trip, 15 unselected rows leaking, least of 200 samples | at least 100 mV | 563.7 mV at ss, 589.3 mV at ff | ss, ff | met |
| core_leakage: whole core, idle, worse data state | at most 5 uA (stretch) | 1.38 uA | ff | met |
| write_release_errors (second review, case 1) | 0 | 0 | every corner | met |
| write_release_latch_close: clock pin to input latches closed | at most 0.3 ns | 0.20 ns (0.05 to 0.20 ns) | ss | met |
| write_release_margin: written wordline low to latches reopening | at least 0.2 ns | 0.55 ns | ff | met |
| predictor_gates: gate netlist on the image case's reads, PRED errors (case 3) | 0 | 0 | ss | met |
| predictor_power_alone: the generator's own supply in the power bench | at most 85 uW (stretch, the budget) | 179.7 uW | tt | missed |
| predictor_power_pred: PRED against the window average on the power stream, errors | 0 | 0 | tt | met |
| pred_margin: read wordline low to a pred line moving (R5) | at least 0 ns | 5.47 ns (tt; 5.47 to 8.63 ns over the five corners) | every corner | met |
| energy_reads: every DOUT bit of the energy bench's 8 reads, wrong reads and glitches | 0 | 0 | tt, 0.9 V | met |
| leakage_states, core_leakage_states: cells holding their state | 2 and 6 | 2 and 6 | ff | met |

The read margins come from the replica column's timing: its data device is six times the cell's length, so the
strobe waits for a slow cell under mismatch (doc/failures/column-read-margin.rst). The first cut's least miss margin
was 49 mV at ss. The leakage figure rose from 1.47 to 1.52 nA a bit with it, since a longer device leaks more in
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

The tests (the read checker, the SNM measure, the stimulus and array generators and the predictor's RTL bench):

    make setup test

`bash .ci/run` does what CI does: it builds everything from source, runs the tests, prints signoff/pending and
runs `signoff run` on each configuration in signoff/, the drawn array's (signoff/annpred_array.toml) first.
`make crossings` runs each block's shortest bench once at the crossings of the supply and temperature ranges
(outside CI; doc/crossings.rst).

No block has a feedback amplifier or a self-biased circuit, so no stability or start-up row applies.

### CPU time of the benches

One ngspice run a bench, one thread, every simulation on the KLU solver. The times are the wall time of each run
(from its deck's and log's file times) in the CI run of commit 6f64f6b, with 8 runs at a time on 8 cores, so close
to each run's CPU time on a loaded machine; the figures come from schematics.

| Bench | What it simulates | Runs in CI | Time a run | Budget a run |
|---|---|---|---|---|
| logic | the predictor's RTL in Icarus, 547 windows | 1 | about 1 s | 600 s with the flow |
| predictor_gates | the predictor's gates alone, the image case's 16 reads after one write, 20 cycles | ss | 624 s | 800 s |
| snm | one cell's hold butterfly, a DC sweep | 100 samples at each of 5 corners | 0.5 s a sample (250 s in all) | 400 s with the state benches |
| column_mc | the far column as a slice of 526 devices (doc/column-slice.rst), 6 cycles | 200 samples at ss and at ff | 24.6 s a sample on average (17 to 36 s); 9,821 s in all | 22 s |
| write_release | control, decoder, a write driver and 3 cells, 5 cycles | 5 corners, and 5 more with the planted fault | 28 to 39 s | 600 s for the fault |
| access | the core, two rows preloaded, three reads (3.6 cycles) | 5 corners at 0.9 V | 214 to 235 s | 200 s |
| energy | the core, eight rows preloaded, eight reads (8.6 cycles) | tt at 0.9 V | 468 s | 300 s |
| leakage | the array alone, two states | ff | 21 s | 400 s with the state benches |
| array_leakage | the same deck, in the drawn array's configuration | ff | about 28 s (the check's time) | 400 s |
| leakage_core | two whole cores preloaded, idle for 15 ns | ff | 352 s | 400 s with the state benches |
| image | the core with the predictor's RTL through d_cosim, 16 writes and 16 reads, 35 cycles | 5 corners | 1,512 to 1,632 s | 1,100 s |
| power | the whole macro with the predictor's gates, one whole window of 16 reads at N = 4, 19 cycles | tt | 1,989 s | 900 s |

The whole CI run of commit 6f64f6b on a clean clone took 57 minutes (21:13 to 22:10 UTC on 2026-12-24, 8 cores,
rc 0, SIGNOFF OPEN for both configurations), against 45 minutes allowed and the specification's aim of 30. The first
cut's took 81 minutes. The runs add up to about 22,700 s, so even packed perfectly they need 47 minutes on 8 cores,
and on a machine with 2 cores the run would take over three hours, past CI's two. signoff starts the locked rows'
runs first: the five image runs (25 to 27 minutes each under this load) and the power run (33 minutes) start at
once, the 400 column_mc samples fill the other cores and then the freed ones until about 48 minutes in, and the
project rows' runs come last, so predictor_gates (10 minutes) ends the run. Two single runs, image and power, exceed
the 15-minute cap for one run (pending as run_time); their time goes into evaluating every transistor at each Newton
iteration (the image run at tt: 43,936 iterations over 11,611 time points, 1,178 s of its 1,324 s in loading the
devices, from ngspice's rusage on a rerun outside signoff of the first cut's image deck, before this change), and neither can lose cycles without judging less. What shortened the
run: column_mc as a slice (9,821 s against 21,104 s), access and energy preloaded (1,597 s against 2,398 s),
leakage_core preloaded and idle (352 s against 1,042 s), predictor_power folded into power (579 s), and
predictor_gates on 20 cycles (624 s against 779 s).

## Layout of the project

| Folder | What it holds |
|---|---|
| cells/ | one block a file, hand-written SPICE; core.sp and annpred.sp join them; array.sp is typed out by cells/array.py |
| rtl/ | the predictor generator, its synthesis script and the script that types its gates out as SPICE |
| tb/ | benches (ngspice decks) and the RTL testbenches |
| tb/stimulus/ | the benches' input sources, output loads and preloads, typed out from tests/cases by stimulus.py beside them |
| tb/measure/ | the project's own measurements: the read checker (check_reads.py, with the case reader cases.py) and the SNM measure |
| tests/ | tests of the project's own measurements and generators; tests/cases holds the case files that benches and tests read, tests/faults the planted faults |
| signoff/ | the sign-off configurations, the copied limits and the open items |
| doc/ | the design review table, the column slice's comparison, the crossings and notes on design failures |
