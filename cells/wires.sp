* estimated wire load of the array lines outside the drawn array, to VSS

* Inside the array every line is extracted from the drawn layout (layout/array.py, bit pitch 6.49 x 2.50 um,
* 19 cells on a wordline and 18 on a column with the dummies and the replica). What is left here is each
* line's run out of the array to the periphery.
*
* Column lines (BL, BLB, RBL0, RBL1, PL, PLB, RBLR) leave the array on Metal2 at the drawn column pitch,
* 0.20 um wide, and run 3.0 um to the precharge at one end and 3.0 um to the sense stage and write driver
* at the other. Per-um figures are the nominal values of the kit's Magic extraction rules
* (libs.tech/magic/ihp-sg13g2-extract.tech), in aF/um and aF/um^2, with coupling counted as to ground:
*   sidewall  2 x 40.981 / (0.28 - 0.033)          = 331.8
*   area      0.20 x (0.5 x 67.225 + 0.5 x 18.180) =   8.5  (half over Metal1)
*   fringe    2 x 34.798 x 0.5                     =  34.8  (half shielded)
*   total 375 aF/um; 6.0 um x 0.375 = 2.3 fF
*
* Wordlines (RWL, WWL) leave on Metal3 and run 2.0 um from their drivers:
*   sidewall  2 x 37.679 / (1.00 - 0.045)          =  78.9
*   area      0.29 x 23.122                        =   6.7  (over Metal2)
*   fringe    2 x 31.352                           =  62.7
*   total 148 aF/um; 2.0 um x 0.148 = 0.3 fF
.subckt wires
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ RBL0_0 RBL0_1 RBL0_2 RBL0_3 RBL0_4 RBL0_5 RBL0_6 RBL0_7 RBL0_8 RBL0_9 RBL0_10 RBL0_11 RBL0_12 RBL0_13 RBL0_14 RBL0_15
+ RBL1_0 RBL1_1 RBL1_2 RBL1_3 RBL1_4 RBL1_5 RBL1_6 RBL1_7 RBL1_8 RBL1_9 RBL1_10 RBL1_11 RBL1_12 RBL1_13 RBL1_14 RBL1_15
+ PL0 PL1 PL2 PL3 PL4 PL5 PL6 PL7 PL8 PL9 PL10 PL11 PL12 PL13 PL14 PL15
+ PLB0 PLB1 PLB2 PLB3 PLB4 PLB5 PLB6 PLB7 PLB8 PLB9 PLB10 PLB11 PLB12 PLB13 PLB14 PLB15
+ RBLR VSS
.param wordline=0.3f column=2.3f

* read wordlines
Crwl0 RWL0 VSS {wordline}
Crwl1 RWL1 VSS {wordline}
Crwl2 RWL2 VSS {wordline}
Crwl3 RWL3 VSS {wordline}
Crwl4 RWL4 VSS {wordline}
Crwl5 RWL5 VSS {wordline}
Crwl6 RWL6 VSS {wordline}
Crwl7 RWL7 VSS {wordline}
Crwl8 RWL8 VSS {wordline}
Crwl9 RWL9 VSS {wordline}
Crwl10 RWL10 VSS {wordline}
Crwl11 RWL11 VSS {wordline}
Crwl12 RWL12 VSS {wordline}
Crwl13 RWL13 VSS {wordline}
Crwl14 RWL14 VSS {wordline}
Crwl15 RWL15 VSS {wordline}

* write wordlines
Cwwl0 WWL0 VSS {wordline}
Cwwl1 WWL1 VSS {wordline}
Cwwl2 WWL2 VSS {wordline}
Cwwl3 WWL3 VSS {wordline}
Cwwl4 WWL4 VSS {wordline}
Cwwl5 WWL5 VSS {wordline}
Cwwl6 WWL6 VSS {wordline}
Cwwl7 WWL7 VSS {wordline}
Cwwl8 WWL8 VSS {wordline}
Cwwl9 WWL9 VSS {wordline}
Cwwl10 WWL10 VSS {wordline}
Cwwl11 WWL11 VSS {wordline}
Cwwl12 WWL12 VSS {wordline}
Cwwl13 WWL13 VSS {wordline}
Cwwl14 WWL14 VSS {wordline}
Cwwl15 WWL15 VSS {wordline}

