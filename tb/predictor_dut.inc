* The predictor generator's gate netlist on its own supply vddp, as in the macro: CLK through sg13g2_buf_2 from the
* bench supply, and each PRED bit loaded by the two pred line buffers that it drives in the macro (on the bench
* supply, their lines left open) and by the pin's next stage (stimulus/predictor_loads.inc).
* Used by tb/predictor_gates.sp and tb/power_predictor.sp.
vstim_clk stim_clk 0 pulse(0 {vdd} {0.5*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
xbuf_clk CLK stim_clk vbench 0 sg13g2_buf_2

xdut CLK RST_N RE WE NSEL0 NSEL1 NSEL2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ PRED0 PRED1 PRED2 PRED3 PRED4 PRED5 PRED6 PRED7 vddp 0 predictor

xpb0 PRED0 open_pl0 open_plb0 vbench 0 predbuf
xpb1 PRED1 open_pl1 open_plb1 vbench 0 predbuf
xpb2 PRED2 open_pl2 open_plb2 vbench 0 predbuf
xpb3 PRED3 open_pl3 open_plb3 vbench 0 predbuf
xpb4 PRED4 open_pl4 open_plb4 vbench 0 predbuf
xpb5 PRED5 open_pl5 open_plb5 vbench 0 predbuf
xpb6 PRED6 open_pl6 open_plb6 vbench 0 predbuf
xpb7 PRED7 open_pl7 open_plb7 vbench 0 predbuf
xpb8 PRED0 open_pl8 open_plb8 vbench 0 predbuf
xpb9 PRED1 open_pl9 open_plb9 vbench 0 predbuf
xpb10 PRED2 open_pl10 open_plb10 vbench 0 predbuf
xpb11 PRED3 open_pl11 open_plb11 vbench 0 predbuf
xpb12 PRED4 open_pl12 open_plb12 vbench 0 predbuf
xpb13 PRED5 open_pl13 open_plb13 vbench 0 predbuf
xpb14 PRED6 open_pl14 open_plb14 vbench 0 predbuf
xpb15 PRED7 open_pl15 open_plb15 vbench 0 predbuf
.include stimulus/predictor_loads.inc
