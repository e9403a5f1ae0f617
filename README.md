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

RESULTS_TABLE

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

BENCH_TABLE

## Layout of the project

| Folder | What it holds |
|---|---|
| cells/ | one block a file, hand-written SPICE; core.sp and annpred.sp join them |
| rtl/ | the predictor generator, its synthesis script and the script that types its gates out as SPICE |
| tb/ | benches (ngspice decks), the read checker, the stimulus writer, the RTL testbench |
| tests/ | tests of the project's own measurements; tests/cases holds the case files that benches and tests read |
| signoff/ | the sign-off configuration, the copied limits and the open items |
| doc/ | the design review table and notes on design failures |
