* Typed out by `make stimulus` as `python3 tb/stimulus/stimulus.py --loads --pins macro OUT`; do not edit. Output loads
xload_dout0 next_dout0 DOUT0 vbench 0 sg13g2_inv_1
cload_dout0 DOUT0 0 5f
xload_dout1 next_dout1 DOUT1 vbench 0 sg13g2_inv_1
cload_dout1 DOUT1 0 5f
xload_dout2 next_dout2 DOUT2 vbench 0 sg13g2_inv_1
cload_dout2 DOUT2 0 5f
xload_dout3 next_dout3 DOUT3 vbench 0 sg13g2_inv_1
cload_dout3 DOUT3 0 5f
xload_dout4 next_dout4 DOUT4 vbench 0 sg13g2_inv_1
cload_dout4 DOUT4 0 5f
xload_dout5 next_dout5 DOUT5 vbench 0 sg13g2_inv_1
cload_dout5 DOUT5 0 5f
xload_dout6 next_dout6 DOUT6 vbench 0 sg13g2_inv_1
cload_dout6 DOUT6 0 5f
xload_dout7 next_dout7 DOUT7 vbench 0 sg13g2_inv_1
cload_dout7 DOUT7 0 5f
xload_dout8 next_dout8 DOUT8 vbench 0 sg13g2_inv_1
cload_dout8 DOUT8 0 5f
xload_dout9 next_dout9 DOUT9 vbench 0 sg13g2_inv_1
cload_dout9 DOUT9 0 5f
xload_dout10 next_dout10 DOUT10 vbench 0 sg13g2_inv_1
cload_dout10 DOUT10 0 5f
xload_dout11 next_dout11 DOUT11 vbench 0 sg13g2_inv_1
cload_dout11 DOUT11 0 5f
xload_dout12 next_dout12 DOUT12 vbench 0 sg13g2_inv_1
cload_dout12 DOUT12 0 5f
xload_dout13 next_dout13 DOUT13 vbench 0 sg13g2_inv_1
cload_dout13 DOUT13 0 5f
xload_dout14 next_dout14 DOUT14 vbench 0 sg13g2_inv_1
cload_dout14 DOUT14 0 5f
xload_dout15 next_dout15 DOUT15 vbench 0 sg13g2_inv_1
cload_dout15 DOUT15 0 5f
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
