* predbuf: pred line pair driver
.subckt predbuf P PRED PREDB VDD VSS

* input stage
XMinn pb P VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small load on the predictor output
XMinp pb P VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMmidn pa pb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMmidp pa pb VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* line drivers
* The low line sinks the read current of the selected cell, so the NMOS is sized
* for bounce. The high line carries no read current and only has to settle.
XMpredn PRED pb VSS VSS sg13_lv_nmos w=2u l=0.13u $ bounce 24 mV at ff under one read current
XMpredp PRED pb VDD VDD sg13_lv_pmos w=1u l=0.13u $ settles in 1.3 ns at ss 0.9 V
XMpredbn PREDB pa VSS VSS sg13_lv_nmos w=2u l=0.13u $ as XMpredn
XMpredbp PREDB pa VDD VDD sg13_lv_pmos w=1u l=0.13u $ as XMpredp
.ends predbuf
