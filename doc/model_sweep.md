# Model sweep

Typed out by model/sweep_table.py (`make sweep`); do not edit. The model's mean read energy and access time, from the model alone (model/annpred_model.sv with the generator's RTL in Icarus), on synthetic streams: a read every cycle, 512 reads a point, each word drawn so that a set share of its 16 bits differs from the predictor word in use, at random positions and a fixed seed. Real pixel statistics are not swept. The parameters come from the model's block decks at tt and each supply (make sweep on commit 29f48c8, 2026-12-25).

### 0.9 V: mean read energy (pJ) against the correct-prediction rate and N

| Rate | N = 0 | N = 1 | N = 2 | N = 3 | N = 4 |
|---|---|---|---|---|---|
| 0% | 0.974 | 0.871 | 0.819 | 0.742 | 0.704 |
| 25% | 0.858 | 0.729 | 0.662 | 0.629 | 0.616 |
| 50% | 0.736 | 0.618 | 0.554 | 0.524 | 0.510 |
| 75% | 0.613 | 0.481 | 0.420 | 0.387 | 0.373 |
| 100% | 0.190 | 0.190 | 0.190 | 0.190 | 0.190 |

Access time 4.03 ns. Parameters: E_FIXED_PJ = 0.189518, E_COLUMN_PJ = 0.0298132, E_DOUT_PJ = 0.00801913, E_FLIP_PJ = 0.0304482, T_WORDLINE_NS = 0.891822, T_BITLINE_NS = 2.52141, T_SENSE_NS = 0.613293.

### 1.08 V: mean read energy (pJ) against the correct-prediction rate and N

| Rate | N = 0 | N = 1 | N = 2 | N = 3 | N = 4 |
|---|---|---|---|---|---|
| 0% | 1.415 | 1.265 | 1.190 | 1.079 | 1.023 |
| 25% | 1.246 | 1.059 | 0.962 | 0.913 | 0.895 |
| 50% | 1.069 | 0.897 | 0.805 | 0.762 | 0.741 |
| 75% | 0.890 | 0.698 | 0.609 | 0.562 | 0.542 |
| 100% | 0.274 | 0.274 | 0.274 | 0.274 | 0.274 |

Access time 2.46 ns. Parameters: E_FIXED_PJ = 0.274273, E_COLUMN_PJ = 0.0433928, E_DOUT_PJ = 0.0116958, E_FLIP_PJ = 0.0440884, T_WORDLINE_NS = 0.537185, T_BITLINE_NS = 1.56342, T_SENSE_NS = 0.362544.

### 1.2 V: mean read energy (pJ) against the correct-prediction rate and N

| Rate | N = 0 | N = 1 | N = 2 | N = 3 | N = 4 |
|---|---|---|---|---|---|
| 0% | 1.773 | 1.587 | 1.493 | 1.354 | 1.285 |
| 25% | 1.559 | 1.327 | 1.207 | 1.146 | 1.123 |
| 50% | 1.336 | 1.123 | 1.007 | 0.954 | 0.928 |
| 75% | 1.110 | 0.871 | 0.760 | 0.702 | 0.677 |
| 100% | 0.340 | 0.340 | 0.340 | 0.340 | 0.340 |

Access time 1.96 ns. Parameters: E_FIXED_PJ = 0.340196, E_COLUMN_PJ = 0.0548137, E_DOUT_PJ = 0.0146899, E_FLIP_PJ = 0.0547598, T_WORDLINE_NS = 0.42348, T_BITLINE_NS = 1.25316, T_SENSE_NS = 0.283604.

### 1.32 V: mean read energy (pJ) against the correct-prediction rate and N

| Rate | N = 0 | N = 1 | N = 2 | N = 3 | N = 4 |
|---|---|---|---|---|---|
| 0% | 2.159 | 1.932 | 1.818 | 1.649 | 1.564 |
| 25% | 1.899 | 1.618 | 1.471 | 1.397 | 1.369 |
| 50% | 1.628 | 1.369 | 1.229 | 1.164 | 1.133 |
| 75% | 1.353 | 1.063 | 0.928 | 0.857 | 0.827 |
| 100% | 0.416 | 0.416 | 0.416 | 0.416 | 0.416 |

Access time 1.64 ns. Parameters: E_FIXED_PJ = 0.415568, E_COLUMN_PJ = 0.0666507, E_DOUT_PJ = 0.0181162, E_FLIP_PJ = 0.0665503, T_WORDLINE_NS = 0.351365, T_BITLINE_NS = 1.05663, T_SENSE_NS = 0.234154.

