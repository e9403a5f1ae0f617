* sense: skewed read-bitline inverters, pred select and output latch
.subckt sense RBL0 RBL1 PRED PREDB LAT_EN LAT_ENB DOUT VDD VSS

* skewed inverters
* The trip point is near 0.58 VDD at tt. A wider PMOS buys little more, because the
* PMOS is close to threshold at the trip, and it adds bitline capacitance.
XMtrip0p trip0 RBL0 VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ wide against the weak stack: high trip
XMtrip0n trip0 RBL0 stack0 VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, stacked: weak pull-down
XMtrip0f stack0 RBL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMtrip0n
XMtrip1p trip1 RBL1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ as XMtrip0p
XMtrip1n trip1 RBL1 stack1 VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMtrip0n
XMtrip1f stack1 RBL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMtrip0n

* pred select, data = not (high0 and PREDB or trip1 and PRED)
* Only the bitline whose stacks end on the low pred line can fall, so the select
* reads that one alone. This is PRED xor miss without a separate miss gate.
* Devices that only switch while the bitlines are precharged are minimum size.
XMhigh0n high0 trip0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ low trip: answers early on a slow trip0
XMhigh0p high0 trip0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u $ precharge edge only
XMsel0n data high0 sel0 VSS sg13_lv_nmos w=0.15u l=0.13u $ precharge edge only
XMsel0f sel0 PREDB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ precharge edge only
XMsel1n data trip1 sel1 VSS sg13_lv_nmos w=0.3u l=0.13u $ RBL1 miss pulls data low
XMsel1f sel1 PRED VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ in series with XMsel1n
XMsel0p selp high0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ RBL0 miss pulls data high
XMsel0e selp PREDB VDD VDD sg13_lv_pmos w=0.2u l=0.13u $ precharge edge only
XMsel1p data trip1 selp VDD sg13_lv_pmos w=0.2u l=0.13u $ precharge edge only
XMsel1e data PRED selp VDD sg13_lv_pmos w=0.5u l=0.13u $ in series with XMsel0p

* latch input, open while LAT_EN is high
XMinp1 inp data VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ stacked: drives latchb and the output gates
XMinp2 latchb LAT_ENB inp VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMinp1
XMinn2 latchb LAT_EN inn VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMinp1
XMinn1 inn data VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as XMinp1

* storage loop, feedback closed while LAT_EN is low
XMkeepn latch latchb VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper: minimum
XMkeepp latch latchb VDD VDD sg13_lv_pmos w=0.2u l=0.13u $ as XMkeepn
XMfbp1 fbp latch VDD VDD sg13_lv_pmos w=0.2u l=0.13u $ as XMkeepn
XMfbp2 latchb LAT_EN fbp VDD sg13_lv_pmos w=0.2u l=0.13u $ as XMkeepn
XMfbn2 latchb LAT_ENB fbn VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMkeepn
XMfbn1 fbn latch VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ as XMkeepn

* output driver
XMoutn DOUT latchb VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ 12 fF: inverter, 5 fF, two predictor inputs
XMoutp DOUT latchb VDD VDD sg13_lv_pmos w=1.6u l=0.13u $ 2x for equal edges
.ends sense
