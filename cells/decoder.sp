* decoder: 4-to-16 row decoder, separate read and write wordlines

.subckt decoder_inv A Y VDD VSS
XMn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends decoder_inv

* 2-bit predecoder with enable, active low
* The enable is on the top NMOS because it arrives last.
.subckt decoder_nand3 A B EN Y VDD VSS
XMn1 Y EN n1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMn2 n1 B n2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMn3 n2 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMp1 Y EN VDD VDD sg13_lv_pmos w=0.25u l=0.13u
XMp2 Y B VDD VDD sg13_lv_pmos w=0.25u l=0.13u
XMp3 Y A VDD VDD sg13_lv_pmos w=0.25u l=0.13u
.ends decoder_nand3

* 2-bit predecoder without enable, active low
.subckt decoder_nand2 A B Y VDD VSS
XMn1 Y B n1 VSS sg13_lv_nmos w=0.4u l=0.13u
XMn2 n1 A VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMp1 Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMp2 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends decoder_nand2

* row gate: high when both predecodes are low
* The enabled predecode (A) sits next to the output, so the inner node is
* already charged by the address predecode when the enable arrives.
.subckt decoder_nor2 A B Y VDD VSS
XMp1 Y A n1 VDD sg13_lv_pmos w=0.5u l=0.13u
XMp2 n1 B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMn1 Y A VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XMn2 Y B VSS VSS sg13_lv_nmos w=0.2u l=0.13u
.ends decoder_nor2

* wordline driver
.subckt decoder_driver A WL VDD VSS
* stage 1: fanout 4 from the row gate
XMn1 n1 A VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XMp1 n1 A VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* stage 2: 17 cells and the wire; sized for 35 fF before the drawing, the extracted lines carry 27 fF (read)
* and 32 fF (write) of wire beside the gates, and read access at ss is 5.98 ns of the 8 ns allowed
XMn2 WL n1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XMp2 WL n1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u
.ends decoder_driver

.subckt decoder AL0 AL1 AL2 AL3 RD_EN WR_EN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VDD VSS

* address complements
xab0 AL0 ALB0 VDD VSS decoder_inv
xab1 AL1 ALB1 VDD VSS decoder_inv
xab2 AL2 ALB2 VDD VSS decoder_inv
xab3 AL3 ALB3 VDD VSS decoder_inv

* read predecoder, AL1 AL0
xrpre0 ALB1 ALB0 RD_EN RPRE0 VDD VSS decoder_nand3
xrpre1 ALB1 AL0 RD_EN RPRE1 VDD VSS decoder_nand3
xrpre2 AL1 ALB0 RD_EN RPRE2 VDD VSS decoder_nand3
xrpre3 AL1 AL0 RD_EN RPRE3 VDD VSS decoder_nand3

* write predecoder, AL1 AL0
xwpre0 ALB1 ALB0 WR_EN WPRE0 VDD VSS decoder_nand3
xwpre1 ALB1 AL0 WR_EN WPRE1 VDD VSS decoder_nand3
xwpre2 AL1 ALB0 WR_EN WPRE2 VDD VSS decoder_nand3
xwpre3 AL1 AL0 WR_EN WPRE3 VDD VSS decoder_nand3

* shared predecoder, AL3 AL2
* It has no enable: it settles while CLK is low, before either enable rises.
xhpre0 ALB3 ALB2 HPRE0 VDD VSS decoder_nand2
xhpre1 ALB3 AL2 HPRE1 VDD VSS decoder_nand2
xhpre2 AL3 ALB2 HPRE2 VDD VSS decoder_nand2
xhpre3 AL3 AL2 HPRE3 VDD VSS decoder_nand2

