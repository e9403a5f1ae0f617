# annpred datasheet

annpred is a 16-word by 16-bit SRAM macro on IHP SG13G2 for the reference-pixel buffer of a motion-estimation
engine. A word holds two 8-bit pixels, pixel 0 in bits 7:0 and pixel 1 in bits 15:8. Each bit is a 10T cell whose
two read stacks end on its column's pred and predB lines instead of ground, so a read bitline discharges only when
the stored bit differs from the predictor bit. A small synthesised block, the predictor generator, sets the
predictor word PRED to the rounded average of the pixels read in the last window of 2^N reads (N from 0 to 4, set
on the NSEL pins), and holds it for the next 2^N reads; predictor bit b serves columns b and b+8. When the stored
pixels are close to the recent average, few columns move on a read, and the read energy falls with the share of
correctly predicted bits.

The scheme is the prediction-based reduced bit-line switching of Sinangil and Chandrakasan, "An
Application-Specific SRAM Design Using Output Prediction to Reduce Bit-Line Switching Activity and Statistically
Gated Sense Amplifiers for Up to 1.9x Lower Energy/Access", IEEE Journal of Solid-State Circuits, January 2014,
section III-A.

```
   CLK RE WE A[3:0] DIN[15:0]                               NSEL[2:0] RST_N
        |                                                        |
  +-----v------------+  RWL/WWL[15:0]  +----------------+        |
  | control, decoder |---------------->| 16 x 16 10T    |        |
  | replica timing   |<----- RBLR -----| array, replica |        |
  +--+--------+------+                 +--+----+----+---+        |
     |        | precharge, write drivers -+    |    |            |
     |        +-- LAT_EN --> sense (16) <- RBL0/RBL1|            |
     |                           |                  |            |
     |                      DOUT[15:0] -------> +---v------------v--+
     |                                          | predictor         |
     |          pred/predB <- predbuf (16) <----| generator         |--> PRED[7:0]
     |                                          +-------------------+
```

The macro is delivered as hand-written SPICE for the periphery (cells/), a KLayout script that draws the bitcell
array (layout/array.py), and the generator's SystemVerilog (rtl/predictor.sv), which the kit's stock OpenROAD flow
places and routes. Only the array is drawn; the periphery is characterised as schematic with estimated wire loads,
and has no layout yet.

## Pins

| Pin | Direction | Width | Description |
|---|---|---|---|
| VDD, VSS | supply | 1 | core supply and ground |
| CLK | in | 1 | clock; the high phase is the access |
| RST_N | in | 1 | predictor generator reset, active low; PRED is 128 after reset, until the first window closes |
| A | in | 4 | row address |
| RE | in | 1 | read enable |
| WE | in | 1 | write enable, wins over RE |
| DIN | in | 16 | write data |
| NSEL | in | 3 | window exponent N, 0 to 4; 5 to 7 act as 4 |
| DOUT | out | 16 | read data, held until the next read's strobe |
| PRED | out | 8 | predictor word in use |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 0.9 | 1.2 | 1.32 | V |
| Temperature | 0 | | 85 | C |
| Clock frequency, VDD from 1.08 V | | | 100 | MHz |
| Clock frequency, VDD below 1.08 V | | | 50 | MHz |
| Clock duty cycle | | 50 | | % |
| Clock high phase, VDD from 1.08 V | | 5 | 5 | ns |
| Clock high phase, VDD below 1.08 V | | 10 | 10 | ns |
| Load on each DOUT and PRED pin (as characterised) | | one sg13g2_inv_1 and 5 fF | | |

The corners of characterisation are tt (1.2 V, 27 C), ss and sf (0.9 V, 0 C) and ff and fs (1.32 V, 85 C), with the
kit's corner models; rows set at 0.9 V hold that supply at every corner. The crossings of the ranges (ss and ff at
0.9 V and 85 C, ss at 0.9 V and 0 C, ff at 1.32 V and 0 C) were run once outside CI (doc/crossings.rst).

The longest high phase is the one characterised, half the period at the highest clock frequency: 5 ns at 100 MHz
and 10 ns at 50 MHz. A longer high phase is not characterised, and one of microseconds turns a correctly predicted
read wrong at ff, 1.32 V, 85 C (extracted array, a run outside CI): after the strobe nothing restores the read
bitlines, the output latches stay open until CLK falls, and the leakage of the 15 unselected rows discharges the
bitline through the trip.

## Timing

A, RE, WE and DIN pass through input latches that are open while CLK is low and close on its rising edge. A read
or a write happens in the high phase; the read bitlines precharge in the low phase, when a new PRED may reach the
pred lines.

