* wdriver: differential write bitline driver, both lines high while idle
.subckt wdriver D WD_EN BL BLB VDD VSS

* data complement
XMdatan datab D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMdatap datab D VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* BL = not (WD_EN and not D)
XMbln1 BL datab blstack VSS sg13_lv_nmos w=1u l=0.13u
XMbln2 blstack WD_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMblp1 BL datab VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMblp2 BL WD_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* BLB = not (WD_EN and D)
XMblbn1 BLB D blbstack VSS sg13_lv_nmos w=1u l=0.13u
XMblbn2 blbstack WD_EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XMblbp1 BLB D VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMblbp2 BLB WD_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends wdriver
