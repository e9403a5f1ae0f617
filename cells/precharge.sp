* precharge: read bitline restore while PCHG_N is low
.subckt precharge PCHG_N RBL0 RBL1 VDD
XMpchg0 RBL0 PCHG_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ full swing to VDD - 10 mV in 1.4 ns at ss 1.08 V, of 2.5 ns allowed
XMpchg1 RBL1 PCHG_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ as XMpchg0
.ends precharge