```
              setup  hold
             |<--->|<->|
CLK     _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________/‾‾‾‾‾‾‾
A,RE,WE ==X===== valid ====X===========================X====
DIN     ==X===== valid ====X======  (write only)
             |<--- t_access --->|
DOUT    ========== previous read ======X=== this read ========
                                       |<- held to the next read's strobe
WWL     ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______   (write: the driver keeps
                                                    BL/BLB until WWL is low)
PRED    ===== window k ===============================X=== window k+1 ===
                                        falling edge after the window's last add
```

| Parameter | Symbol | Min | Max | Unit | Condition |
|---|---|---|---|---|---|
| Input setup to CLK rising: A, RE and DIN; WE from 1.08 V | t_su | 1.0 | | ns | every corner |
| WE of a write valid after the previous CLK rising, VDD below 1.08 V | t_we | | 0.5 | ns | 0.9 V, every corner |
| Input hold after CLK rising | t_h | 0.5 | | ns | every corner; the latches close within 0.26 ns |
| CLK rising to valid DOUT, mispredicted read | t_access | | 5.98 | ns | 0.9 V, ss; the specification's limit is 8 ns |
| CLK rising to the first DOUT change | t_dout_min | 1.38 | | ns | 1.32 V, ff; the image bench's earliest DOUT (1.40 ns at reltol 1e-4, which the flow's hold constraint takes) |
| CLK falling to PRED settled | | | 3.0 | ns | 100 MHz; the flow's output constraint (2.0 ns before the next rising edge), met at its slow and fast libraries |

Below 1.08 V, WE of a write must be valid from t_h after the previous rising edge, as characterised, because the
data latches open only once WE is high in the low phase; a write whose WE rises 1.0 ns before the edge fails at ss
and sf (extracted array, a run outside CI): the row takes, in whole or in part, what the data latches held before.

Every DOUT bit settles when the replica column's strobe opens the output latches, so a correctly predicted bit
settles no later than a mispredicted one, and a read never moves a DOUT bit more than once. The predictor generator
adds both pixels of DOUT on the rising edge after each read and loads PRED on the falling edge after the window's
last add, so a window's PRED is in use from the read after the window closes. NSEL is static in use; a change takes
effect at the next window.

## Characteristics

Every row of the specification, with its limit and its figure at each corner where it is set. "Extracted" means
the bench simulates the drawn array's extraction (capacitance only) with the periphery as schematic; "slice on
extracted loads" means a slice of the column whose lines carry the extracted array's capacitances; "schematic" means
no part of the bench is drawn. Every figure comes from the CI run of commit 26a44d9 (a clean clone, `bash .ci/run`,
2026-12-25) unless the row names another run.

| Row (specification) | Limit | tt | ss | ff | sf | fs | From | Status |
|---|---|---|---|---|---|---|---|---|
| Read access, clock to valid data, mispredicted read, 0.9 V | at most 8 ns | 3.99 ns | 5.98 ns | 2.83 ns | 4.19 ns | 3.83 ns | extracted | met |
| Read energy at 100% over 0% correct prediction, 0.9 V, tt | at most 0.6 (stretch 0.5) | 0.289 (0.190 pJ over 0.656 pJ) | | | | | extracted | met, stretch met |
| Read and write failures, worst column, 200 mismatch samples, 0.9 V cold-slow and 1.32 V hot-fast | 0 | | 0 of 200 | 0 of 200 | | | slice on extracted loads | met |
| Hold SNM, mean minus 4 sigma, 0.9 V (100 samples a corner) | at least 120 mV | 329.5 mV | 373.1 mV | 258.0 mV | 353.0 mV | 267.5 mV | schematic (one cell) | met |
| Array leakage per bit, 1.32 V, ff, 85 C, both data states | at most 2 nA | | | 1.51 nA | | | extracted | met |
| 16-row image written and read back, errors | 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| Power, 100 MHz, 1.2 V, tt, 50% correct prediction, predictor included, N = 4 | at most 150 uW | 328.4 uW | | | | | extracted, the generator routed | **not met** |
| The same at N = 0 | at most 150 uW | 267.0 uW | | | | | extracted, the generator routed | **not met** |
| Model against transistors, read energy, tt | within 15% | 1.17% | | | | | model against extracted | met |

The margins behind the mismatch row, and the other figures that the sign-off holds:

