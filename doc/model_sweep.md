# Model sweep

Typed out by model/sweep_table.py (`make sweep`); do not edit. The model's mean read energy and access time, from the model alone (model/annpred_model.sv with the generator's RTL in Icarus), on synthetic streams: a read every cycle, 512 reads a point, each word drawn so that a set share of its 16 bits differs from the predictor word in use, at random positions and a fixed seed. Real pixel statistics are not swept. The parameters come from the model's block decks at tt and each supply (make sweep on commit da0d08d, 2026-12-25).

### 0.9 V: mean read energy (pJ) against the correct-prediction rate and N

| Rate | N = 0 | N = 1 | N = 2 | N = 3 | N = 4 |
|---|---|---|---|---|---|
| 0% | 0.974 | 0.871 | 0.819 | 0.742 | 0.704 |
| 25% | 0.858 | 0.729 | 0.662 | 0.629 | 0.616 |
| 50% | 0.736 | 0.618 | 0.554 | 0.524 | 0.510 |
| 75% | 0.613 | 0.481 | 0.420 | 0.387 | 0.373 |
| 100% | 0.190 | 0.190 | 0.190 | 0.190 | 0.190 |

Access time 4.03 ns. Parameters: E_FIXED_PJ = 0.189518, E_COLUMN_PJ = 0.0298132, E_DOUT_PJ = 0.00802108, E_FLIP_PJ = 0.0304482, T_WORDLINE_NS = 0.891822, T_BITLINE_NS = 2.52141, T_SENSE_NS = 0.613293.

### 1.08 V: mean read energy (pJ) against the correct-prediction rate and N

| Rate | N = 0 | N = 1 | N = 2 | N = 3 | N = 4 |
|---|---|---|---|---|---|
| 0% | 1.415 | 1.265 | 1.190 | 1.079 | 1.023 |
| 25% | 1.245 | 1.059 | 0.962 | 0.913 | 0.895 |
| 50% | 1.069 | 0.897 | 0.804 | 0.761 | 0.741 |
| 75% | 0.890 | 0.698 | 0.609 | 0.562 | 0.542 |
| 100% | 0.274 | 0.274 | 0.274 | 0.274 | 0.274 |

Access time 2.46 ns. Parameters: E_FIXED_PJ = 0.274273, E_COLUMN_PJ = 0.0433928, E_DOUT_PJ = 0.011678, E_FLIP_PJ = 0.0440884, T_WORDLINE_NS = 0.537185, T_BITLINE_NS = 1.56342, T_SENSE_NS = 0.362544.

### 1.2 V: mean read energy (pJ) against the correct-prediction rate and N

| Rate | N = 0 | N = 1 | N = 2 | N = 3 | N = 4 |
|---|---|---|---|---|---|
| 0% | 1.772 | 1.586 | 1.493 | 1.354 | 1.285 |
| 25% | 1.558 | 1.326 | 1.206 | 1.145 | 1.122 |
| 50% | 1.335 | 1.122 | 1.006 | 0.953 | 0.927 |
| 75% | 1.109 | 0.870 | 0.760 | 0.701 | 0.676 |
| 100% | 0.340 | 0.340 | 0.340 | 0.340 | 0.340 |

Access time 1.96 ns. Parameters: E_FIXED_PJ = 0.340196, E_COLUMN_PJ = 0.0548137, E_DOUT_PJ = 0.0145702, E_FLIP_PJ = 0.0547598, T_WORDLINE_NS = 0.42348, T_BITLINE_NS = 1.25316, T_SENSE_NS = 0.283604.

### 1.32 V: mean read energy (pJ) against the correct-prediction rate and N

| Rate | N = 0 | N = 1 | N = 2 | N = 3 | N = 4 |
|---|---|---|---|---|---|
| 0% | 2.157 | 1.931 | 1.817 | 1.649 | 1.564 |
| 25% | 1.897 | 1.616 | 1.469 | 1.395 | 1.367 |
| 50% | 1.626 | 1.367 | 1.227 | 1.162 | 1.131 |
| 75% | 1.351 | 1.061 | 0.926 | 0.855 | 0.825 |
| 100% | 0.416 | 0.416 | 0.416 | 0.416 | 0.416 |

Access time 1.64 ns. Parameters: E_FIXED_PJ = 0.415568, E_COLUMN_PJ = 0.0666507, E_DOUT_PJ = 0.0178587, E_FLIP_PJ = 0.0665503, T_WORDLINE_NS = 0.351365, T_BITLINE_NS = 1.05663, T_SENSE_NS = 0.234154.

