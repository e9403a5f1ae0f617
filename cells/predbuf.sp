* predbuf: pred line pair driver
.subckt predbuf P PRED PREDB VDD VSS

* input stage
XMinn pb P VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMinp pb P VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMmidn pa pb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMmidp pa pb VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* line drivers
XMpredn PRED pb VSS VSS sg13_lv_nmos w=2u l=0.13u
XMpredp PRED pb VDD VDD sg13_lv_pmos w=1u l=0.13u
XMpredbn PREDB pa VSS VSS sg13_lv_nmos w=2u l=0.13u
XMpredbp PREDB pa VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends predbuf
