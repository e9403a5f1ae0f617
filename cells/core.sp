* annpred_core: the 16 x 16 macro without its predictor
* The array's cell supply VDDC is a pin of its own, so that the leakage bench can take the array's current alone.
.include array.sp
.include wires.sp
.include decoder.sp
.include control.sp
.include precharge.sp
.include sense.sp
.include wdriver.sp
.include predbuf.sp

* The core without its array, the array's lines as ports. Benches that set or probe cell states place the array
* at their top level beside it, where the inner nets of an extracted array can be reached. The supplies come
* before the lines: ngspice 45 renames a node named like a .param (a bench's vdd) that stands past the 99th node
* of an instance line, which left the periphery unconnected to its bench source.
.subckt annpred_periphery CLK RE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ P0 P1 P2 P3 P4 P5 P6 P7
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL0_0 RBL0_1 RBL0_2 RBL0_3 RBL0_4 RBL0_5 RBL0_6 RBL0_7 RBL0_8 RBL0_9 RBL0_10 RBL0_11 RBL0_12 RBL0_13 RBL0_14 RBL0_15
+ RBL1_0 RBL1_1 RBL1_2 RBL1_3 RBL1_4 RBL1_5 RBL1_6 RBL1_7 RBL1_8 RBL1_9 RBL1_10 RBL1_11 RBL1_12 RBL1_13 RBL1_14 RBL1_15
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15
+ PLB0 PLB1 PLB2 PLB3 PLB4 PLB5 PLB6 PLB7 PLB8 PLB9 PLB10 PLB11 PLB12 PLB13 PLB14 PLB15
+ RBLR

* control and row decoder
xcontrol CLK RE WE A0 A1 A2 A3
+ RBLR AL0 AL1 AL2 AL3 DGATE DGATEB
+ RD_EN WR_EN WD_EN PCHG_N LAT_EN LAT_ENB VDD VSS control
xdata DGATE DGATEB
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ VDD VSS control_data
xdecoder AL0 AL1 AL2 AL3 RD_EN WR_EN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS decoder

* estimated wire load on the array's lines
xwires
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL0_0 RBL0_1 RBL0_2 RBL0_3 RBL0_4 RBL0_5 RBL0_6 RBL0_7 RBL0_8 RBL0_9 RBL0_10 RBL0_11 RBL0_12 RBL0_13 RBL0_14 RBL0_15
+ RBL1_0 RBL1_1 RBL1_2 RBL1_3 RBL1_4 RBL1_5 RBL1_6 RBL1_7 RBL1_8 RBL1_9 RBL1_10 RBL1_11 RBL1_12 RBL1_13 RBL1_14 RBL1_15
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15
+ PLB0 PLB1 PLB2 PLB3 PLB4 PLB5 PLB6 PLB7 PLB8 PLB9 PLB10 PLB11 PLB12 PLB13 PLB14 PLB15
+ RBLR VSS wires
xwires_control PCHG_N LAT_EN LAT_ENB WD_EN DGATE DGATEB VSS wires_control

* read bitline precharge
xpchg0 PCHG_N RBL0_0 RBL1_0 VDD precharge
xpchg1 PCHG_N RBL0_1 RBL1_1 VDD precharge
xpchg2 PCHG_N RBL0_2 RBL1_2 VDD precharge
xpchg3 PCHG_N RBL0_3 RBL1_3 VDD precharge
xpchg4 PCHG_N RBL0_4 RBL1_4 VDD precharge
xpchg5 PCHG_N RBL0_5 RBL1_5 VDD precharge
xpchg6 PCHG_N RBL0_6 RBL1_6 VDD precharge
xpchg7 PCHG_N RBL0_7 RBL1_7 VDD precharge
xpchg8 PCHG_N RBL0_8 RBL1_8 VDD precharge
xpchg9 PCHG_N RBL0_9 RBL1_9 VDD precharge
xpchg10 PCHG_N RBL0_10 RBL1_10 VDD precharge
xpchg11 PCHG_N RBL0_11 RBL1_11 VDD precharge
xpchg12 PCHG_N RBL0_12 RBL1_12 VDD precharge
xpchg13 PCHG_N RBL0_13 RBL1_13 VDD precharge
xpchg14 PCHG_N RBL0_14 RBL1_14 VDD precharge
xpchg15 PCHG_N RBL0_15 RBL1_15 VDD precharge

* column sensing and output latches
xsense0 RBL0_0 RBL1_0 PL0 PLB0 LAT_EN LAT_ENB DOUT0 VDD VSS sense
xsense1 RBL0_1 RBL1_1 PL1 PLB1 LAT_EN LAT_ENB DOUT1 VDD VSS sense
xsense2 RBL0_2 RBL1_2 PL2 PLB2 LAT_EN LAT_ENB DOUT2 VDD VSS sense
xsense3 RBL0_3 RBL1_3 PL3 PLB3 LAT_EN LAT_ENB DOUT3 VDD VSS sense
xsense4 RBL0_4 RBL1_4 PL4 PLB4 LAT_EN LAT_ENB DOUT4 VDD VSS sense
xsense5 RBL0_5 RBL1_5 PL5 PLB5 LAT_EN LAT_ENB DOUT5 VDD VSS sense
xsense6 RBL0_6 RBL1_6 PL6 PLB6 LAT_EN LAT_ENB DOUT6 VDD VSS sense
xsense7 RBL0_7 RBL1_7 PL7 PLB7 LAT_EN LAT_ENB DOUT7 VDD VSS sense
xsense8 RBL0_8 RBL1_8 PL8 PLB8 LAT_EN LAT_ENB DOUT8 VDD VSS sense
xsense9 RBL0_9 RBL1_9 PL9 PLB9 LAT_EN LAT_ENB DOUT9 VDD VSS sense
xsense10 RBL0_10 RBL1_10 PL10 PLB10 LAT_EN LAT_ENB DOUT10 VDD VSS sense
xsense11 RBL0_11 RBL1_11 PL11 PLB11 LAT_EN LAT_ENB DOUT11 VDD VSS sense
xsense12 RBL0_12 RBL1_12 PL12 PLB12 LAT_EN LAT_ENB DOUT12 VDD VSS sense
xsense13 RBL0_13 RBL1_13 PL13 PLB13 LAT_EN LAT_ENB DOUT13 VDD VSS sense
xsense14 RBL0_14 RBL1_14 PL14 PLB14 LAT_EN LAT_ENB DOUT14 VDD VSS sense
xsense15 RBL0_15 RBL1_15 PL15 PLB15 LAT_EN LAT_ENB DOUT15 VDD VSS sense

* write drivers
xwd0 DL0 WD_EN BL0 BLB0 VDD VSS wdriver
xwd1 DL1 WD_EN BL1 BLB1 VDD VSS wdriver
xwd2 DL2 WD_EN BL2 BLB2 VDD VSS wdriver
xwd3 DL3 WD_EN BL3 BLB3 VDD VSS wdriver
xwd4 DL4 WD_EN BL4 BLB4 VDD VSS wdriver
xwd5 DL5 WD_EN BL5 BLB5 VDD VSS wdriver
xwd6 DL6 WD_EN BL6 BLB6 VDD VSS wdriver
xwd7 DL7 WD_EN BL7 BLB7 VDD VSS wdriver
xwd8 DL8 WD_EN BL8 BLB8 VDD VSS wdriver
xwd9 DL9 WD_EN BL9 BLB9 VDD VSS wdriver
xwd10 DL10 WD_EN BL10 BLB10 VDD VSS wdriver
xwd11 DL11 WD_EN BL11 BLB11 VDD VSS wdriver
xwd12 DL12 WD_EN BL12 BLB12 VDD VSS wdriver
xwd13 DL13 WD_EN BL13 BLB13 VDD VSS wdriver
xwd14 DL14 WD_EN BL14 BLB14 VDD VSS wdriver
xwd15 DL15 WD_EN BL15 BLB15 VDD VSS wdriver

* pred line buffers: predictor bit b serves columns b and b+8
xpb0 P0 PL0 PLB0 VDD VSS predbuf
xpb1 P1 PL1 PLB1 VDD VSS predbuf
xpb2 P2 PL2 PLB2 VDD VSS predbuf
xpb3 P3 PL3 PLB3 VDD VSS predbuf
xpb4 P4 PL4 PLB4 VDD VSS predbuf
xpb5 P5 PL5 PLB5 VDD VSS predbuf
xpb6 P6 PL6 PLB6 VDD VSS predbuf
xpb7 P7 PL7 PLB7 VDD VSS predbuf
xpb8 P0 PL8 PLB8 VDD VSS predbuf
xpb9 P1 PL9 PLB9 VDD VSS predbuf
xpb10 P2 PL10 PLB10 VDD VSS predbuf
xpb11 P3 PL11 PLB11 VDD VSS predbuf
xpb12 P4 PL12 PLB12 VDD VSS predbuf
xpb13 P5 PL13 PLB13 VDD VSS predbuf
xpb14 P6 PL14 PLB14 VDD VSS predbuf
xpb15 P7 PL15 PLB15 VDD VSS predbuf
.ends annpred_periphery

* the core: its periphery and its array
.subckt annpred_core CLK RE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ P0 P1 P2 P3 P4 P5 P6 P7
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VDDC VSS
xperiphery CLK RE WE A0 A1 A2 A3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ P0 P1 P2 P3 P4 P5 P6 P7
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL0_0 RBL0_1 RBL0_2 RBL0_3 RBL0_4 RBL0_5 RBL0_6 RBL0_7 RBL0_8 RBL0_9 RBL0_10 RBL0_11 RBL0_12 RBL0_13 RBL0_14 RBL0_15
+ RBL1_0 RBL1_1 RBL1_2 RBL1_3 RBL1_4 RBL1_5 RBL1_6 RBL1_7 RBL1_8 RBL1_9 RBL1_10 RBL1_11 RBL1_12 RBL1_13 RBL1_14 RBL1_15
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15
+ PLB0 PLB1 PLB2 PLB3 PLB4 PLB5 PLB6 PLB7 PLB8 PLB9 PLB10 PLB11 PLB12 PLB13 PLB14 PLB15
+ RBLR annpred_periphery
* bitcell array with its replica column
xarray
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL0_0 RBL0_1 RBL0_2 RBL0_3 RBL0_4 RBL0_5 RBL0_6 RBL0_7 RBL0_8 RBL0_9 RBL0_10 RBL0_11 RBL0_12 RBL0_13 RBL0_14 RBL0_15
+ RBL1_0 RBL1_1 RBL1_2 RBL1_3 RBL1_4 RBL1_5 RBL1_6 RBL1_7 RBL1_8 RBL1_9 RBL1_10 RBL1_11 RBL1_12 RBL1_13 RBL1_14 RBL1_15
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15
+ PLB0 PLB1 PLB2 PLB3 PLB4 PLB5 PLB6 PLB7 PLB8 PLB9 PLB10 PLB11 PLB12 PLB13 PLB14 PLB15
+ RBLR VDDC VSS array
.ends annpred_core
