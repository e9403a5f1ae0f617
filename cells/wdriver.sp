* wdriver: differential write bitline driver, both lines high while idle
.subckt wdriver D WD_EN BL BLB VDD VSS

* data complement
XMdatan datab D VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ drives one NAND pair
XMdatap datab D VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* BL = not (WD_EN and not D)
XMbln1 BL datab blstack VSS sg13_lv_nmos w=1u l=0.13u $ stacked pull-down: 19 fF line and the cell's pull-up
XMbln2 blstack WD_EN VSS VSS sg13_lv_nmos w=1u l=0.13u $ as XMbln1
XMblp1 BL datab VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ restores the line high after a write
XMblp2 BL WD_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ holds the line high while idle

* BLB = not (WD_EN and D)
XMblbn1 BLB D blbstack VSS sg13_lv_nmos w=1u l=0.13u $ as XMbln1
XMblbn2 blbstack WD_EN VSS VSS sg13_lv_nmos w=1u l=0.13u $ as XMbln1
XMblbp1 BLB D VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMblp1
XMblbp2 BLB WD_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ as XMblp2
.ends wdriver