| Figure | Limit | Value | Where | From |
|---|---|---|---|---|
| Miss margin: a mispredicted read bitline below the trip when the output latch opens, least of 200 samples; the trip is the bitline level at which that sample's skewed inverter crosses mid-supply on its own miss read, which lies below the inverter's DC switching point | at least 100 mV | 195.5 mV (ss), 639.2 mV (ff) | ss, ff | slice on extracted loads |
| Hit margin: a correctly predicted read bitline above the trip, 15 unselected rows leaking, least of 200 samples; the trip as in the miss margin | at least 100 mV | 564.0 mV (ss), 587.2 mV (ff) | ss, ff | slice on extracted loads |
| Input latches closed after the clock pin rises | at most 0.3 ns | 0.07 to 0.26 ns | five corners | slice on extracted loads |
| Written wordline low to the input latches reopening | at least 0.2 ns | 0.62 to 2.31 ns | five corners | slice on extracted loads |
| Read wordline low to a pred line moving | at least 0 ns | 5.27 to 8.07 ns | five corners | extracted |
| Whole core leakage, idle, worse data state | at most 5 uA (stretch) | 1.37 uA | ff | extracted |
| Model's access time, 0.9 V | at most 8 ns | 2.89 to 6.00 ns | five corners | model from block decks |
| Predictor generator's own power, N = 4 and N = 0 | at most 85 uW (budget, stretch) | 229.3 and 151.4 uW | tt | routed netlist with its wire |
| Predictor generator through the stock flow: worst setup and hold slack, 5% derate | at least 0 ns | 0.593 ns setup (slow), 0.176 ns hold (fast) | the flow's corners | routed layout |

The trip of the two margins lies below the skewed inverter's DC switching point (the bitline level at which its
output sits at mid-supply: about 0.50 V at ss, 0.9 V, and 0.81 V at ff, 1.32 V) by the inverter's delay on a
falling bitline. A correctly predicted bitline only droops slowly, so the level that it must stay above
is the DC one; against that level the hit margins are some 100 to 190 mV smaller and the miss margins larger, with
no read failure (runs outside CI).

## Power

| N | Total | Core | Predictor generator | PRED bits flipped a read | Run |
|---|---|---|---|---|---|
| 0 | 267.0 uW | 115.7 uW | 151.4 uW | 2 | CI run of commit 26a44d9, power_n0 |
| 4 | 328.4 uW | 99.1 uW | 229.3 uW | 0.3125 | CI run of commit 26a44d9, power |

Both at 100 MHz, 1.2 V, tt, a read every cycle on a stream with 50% of the bits correctly predicted. N = 1 to 3
were not simulated on transistors. The model, which covers the core alone, gives the core 133.6, 112.3, 100.7,
95.4 and 92.8 uW at N = 0 to 4 on synthetic streams at 50% (make sweep on commit 29f48c8); the generator has no
model. The core's read energy falls with the correct-prediction rate, as the curves below show.

## Curves

![Mean read energy against the correct-prediction rate at 0.9 V, tt: the model for N = 0 to 4 and the transistor points](datasheet_energy.png)

![Read access time against supply: the model at tt and the transistor points at 0.9 V](datasheet_access.png)

![Hold butterfly of the bitcell at 0.9 V at each corner, transistors](datasheet_butterfly.png)

![Power against N at 1.2 V, tt: transistors at N = 0 and 4, the model of the core alone](datasheet_power.png)

![The drawn array: 16 x 16 cells, the replica column and the dummy rows and columns](layout_array.png)

Each plot names its run and whether it shows the model or transistors; doc/datasheet_plots.py draws them (`make
plots`). The array measures 125.31 x 45.92 um with its dummies and straps, at a bit pitch of 6.49 x 2.50 um.

## Simulation accuracy

Every long bench was run at its worst corner against a reference at half its largest time step and reltol 1e-5, and
CI runs each at the cheapest setting whose figures lie within 1% (timing, energy, power), 5 mV (margins) and equal
error counts of that reference: image at reltol 3e-4, power and energy at reltol 1e-3, access at a 0.2 ns step, power_n0 at
0.1 ns and reltol 1e-4, and column_mc at reltol 3e-5 (doc/simulation-accuracy.rst). The mismatch margins above are
therefore within 5 mV of the reference's for the least-margin samples; at the reference the least miss margin at ss
is 194.8 mV.

## Not met and not characterised

- **Power.** 328.4 uW at N = 4 and 267.0 uW at N = 0 against 150 uW. The predictor generator alone needs about
  120 uW at N = 4 and 130 uW at N = 0 at its floor in this kit, and the core about 91 and 100 uW, so the row is out
  of reach with this architecture at 1.2 V (doc/failures/predictor-power.rst, with four recorded attempts).
- **Periphery layout.** Only the array is drawn. The periphery's figures use estimated wire loads, and the
  macro's area and pin placement are not given.
- **Pixel statistics.** The energy curves use synthetic streams; the dependence on real pixel data and the best N
  for it are not characterised.
- **Noise.** No figure depends on noise; ngspice's devices are silent in transient, and no noise analysis was run.
- **CI time.** Two single runs (image and power) exceed the 15-minute cap for one run, and five benches exceed their
  budgets in the architecture (signoff/pending, run_time).
