* 16 x 16 bitcell array with its replica column
* Typed out by `python3 cells/array.py cells/array.sp`; do not edit.
.include bitcell.sp
.include replica.sp

.subckt array
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL0_0 RBL0_1 RBL0_2 RBL0_3 RBL0_4 RBL0_5 RBL0_6 RBL0_7 RBL0_8 RBL0_9 RBL0_10 RBL0_11 RBL0_12 RBL0_13 RBL0_14 RBL0_15
+ RBL1_0 RBL1_1 RBL1_2 RBL1_3 RBL1_4 RBL1_5 RBL1_6 RBL1_7 RBL1_8 RBL1_9 RBL1_10 RBL1_11 RBL1_12 RBL1_13 RBL1_14 RBL1_15
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15
+ PLB0 PLB1 PLB2 PLB3 PLB4 PLB5 PLB6 PLB7 PLB8 PLB9 PLB10 PLB11 PLB12 PLB13 PLB14 PLB15
+ RBLR VDDC VSS

* row 0
xcell_0_0 WWL0 RWL0 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_0_1 WWL0 RWL0 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_0_2 WWL0 RWL0 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_0_3 WWL0 RWL0 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_0_4 WWL0 RWL0 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_0_5 WWL0 RWL0 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_0_6 WWL0 RWL0 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_0_7 WWL0 RWL0 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_0_8 WWL0 RWL0 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_0_9 WWL0 RWL0 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_0_10 WWL0 RWL0 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_0_11 WWL0 RWL0 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_0_12 WWL0 RWL0 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_0_13 WWL0 RWL0 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_0_14 WWL0 RWL0 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_0_15 WWL0 RWL0 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_0 WWL0 RWL0 RBLR VDDC VSS replica

* row 1
xcell_1_0 WWL1 RWL1 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_1_1 WWL1 RWL1 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_1_2 WWL1 RWL1 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_1_3 WWL1 RWL1 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_1_4 WWL1 RWL1 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_1_5 WWL1 RWL1 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_1_6 WWL1 RWL1 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_1_7 WWL1 RWL1 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_1_8 WWL1 RWL1 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_1_9 WWL1 RWL1 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_1_10 WWL1 RWL1 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_1_11 WWL1 RWL1 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_1_12 WWL1 RWL1 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_1_13 WWL1 RWL1 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_1_14 WWL1 RWL1 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_1_15 WWL1 RWL1 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_1 WWL1 RWL1 RBLR VDDC VSS replica

* row 2
xcell_2_0 WWL2 RWL2 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_2_1 WWL2 RWL2 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_2_2 WWL2 RWL2 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_2_3 WWL2 RWL2 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_2_4 WWL2 RWL2 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_2_5 WWL2 RWL2 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_2_6 WWL2 RWL2 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_2_7 WWL2 RWL2 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_2_8 WWL2 RWL2 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_2_9 WWL2 RWL2 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_2_10 WWL2 RWL2 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_2_11 WWL2 RWL2 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_2_12 WWL2 RWL2 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_2_13 WWL2 RWL2 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_2_14 WWL2 RWL2 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_2_15 WWL2 RWL2 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_2 WWL2 RWL2 RBLR VDDC VSS replica

* row 3
xcell_3_0 WWL3 RWL3 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_3_1 WWL3 RWL3 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_3_2 WWL3 RWL3 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_3_3 WWL3 RWL3 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_3_4 WWL3 RWL3 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_3_5 WWL3 RWL3 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_3_6 WWL3 RWL3 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_3_7 WWL3 RWL3 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_3_8 WWL3 RWL3 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_3_9 WWL3 RWL3 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_3_10 WWL3 RWL3 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_3_11 WWL3 RWL3 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_3_12 WWL3 RWL3 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_3_13 WWL3 RWL3 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_3_14 WWL3 RWL3 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_3_15 WWL3 RWL3 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_3 WWL3 RWL3 RBLR VDDC VSS replica

* row 4
xcell_4_0 WWL4 RWL4 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_4_1 WWL4 RWL4 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_4_2 WWL4 RWL4 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_4_3 WWL4 RWL4 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_4_4 WWL4 RWL4 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_4_5 WWL4 RWL4 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_4_6 WWL4 RWL4 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_4_7 WWL4 RWL4 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_4_8 WWL4 RWL4 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_4_9 WWL4 RWL4 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_4_10 WWL4 RWL4 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_4_11 WWL4 RWL4 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_4_12 WWL4 RWL4 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_4_13 WWL4 RWL4 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_4_14 WWL4 RWL4 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_4_15 WWL4 RWL4 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_4 WWL4 RWL4 RBLR VDDC VSS replica

