* decoder_row15: the decoder's part in a row-15 slice: row 15's read and write paths whole, and the gates of the
* other rows' predecoders and row gates on the kept lines. Included by tb/column_slice.inc and tb/model/wordline.sp.
xrpre3 AL1 AL0 RD_EN RPRE3 vdd 0 decoder_nand3
xwpre3 AL1 AL0 WR_EN WPRE3 vdd 0 decoder_nand3
xhpre3 AL3 AL2 HPRE3 vdd 0 decoder_nand2
xrsel15 RPRE3 HPRE3 RSEL15 vdd 0 decoder_nor2
xrdrv15 RSEL15 RWL15 vdd 0 decoder_driver
xwsel15 WPRE3 HPRE3 WSEL15 vdd 0 decoder_nor2
xwdrv15 WSEL15 WWL15 vdd 0 decoder_driver
* decoder: the gates of the rest on the kept lines
* address inverter and two predecoder inputs on each of AL0 and AL1, inverter and one on AL2 and AL3
XMdec_al0_n 0 AL0 0 0 sg13_lv_nmos w=1.3u l=0.13u ng=3
XMdec_al0_p vdd AL0 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=3
XMdec_al1_n 0 AL1 0 0 sg13_lv_nmos w=1.3u l=0.13u ng=3
XMdec_al1_p vdd AL1 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=3
XMdec_al2_n 0 AL2 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=2
XMdec_al2_p vdd AL2 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=2
XMdec_al3_n 0 AL3 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=2
XMdec_al3_p vdd AL3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=2
* enables of the other three read and three write predecoders
XMdec_rden_n 0 RD_EN 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=3
XMdec_rden_p vdd RD_EN vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=3
XMdec_wren_n 0 WR_EN 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=3
XMdec_wren_p vdd WR_EN vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=3
* row gates of rows 3, 7 and 11 on RPRE3 and WPRE3, of rows 12 to 14 (read and write) on HPRE3
XMdec_rpre3_n 0 RPRE3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=3
XMdec_rpre3_p vdd RPRE3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=3
XMdec_wpre3_n 0 WPRE3 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=3
XMdec_wpre3_p vdd WPRE3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=3
XMdec_hpre3_n 0 HPRE3 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=6
XMdec_hpre3_p vdd HPRE3 vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=6
