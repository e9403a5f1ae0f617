* column slice: far column (column 15, row 15) with its share of the control, decoder and replica column
* The parts that column_mc keeps whole and the loads of the parts it drops, as described in tb/column_mc.sp;
* included by column_mc and by the model's column deck, with the including deck's own stimulus and wire load.

* control with its own column's data latch
xcontrol CLK RE WE A A A A
+ RBLR AL0 AL1 AL2 AL3 DGATE DGATEB
+ RD_EN WR_EN WD_EN PCHG_N LAT_EN LAT_ENB vdd 0 control
* the control's lines along the whole array (cells/wires.sp)
xwires_control PCHG_N LAT_EN LAT_ENB WD_EN DGATE DGATEB 0 wires_control
xld15 DIN15 DGATE DGATEB DL15 dl15b vdd 0 control_latch
* control_data: the other 15 data latches' pass and feedback gates
XMdata_dgate_n 0 DGATE 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
XMdata_dgate_p vdd DGATE vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=15
XMdata_dgateb_n 0 DGATEB 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
XMdata_dgateb_p vdd DGATEB vdd vdd sg13_lv_pmos w=2.25u l=0.13u ng=15

* decoder: row 15's predecoders, row gates and drivers, and the gates of the rest (tb/decoder_row15.inc)
.include decoder_row15.inc
* decoder_driver: the other rows' output NMOS, on, holding their wordlines low (the output PMOS, off, only adds
* picoamperes to a line held by this device). The 15 unselected read wordlines carry the same devices and wire and
* stay at VSS together, so they are one node, RWLU, held by their 15 output NMOS in parallel (as one device of 15
* fingers); the same for the write wordlines, WWLU. Apart, each line would move as the shared node does, but for
* the mismatch of the devices on it.
XMhold_rwlu RWLU vdd 0 0 sg13_lv_nmos w=10.5u l=0.13u ng=15 $ 15 x the driver's 0.7u output NMOS
XMhold_wwlu WWLU vdd 0 0 sg13_lv_nmos w=10.5u l=0.13u ng=15 $ as XMhold_rwlu

* bitcell of an unselected row storing 0: its read stacks and write access only, Q on VSS and QB on VDDC
.subckt column_tied_cell WWL RWL BL BLB RBL0 RBL1 PRED PREDB VDDC VSS
XMaccess_q BL WWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMaccess_qb BLB WWL VDDC VSS sg13_lv_nmos w=0.2u l=0.13u
XMword0 RBL0 RWL N0 VSS sg13_lv_nmos w=0.2u l=0.13u
XMdata0 N0 VSS PRED VSS sg13_lv_nmos w=0.2u l=0.13u
XMword1 RBL1 RWL N1 VSS sg13_lv_nmos w=0.2u l=0.13u
XMdata1 N1 VDDC PREDB VSS sg13_lv_nmos w=0.2u l=0.13u
.ends column_tied_cell

* column 15: the selected cell, the other 15 as their stacks, periphery and pred line pair
xcell_0 WWLU RWLU BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_1 WWLU RWLU BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_2 WWLU RWLU BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_3 WWLU RWLU BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_4 WWLU RWLU BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_5 WWLU RWLU BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_6 WWLU RWLU BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_7 WWLU RWLU BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_8 WWLU RWLU BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_9 WWLU RWLU BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_10 WWLU RWLU BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_11 WWLU RWLU BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_12 WWLU RWLU BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_13 WWLU RWLU BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_14 WWLU RWLU BL BLB RBL0 RBL1 PL PLB vddc 0 column_tied_cell
xcell_15 WWL15 RWL15 BL BLB RBL0 RBL1 PL PLB vddc 0 bitcell
xpchg PCHG_N RBL0 RBL1 vdd precharge
xsense RBL0 RBL1 PL PLB LAT_EN LAT_ENB DOUT vdd 0 sense
xwd DL15 WD_EN BL BLB vdd 0 wdriver
xpb P7 PL PLB vdd 0 predbuf

* replica column: the selected cell, and the other rows' replica word devices (cells/replica.sp, XMword;
* their data devices are on)
XMreplica_word0 RBLR RWLU 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word1 RBLR RWLU 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word2 RBLR RWLU 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word3 RBLR RWLU 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word4 RBLR RWLU 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word5 RBLR RWLU 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word6 RBLR RWLU 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word7 RBLR RWLU 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word8 RBLR RWLU 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word9 RBLR RWLU 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word10 RBLR RWLU 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word11 RBLR RWLU 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word12 RBLR RWLU 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word13 RBLR RWLU 0 0 sg13_lv_nmos w=0.2u l=0.13u
XMreplica_word14 RBLR RWLU 0 0 sg13_lv_nmos w=0.2u l=0.13u
xreplica_15 WWL15 RWL15 RBLR vddc 0 replica

* wire load outside the array: this column's lines, the replica column and every wordline
* In the array (column_mc_loads.inc) RWLU and WWLU carry the sum over rows 0 to 14, as their merged devices do.
xwires
+ RWLU RWLU RWLU RWLU RWLU RWLU RWLU RWLU RWLU RWLU RWLU RWLU RWLU RWLU RWLU RWL15
+ WWLU WWLU WWLU WWLU WWLU WWLU WWLU WWLU WWLU WWLU WWLU WWLU WWLU WWLU WWLU WWL15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 BL
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 BLB
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RBL0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RBL1
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 PL
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 PLB
+ RBLR 0 wires

* the other 15 cells of each row: two read and two write access gates each; rows 0 to 14 also carry their
* replica cell's dummy gates (one more on RWL, two on WWL)
XMrow_rwlu 0 RWLU 0 0 sg13_lv_nmos w=93u l=0.13u ng=465 $ rows 0 to 14 on RWLU, 15 x 31 gates
XMrow_wwlu 0 WWLU 0 0 sg13_lv_nmos w=96u l=0.13u ng=480 $ rows 0 to 14 on WWLU, 15 x 32 gates
XMrow_rwl15 0 RWL15 0 0 sg13_lv_nmos w=6u l=0.13u ng=30
XMrow_wwl15 0 WWL15 0 0 sg13_lv_nmos w=6u l=0.13u ng=30

* the periphery of the other 15 columns, as the gates it puts on the control lines
XMcols_laten_n 0 LAT_EN 0 0 sg13_lv_nmos w=4.5u l=0.13u ng=15
XMcols_laten_p vdd LAT_EN vdd vdd sg13_lv_pmos w=3u l=0.13u ng=15
XMcols_latenb_n 0 LAT_ENB 0 0 sg13_lv_nmos w=2.25u l=0.13u ng=15
XMcols_latenb_p vdd LAT_ENB vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=15
XMcols_pchg vdd PCHG_N vdd vdd sg13_lv_pmos w=9u l=0.13u ng=30
XMcols_wden_n 0 WD_EN 0 0 sg13_lv_nmos w=30u l=0.13u ng=30
XMcols_wden_p vdd WD_EN vdd vdd sg13_lv_pmos w=15u l=0.13u ng=30

* output load
xload_dout next_dout DOUT vbench 0 sg13g2_inv_1
cload_dout DOUT 0 5f