* row 5
xcell_5_0 WWL5 RWL5 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_5_1 WWL5 RWL5 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_5_2 WWL5 RWL5 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_5_3 WWL5 RWL5 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_5_4 WWL5 RWL5 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_5_5 WWL5 RWL5 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_5_6 WWL5 RWL5 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_5_7 WWL5 RWL5 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_5_8 WWL5 RWL5 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_5_9 WWL5 RWL5 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_5_10 WWL5 RWL5 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_5_11 WWL5 RWL5 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_5_12 WWL5 RWL5 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_5_13 WWL5 RWL5 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_5_14 WWL5 RWL5 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_5_15 WWL5 RWL5 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_5 WWL5 RWL5 RBLR VDDC VSS replica

* row 6
xcell_6_0 WWL6 RWL6 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_6_1 WWL6 RWL6 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_6_2 WWL6 RWL6 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_6_3 WWL6 RWL6 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_6_4 WWL6 RWL6 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_6_5 WWL6 RWL6 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_6_6 WWL6 RWL6 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_6_7 WWL6 RWL6 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_6_8 WWL6 RWL6 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_6_9 WWL6 RWL6 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_6_10 WWL6 RWL6 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_6_11 WWL6 RWL6 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_6_12 WWL6 RWL6 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_6_13 WWL6 RWL6 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_6_14 WWL6 RWL6 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_6_15 WWL6 RWL6 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_6 WWL6 RWL6 RBLR VDDC VSS replica

* row 7
xcell_7_0 WWL7 RWL7 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_7_1 WWL7 RWL7 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_7_2 WWL7 RWL7 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_7_3 WWL7 RWL7 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_7_4 WWL7 RWL7 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_7_5 WWL7 RWL7 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_7_6 WWL7 RWL7 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_7_7 WWL7 RWL7 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_7_8 WWL7 RWL7 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_7_9 WWL7 RWL7 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_7_10 WWL7 RWL7 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_7_11 WWL7 RWL7 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_7_12 WWL7 RWL7 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_7_13 WWL7 RWL7 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_7_14 WWL7 RWL7 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_7_15 WWL7 RWL7 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_7 WWL7 RWL7 RBLR VDDC VSS replica

* row 8
xcell_8_0 WWL8 RWL8 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_8_1 WWL8 RWL8 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_8_2 WWL8 RWL8 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_8_3 WWL8 RWL8 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_8_4 WWL8 RWL8 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_8_5 WWL8 RWL8 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_8_6 WWL8 RWL8 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_8_7 WWL8 RWL8 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_8_8 WWL8 RWL8 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_8_9 WWL8 RWL8 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_8_10 WWL8 RWL8 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_8_11 WWL8 RWL8 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_8_12 WWL8 RWL8 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_8_13 WWL8 RWL8 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_8_14 WWL8 RWL8 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_8_15 WWL8 RWL8 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_8 WWL8 RWL8 RBLR VDDC VSS replica

* row 9
xcell_9_0 WWL9 RWL9 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_9_1 WWL9 RWL9 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_9_2 WWL9 RWL9 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_9_3 WWL9 RWL9 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_9_4 WWL9 RWL9 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_9_5 WWL9 RWL9 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_9_6 WWL9 RWL9 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_9_7 WWL9 RWL9 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_9_8 WWL9 RWL9 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_9_9 WWL9 RWL9 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_9_10 WWL9 RWL9 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_9_11 WWL9 RWL9 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_9_12 WWL9 RWL9 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_9_13 WWL9 RWL9 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_9_14 WWL9 RWL9 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_9_15 WWL9 RWL9 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_9 WWL9 RWL9 RBLR VDDC VSS replica

* row 10
xcell_10_0 WWL10 RWL10 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_10_1 WWL10 RWL10 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_10_2 WWL10 RWL10 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_10_3 WWL10 RWL10 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_10_4 WWL10 RWL10 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_10_5 WWL10 RWL10 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_10_6 WWL10 RWL10 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_10_7 WWL10 RWL10 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_10_8 WWL10 RWL10 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_10_9 WWL10 RWL10 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_10_10 WWL10 RWL10 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_10_11 WWL10 RWL10 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_10_12 WWL10 RWL10 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_10_13 WWL10 RWL10 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_10_14 WWL10 RWL10 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_10_15 WWL10 RWL10 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_10 WWL10 RWL10 RBLR VDDC VSS replica

* row 11
xcell_11_0 WWL11 RWL11 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_11_1 WWL11 RWL11 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_11_2 WWL11 RWL11 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_11_3 WWL11 RWL11 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_11_4 WWL11 RWL11 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_11_5 WWL11 RWL11 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_11_6 WWL11 RWL11 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_11_7 WWL11 RWL11 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_11_8 WWL11 RWL11 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_11_9 WWL11 RWL11 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_11_10 WWL11 RWL11 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_11_11 WWL11 RWL11 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_11_12 WWL11 RWL11 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_11_13 WWL11 RWL11 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_11_14 WWL11 RWL11 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_11_15 WWL11 RWL11 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_11 WWL11 RWL11 RBLR VDDC VSS replica