* write bitlines
Cbl0 BL0 VSS {column}
Cbl1 BL1 VSS {column}
Cbl2 BL2 VSS {column}
Cbl3 BL3 VSS {column}
Cbl4 BL4 VSS {column}
Cbl5 BL5 VSS {column}
Cbl6 BL6 VSS {column}
Cbl7 BL7 VSS {column}
Cbl8 BL8 VSS {column}
Cbl9 BL9 VSS {column}
Cbl10 BL10 VSS {column}
Cbl11 BL11 VSS {column}
Cbl12 BL12 VSS {column}
Cbl13 BL13 VSS {column}
Cbl14 BL14 VSS {column}
Cbl15 BL15 VSS {column}
Cblb0 BLB0 VSS {column}
Cblb1 BLB1 VSS {column}
Cblb2 BLB2 VSS {column}
Cblb3 BLB3 VSS {column}
Cblb4 BLB4 VSS {column}
Cblb5 BLB5 VSS {column}
Cblb6 BLB6 VSS {column}
Cblb7 BLB7 VSS {column}
Cblb8 BLB8 VSS {column}
Cblb9 BLB9 VSS {column}
Cblb10 BLB10 VSS {column}
Cblb11 BLB11 VSS {column}
Cblb12 BLB12 VSS {column}
Cblb13 BLB13 VSS {column}
Cblb14 BLB14 VSS {column}
Cblb15 BLB15 VSS {column}

* read bitlines
Crbl0_0 RBL0_0 VSS {column}
Crbl0_1 RBL0_1 VSS {column}
Crbl0_2 RBL0_2 VSS {column}
Crbl0_3 RBL0_3 VSS {column}
Crbl0_4 RBL0_4 VSS {column}
Crbl0_5 RBL0_5 VSS {column}
Crbl0_6 RBL0_6 VSS {column}
Crbl0_7 RBL0_7 VSS {column}
Crbl0_8 RBL0_8 VSS {column}
Crbl0_9 RBL0_9 VSS {column}
Crbl0_10 RBL0_10 VSS {column}
Crbl0_11 RBL0_11 VSS {column}
Crbl0_12 RBL0_12 VSS {column}
Crbl0_13 RBL0_13 VSS {column}
Crbl0_14 RBL0_14 VSS {column}
Crbl0_15 RBL0_15 VSS {column}
Crbl1_0 RBL1_0 VSS {column}
Crbl1_1 RBL1_1 VSS {column}
Crbl1_2 RBL1_2 VSS {column}
Crbl1_3 RBL1_3 VSS {column}
Crbl1_4 RBL1_4 VSS {column}
Crbl1_5 RBL1_5 VSS {column}
Crbl1_6 RBL1_6 VSS {column}
Crbl1_7 RBL1_7 VSS {column}
Crbl1_8 RBL1_8 VSS {column}
Crbl1_9 RBL1_9 VSS {column}
Crbl1_10 RBL1_10 VSS {column}
Crbl1_11 RBL1_11 VSS {column}
Crbl1_12 RBL1_12 VSS {column}
Crbl1_13 RBL1_13 VSS {column}
Crbl1_14 RBL1_14 VSS {column}
Crbl1_15 RBL1_15 VSS {column}

* pred lines
Cpl0 PL0 VSS {column}
Cpl1 PL1 VSS {column}
Cpl2 PL2 VSS {column}
Cpl3 PL3 VSS {column}
Cpl4 PL4 VSS {column}
Cpl5 PL5 VSS {column}
Cpl6 PL6 VSS {column}
Cpl7 PL7 VSS {column}
Cpl8 PL8 VSS {column}
Cpl9 PL9 VSS {column}
Cpl10 PL10 VSS {column}
Cpl11 PL11 VSS {column}
Cpl12 PL12 VSS {column}
Cpl13 PL13 VSS {column}
Cpl14 PL14 VSS {column}
Cpl15 PL15 VSS {column}
Cplb0 PLB0 VSS {column}
Cplb1 PLB1 VSS {column}
Cplb2 PLB2 VSS {column}
Cplb3 PLB3 VSS {column}
Cplb4 PLB4 VSS {column}
Cplb5 PLB5 VSS {column}
Cplb6 PLB6 VSS {column}
Cplb7 PLB7 VSS {column}
Cplb8 PLB8 VSS {column}
Cplb9 PLB9 VSS {column}
Cplb10 PLB10 VSS {column}
Cplb11 PLB11 VSS {column}
Cplb12 PLB12 VSS {column}
Cplb13 PLB13 VSS {column}
Cplb14 PLB14 VSS {column}
Cplb15 PLB15 VSS {column}

* replica read bitline
Crblr RBLR VSS {column}
.ends wires

* estimated wire load of the control's lines along the array, to VSS
* PCHG_N, LAT_EN, LAT_ENB, WD_EN, DGATE and DGATEB each run from the control past the 16 columns and the
* replica: 17 x 6.49 um at the drawn column pitch and 5 um from the control, 115 um on Metal3 at the
* wordlines' 148 aF/um, 17.0 fF.
.subckt wires_control PCHG_N LAT_EN LAT_ENB WD_EN DGATE DGATEB VSS
.param control=17.0f
Cpchg_n PCHG_N VSS {control}
Clat_en LAT_EN VSS {control}
Clat_enb LAT_ENB VSS {control}
Cwd_en WD_EN VSS {control}
Cdgate DGATE VSS {control}
Cdgateb DGATEB VSS {control}
.ends wires_control
