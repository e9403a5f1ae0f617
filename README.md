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
2026-12-24 on commit 427ec70 (`bash .ci/run` on a clean clone, `signoff run signoff/annpred.toml`), unless the row
says otherwise. Every figure of that run equals, to the digits given here, the one of the CI run of commit ff95244 but the image
bench's at ss.
"Pending" rows stand in signoff/pending with their reason.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| read_access: clock to valid DOUT, mispredicted read, far row, 0.9 V | at most 8 ns | 4.40 ns | ss (2.00 to 4.40 ns over the five corners) | met |
| energy_ratio: read energy at 100% over 0% correct prediction, 0.9 V | at most 0.6 | 0.243 (fixed part 0.130 pJ, 25.4 fJ a mispredicted column) | tt | met |
| energy_ratio_stretch | at most 0.5 (stretch) | 0.243 | tt | met |
| mismatch_failures: worst column, writes and reads both ways | 0 of 200 samples | 0 at ss, 0 at ff (least read margin 49 mV at ss) | ss, ff | met |
| hold SNM, mean minus 4 sigma, 0.9 V (goal over the ten mean and sigma rows) | at least 120 mV | 258.0 mV (signoff's goal figure; mean 310.1 mV, sigma 13.0 mV, 100 samples) | ff, the worst of the five corners | met |
| leakage: array, per bit, worse data state | at most 2 nA | 1.47 nA | ff | met |
| image: 16-row image written and read back, errors | 0 | 0 at every corner (no wrong read, no DOUT glitch, no PRED error); the CI run of ff95244 had counted 1 at ss, a glitch before the first read from output latches that the operating point left balanced, now set by the bench (doc/failures/bench-output-latch-operating-point.rst) | every corner | met |
| function_typical: 100 MHz read stream with the predictor, errors | 0 | 0 | tt | met |
| power: 100 MHz, 1.2 V, 50% correct prediction, predictor included | at most 150 uW | 259.0 uW (core 79.2 uW, predictor 179.8 uW) | tt | pending |
| model_energy: model against transistors | within 15% | no model yet | | pending |
| logic_bench: predictor RTL self-check, failures | 0 | 0 (547 windows) | Icarus | met |
| logic_reset: unknown outputs after reset | 0 | 0 | Icarus | met |
| flow_routing, flow_setup, flow_hold | 0 violations, slack at least 0 | no flow yet | | pending |

The project's own rows, beside the specification's:

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| core_leakage: whole core, idle, worse data state | at most 5 uA (stretch) | 3.59 uA | ff | met |
| write_release_errors (second review, case 1) | 0 | 0 | every corner | met |
| write_release_latch_close: clock pin to input latches closed | at most 0.3 ns | 0.20 ns (0.05 to 0.20 ns) | ss | met |
| write_release_margin: written wordline low to latches reopening | at least 0.2 ns | 0.55 ns | ff | met |
| predictor_gates: gate netlist on the image case, PRED errors (case 3) | 0 | 0 | ss | met |
| predictor_power_alone: gate netlist on the power stream | at most 85 uW (stretch, the budget) | 176.7 uW | tt | missed |
| predictor_power_pred: PRED held at 128 on the power stream | 1 | 1 | tt | met |
| pred_margin: read wordline low to a pred line moving (R5) | at least 0 ns | 5.77 ns (tt; 5.77 to 9.14 ns over the five corners, 7.86 ns at ss) | every corner | met |
| energy_reads: every DOUT bit of the energy bench's 8 reads, wrong reads and glitches | 0 | 0 | tt, 0.9 V | met |
| leakage_states, core_leakage_states: cells holding their state | 2 and 6 | 2 and 6 | ff | met |


## Running it

The project needs these tools on the PATH: ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus Verilog,
Yosys with read_slang, Python 3 with pytest, and `signoff`, the project's sign-off command. The IHP SG13G2 kit is
expected under `PDK_ROOT` (default /opt/pdk). `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending.

The main job, the image bench at the typical corner:

    make setup image

The tests (the read checker, the SNM measure, the stimulus writer and the predictor's RTL bench):

    make setup test

`bash .ci/run` does what CI does: it builds everything from source, runs the tests, prints signoff/pending and
runs `signoff run` on each configuration in signoff/.

No block has a feedback amplifier or a self-biased circuit, so no stability or start-up row applies.

### CPU time of the benches

One ngspice run a bench, one thread, every simulation on the KLU solver. The times are the wall time of each run
(from its deck's and log's file times) in the CI run of commit 427ec70 (8 runs at a time on 8 cores, so close to
each run's CPU time); the figures come from schematics.

| Bench | What it simulates | Runs in CI | Time a run |
|---|---|---|---|
| logic | the predictor's RTL in Icarus, 547 windows | 1 | about 1 s |
| predictor_power | the predictor's gates alone, 23 cycles at 100 MHz | tt | 579 s |
| predictor_gates | the predictor's gates alone, the image case's 35 cycles | ss | 779 s |
| snm | one cell's hold butterfly, a DC sweep | 100 samples at each of 5 corners | about 0.4 s a sample (196 s in all) |
| column_mc | one column slice with control and decoder, 6 cycles | 200 samples at ss and at ff | 60 s (ss), 46 s (ff) a sample on average; 21104 s in all |
| write_release | control, decoder, a write driver and 3 cells, 5 cycles | 5 corners | 21 to 27 s |
| access | the core, 7 cycles | 5 corners at 0.9 V | 300 to 339 s |
| energy | the core, 19 cycles | tt at 0.9 V | 798 s |
| leakage | the array alone, two states | ff | 18 s |
| leakage_core | two whole cores written and left idle, 17 cycles | ff | 1042 s |
| image | the core with the predictor's RTL through d_cosim, 35 cycles | 5 corners | 1222 to 1339 s |
| power | the whole macro with the predictor's gates, 23 cycles (the 16 words preloaded by `.ic`) | tt | 1861 s |

The whole CI run of commit 427ec70 on a clean clone took 81 minutes (09:25 to 10:46 UTC on 2026-12-24, 8 cores,
rc 0, SIGNOFF OPEN): the 400 column_mc samples fill every core until about 50 minutes in, and the power run
(about 31 minutes), which starts after them, ends the run. The runs add up to about 34,500 s (column_mc 21,104 s
of it), so the run is bound by cores: on a machine with 2 cores it would take over four hours, past CI's two.
That is more than twice what CI aims at even on 8 cores (30 minutes, R7): the image bench already runs the
predictor as RTL and still takes about 21 minutes a corner, the power bench must keep the gate netlist, and the
mismatch rows fix column_mc at 200 samples a corner. One column_mc sample at ss, run by hand with time steps of
up to 0.2, 0.5 and 1 ns instead of 0.1 ns, took 40 to 43 s against 44 s: the time goes into evaluating its
1056 transistors at each Newton iteration, not into the number of time points, so a shorter column_mc needs
fewer devices (a decoder slice of the selected row and one unselected row) or fewer cycles; neither is built
yet. Two changes brought the run down from over two hours: KLU for every bench (the image operating point at fs
had fallen through to source stepping on the default solver, doc/failures/bench-image-fs-operating-point.rst)
and the power stream's words preloaded instead of written (39 cycles down to 23).


## Layout of the project

| Folder | What it holds |
|---|---|
| cells/ | one block a file, hand-written SPICE; core.sp and annpred.sp join them |
| rtl/ | the predictor generator, its synthesis script and the script that types its gates out as SPICE |
| tb/ | benches (ngspice decks), the read checker, the stimulus writer, the RTL testbench |
| tests/ | tests of the project's own measurements; tests/cases holds the case files that benches and tests read |
| signoff/ | the sign-off configuration, the copied limits and the open items |
| doc/ | the design review table and notes on design failures |
