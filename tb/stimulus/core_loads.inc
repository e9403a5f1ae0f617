* Typed out by `make stimulus` as `python3 tb/stimulus/stimulus.py --loads --pins core OUT`; do not edit. Output loads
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
