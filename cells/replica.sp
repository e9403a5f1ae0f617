* replica: the replica column's cell, which times the read strobe

* Replica cell: a bitcell read stack whose data gate is tied high and whose
* footer is VSS, so it discharges RBLR whenever its row is read. The other
* gates on RWL and WWL are dummies with drain and source on VSS, so each
* wordline sees the load of one more real cell and no node floats.
.subckt replica WWL RWL RBLR VDDC VSS
* The data device is long, so that the strobe waits for the slow cells under mismatch; the widths stay the
* cell's, so that the replica tracks the read stacks over process (doc/failures/column-read-margin.rst).
XMword RBLR RWL N0 VSS sg13_lv_nmos w=0.2u l=0.13u $ as the bitcell read stack
XMdata N0 VDDC VSS VSS sg13_lv_nmos w=0.2u l=0.78u $ 6x the cell's length: strobe 0.73 ns later at ss, least miss margin 203 mV of 200 samples

* wordline load
XMword_load VSS RWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ second read wordline gate
XMaccess_load_q VSS WWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ write access gate
XMaccess_load_qb VSS WWL VSS VSS sg13_lv_nmos w=0.2u l=0.13u $ write access gate
.ends replica