* row 12
xcell_12_0 WWL12 RWL12 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_12_1 WWL12 RWL12 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_12_2 WWL12 RWL12 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_12_3 WWL12 RWL12 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_12_4 WWL12 RWL12 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_12_5 WWL12 RWL12 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_12_6 WWL12 RWL12 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_12_7 WWL12 RWL12 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_12_8 WWL12 RWL12 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_12_9 WWL12 RWL12 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_12_10 WWL12 RWL12 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_12_11 WWL12 RWL12 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_12_12 WWL12 RWL12 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_12_13 WWL12 RWL12 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_12_14 WWL12 RWL12 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_12_15 WWL12 RWL12 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_12 WWL12 RWL12 RBLR VDDC VSS replica

* row 13
xcell_13_0 WWL13 RWL13 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_13_1 WWL13 RWL13 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_13_2 WWL13 RWL13 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_13_3 WWL13 RWL13 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_13_4 WWL13 RWL13 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_13_5 WWL13 RWL13 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_13_6 WWL13 RWL13 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_13_7 WWL13 RWL13 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_13_8 WWL13 RWL13 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_13_9 WWL13 RWL13 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_13_10 WWL13 RWL13 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_13_11 WWL13 RWL13 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_13_12 WWL13 RWL13 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_13_13 WWL13 RWL13 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_13_14 WWL13 RWL13 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_13_15 WWL13 RWL13 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_13 WWL13 RWL13 RBLR VDDC VSS replica

* row 14
xcell_14_0 WWL14 RWL14 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_14_1 WWL14 RWL14 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_14_2 WWL14 RWL14 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_14_3 WWL14 RWL14 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_14_4 WWL14 RWL14 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_14_5 WWL14 RWL14 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_14_6 WWL14 RWL14 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_14_7 WWL14 RWL14 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_14_8 WWL14 RWL14 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_14_9 WWL14 RWL14 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_14_10 WWL14 RWL14 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_14_11 WWL14 RWL14 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_14_12 WWL14 RWL14 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_14_13 WWL14 RWL14 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_14_14 WWL14 RWL14 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_14_15 WWL14 RWL14 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_14 WWL14 RWL14 RBLR VDDC VSS replica

* row 15
xcell_15_0 WWL15 RWL15 BL0 BLB0 RBL0_0 RBL1_0 PL0 PLB0 VDDC VSS bitcell
xcell_15_1 WWL15 RWL15 BL1 BLB1 RBL0_1 RBL1_1 PL1 PLB1 VDDC VSS bitcell
xcell_15_2 WWL15 RWL15 BL2 BLB2 RBL0_2 RBL1_2 PL2 PLB2 VDDC VSS bitcell
xcell_15_3 WWL15 RWL15 BL3 BLB3 RBL0_3 RBL1_3 PL3 PLB3 VDDC VSS bitcell
xcell_15_4 WWL15 RWL15 BL4 BLB4 RBL0_4 RBL1_4 PL4 PLB4 VDDC VSS bitcell
xcell_15_5 WWL15 RWL15 BL5 BLB5 RBL0_5 RBL1_5 PL5 PLB5 VDDC VSS bitcell
xcell_15_6 WWL15 RWL15 BL6 BLB6 RBL0_6 RBL1_6 PL6 PLB6 VDDC VSS bitcell
xcell_15_7 WWL15 RWL15 BL7 BLB7 RBL0_7 RBL1_7 PL7 PLB7 VDDC VSS bitcell
xcell_15_8 WWL15 RWL15 BL8 BLB8 RBL0_8 RBL1_8 PL8 PLB8 VDDC VSS bitcell
xcell_15_9 WWL15 RWL15 BL9 BLB9 RBL0_9 RBL1_9 PL9 PLB9 VDDC VSS bitcell
xcell_15_10 WWL15 RWL15 BL10 BLB10 RBL0_10 RBL1_10 PL10 PLB10 VDDC VSS bitcell
xcell_15_11 WWL15 RWL15 BL11 BLB11 RBL0_11 RBL1_11 PL11 PLB11 VDDC VSS bitcell
xcell_15_12 WWL15 RWL15 BL12 BLB12 RBL0_12 RBL1_12 PL12 PLB12 VDDC VSS bitcell
xcell_15_13 WWL15 RWL15 BL13 BLB13 RBL0_13 RBL1_13 PL13 PLB13 VDDC VSS bitcell
xcell_15_14 WWL15 RWL15 BL14 BLB14 RBL0_14 RBL1_14 PL14 PLB14 VDDC VSS bitcell
xcell_15_15 WWL15 RWL15 BL15 BLB15 RBL0_15 RBL1_15 PL15 PLB15 VDDC VSS bitcell
xreplica_15 WWL15 RWL15 RBLR VDDC VSS replica
.ends array