* read rows
xrsel0 RPRE0 HPRE0 RSEL0 VDD VSS decoder_nor2
xrdrv0 RSEL0 RWL0 VDD VSS decoder_driver
xrsel1 RPRE1 HPRE0 RSEL1 VDD VSS decoder_nor2
xrdrv1 RSEL1 RWL1 VDD VSS decoder_driver
xrsel2 RPRE2 HPRE0 RSEL2 VDD VSS decoder_nor2
xrdrv2 RSEL2 RWL2 VDD VSS decoder_driver
xrsel3 RPRE3 HPRE0 RSEL3 VDD VSS decoder_nor2
xrdrv3 RSEL3 RWL3 VDD VSS decoder_driver
xrsel4 RPRE0 HPRE1 RSEL4 VDD VSS decoder_nor2
xrdrv4 RSEL4 RWL4 VDD VSS decoder_driver
xrsel5 RPRE1 HPRE1 RSEL5 VDD VSS decoder_nor2
xrdrv5 RSEL5 RWL5 VDD VSS decoder_driver
xrsel6 RPRE2 HPRE1 RSEL6 VDD VSS decoder_nor2
xrdrv6 RSEL6 RWL6 VDD VSS decoder_driver
xrsel7 RPRE3 HPRE1 RSEL7 VDD VSS decoder_nor2
xrdrv7 RSEL7 RWL7 VDD VSS decoder_driver
xrsel8 RPRE0 HPRE2 RSEL8 VDD VSS decoder_nor2
xrdrv8 RSEL8 RWL8 VDD VSS decoder_driver
xrsel9 RPRE1 HPRE2 RSEL9 VDD VSS decoder_nor2
xrdrv9 RSEL9 RWL9 VDD VSS decoder_driver
xrsel10 RPRE2 HPRE2 RSEL10 VDD VSS decoder_nor2
xrdrv10 RSEL10 RWL10 VDD VSS decoder_driver
xrsel11 RPRE3 HPRE2 RSEL11 VDD VSS decoder_nor2
xrdrv11 RSEL11 RWL11 VDD VSS decoder_driver
xrsel12 RPRE0 HPRE3 RSEL12 VDD VSS decoder_nor2
xrdrv12 RSEL12 RWL12 VDD VSS decoder_driver
xrsel13 RPRE1 HPRE3 RSEL13 VDD VSS decoder_nor2
xrdrv13 RSEL13 RWL13 VDD VSS decoder_driver
xrsel14 RPRE2 HPRE3 RSEL14 VDD VSS decoder_nor2
xrdrv14 RSEL14 RWL14 VDD VSS decoder_driver
xrsel15 RPRE3 HPRE3 RSEL15 VDD VSS decoder_nor2
xrdrv15 RSEL15 RWL15 VDD VSS decoder_driver

* write rows
xwsel0 WPRE0 HPRE0 WSEL0 VDD VSS decoder_nor2
xwdrv0 WSEL0 WWL0 VDD VSS decoder_driver
xwsel1 WPRE1 HPRE0 WSEL1 VDD VSS decoder_nor2
xwdrv1 WSEL1 WWL1 VDD VSS decoder_driver
xwsel2 WPRE2 HPRE0 WSEL2 VDD VSS decoder_nor2
xwdrv2 WSEL2 WWL2 VDD VSS decoder_driver
xwsel3 WPRE3 HPRE0 WSEL3 VDD VSS decoder_nor2
xwdrv3 WSEL3 WWL3 VDD VSS decoder_driver
xwsel4 WPRE0 HPRE1 WSEL4 VDD VSS decoder_nor2
xwdrv4 WSEL4 WWL4 VDD VSS decoder_driver
xwsel5 WPRE1 HPRE1 WSEL5 VDD VSS decoder_nor2
xwdrv5 WSEL5 WWL5 VDD VSS decoder_driver
xwsel6 WPRE2 HPRE1 WSEL6 VDD VSS decoder_nor2
xwdrv6 WSEL6 WWL6 VDD VSS decoder_driver
xwsel7 WPRE3 HPRE1 WSEL7 VDD VSS decoder_nor2
xwdrv7 WSEL7 WWL7 VDD VSS decoder_driver
xwsel8 WPRE0 HPRE2 WSEL8 VDD VSS decoder_nor2
xwdrv8 WSEL8 WWL8 VDD VSS decoder_driver
xwsel9 WPRE1 HPRE2 WSEL9 VDD VSS decoder_nor2
xwdrv9 WSEL9 WWL9 VDD VSS decoder_driver
xwsel10 WPRE2 HPRE2 WSEL10 VDD VSS decoder_nor2
xwdrv10 WSEL10 WWL10 VDD VSS decoder_driver
xwsel11 WPRE3 HPRE2 WSEL11 VDD VSS decoder_nor2
xwdrv11 WSEL11 WWL11 VDD VSS decoder_driver
xwsel12 WPRE0 HPRE3 WSEL12 VDD VSS decoder_nor2
xwdrv12 WSEL12 WWL12 VDD VSS decoder_driver
xwsel13 WPRE1 HPRE3 WSEL13 VDD VSS decoder_nor2
xwdrv13 WSEL13 WWL13 VDD VSS decoder_driver
xwsel14 WPRE2 HPRE3 WSEL14 VDD VSS decoder_nor2
xwdrv14 WSEL14 WWL14 VDD VSS decoder_driver
xwsel15 WPRE3 HPRE3 WSEL15 VDD VSS decoder_nor2
xwdrv15 WSEL15 WWL15 VDD VSS decoder_driver
.ends decoder
