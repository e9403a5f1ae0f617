* precharge: read bitline restore while PCHG_N is low
.subckt precharge PCHG_N RBL0 RBL1 VDD
XMpchg0 RBL0 PCHG_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMpchg1 RBL1 PCHG_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends precharge
