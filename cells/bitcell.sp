* 10T prediction bitcell, read stacks footed on the pred lines

* Every NMOS stays at 0.13u, because in this kit a longer channel leaks more.
* At ff, 85 C and 1.32 V a 0.15u device leaks 0.52 nA at 0.13u, 1.6 nA at 0.2u
* and 5.5 nA at 0.5u. Of all widths 0.2u leaks least (0.42 nA).
.subckt bitcell WWL RWL BL BLB RBL0 RBL1 PRED PREDB VDDC VSS

* cross-coupled pair
XMpullup_q Q QB VDDC VDDC sg13_lv_pmos w=0.15u l=1u $ long: a twelfth of the 0.13u off current, weak against writes
XMpulldown_q Q QB VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ least off current; reads never load Q, so no beta ratio
XMpullup_qb QB Q VDDC VDDC sg13_lv_pmos w=0.15u l=1u $ as its twin
XMpulldown_qb QB Q VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ as its twin

* write access
XMaccess_q BL WWL Q VSS sg13_lv_nmos w=0.2u l=0.13u $ least off current; 8x the pull-up drive at sf 0.9 V
XMaccess_qb BLB WWL QB VSS sg13_lv_nmos w=0.2u l=0.13u $ as its twin

* read stack to RBL0, footed on PRED
XMword0 RBL0 RWL N0 VSS sg13_lv_nmos w=0.2u l=0.13u $ least off current: it alone holds RBL0 against PRED low
XMdata0 N0 Q PRED VSS sg13_lv_nmos w=0.2u l=0.13u $ 0.3u would read 13% faster but adds gate leakage

* read stack to RBL1, footed on PREDB
XMword1 RBL1 RWL N1 VSS sg13_lv_nmos w=0.2u l=0.13u $ as XMword0
XMdata1 N1 QB PREDB VSS sg13_lv_nmos w=0.2u l=0.13u $ as XMdata0
.ends bitcell
