* annpred: the macro with its predictor generator
.include core.sp
.include ../build/predictor/predictor.sp

* the macro with its three rails apart, for benches that measure them alone
.subckt annpred_rails CLK RST_N RE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ NSEL0 NSEL1 NSEL2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ PRED0 PRED1 PRED2 PRED3 PRED4 PRED5 PRED6 PRED7
+ VDD VDDC VDDP VSS
xcore CLK RE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ PRED0 PRED1 PRED2 PRED3 PRED4 PRED5 PRED6 PRED7
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VDDC VSS annpred_core
xpredictor CLK RST_N RE WE NSEL0 NSEL1 NSEL2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ PRED0 PRED1 PRED2 PRED3 PRED4 PRED5 PRED6 PRED7
+ VDDP VSS predictor
.ends annpred_rails

.subckt annpred CLK RST_N RE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ NSEL0 NSEL1 NSEL2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ PRED0 PRED1 PRED2 PRED3 PRED4 PRED5 PRED6 PRED7
+ VDD VSS
xrails CLK RST_N RE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ NSEL0 NSEL1 NSEL2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ PRED0 PRED1 PRED2 PRED3 PRED4 PRED5 PRED6 PRED7
+ VDD VDD VDD VSS annpred_rails
.ends annpred
