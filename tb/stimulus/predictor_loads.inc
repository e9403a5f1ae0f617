* Typed out by `make stimulus` as `python3 tb/stimulus/stimulus.py --loads --pins predictor OUT`; do not edit. Output loads
xload_pred0 next_pred0 PRED0 vbench 0 sg13g2_inv_1
cload_pred0 PRED0 0 5f
xload_pred1 next_pred1 PRED1 vbench 0 sg13g2_inv_1
cload_pred1 PRED1 0 5f
xload_pred2 next_pred2 PRED2 vbench 0 sg13g2_inv_1
cload_pred2 PRED2 0 5f
xload_pred3 next_pred3 PRED3 vbench 0 sg13g2_inv_1
cload_pred3 PRED3 0 5f
xload_pred4 next_pred4 PRED4 vbench 0 sg13g2_inv_1
cload_pred4 PRED4 0 5f
xload_pred5 next_pred5 PRED5 vbench 0 sg13g2_inv_1
cload_pred5 PRED5 0 5f
xload_pred6 next_pred6 PRED6 vbench 0 sg13g2_inv_1
cload_pred6 PRED6 0 5f
xload_pred7 next_pred7 PRED7 vbench 0 sg13g2_inv_1
cload_pred7 PRED7 0 5f
