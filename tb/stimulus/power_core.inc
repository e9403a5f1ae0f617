* Typed out by `make stimulus` as `python3 tb/stimulus/stimulus.py tests/cases/power.case --pins core --pred --array xarray --card .ic --periphery xdut OUT`; do not edit. Input sources of power.case
vstim_re stim_re 0 pwl(0 {0*vdd} {0.5*tclk+thold} {0*vdd} {0.5*tclk+thold+tedge} {1*vdd})
xbuf_re RE stim_re vbench 0 sg13g2_buf_2
vstim_we stim_we 0 pwl(0 {0*vdd})
xbuf_we WE stim_we vbench 0 sg13g2_buf_2
vstim_a0 stim_a0 0 pwl(0 {0*vdd} {1.5*tclk+thold} {0*vdd} {1.5*tclk+thold+tedge} {1*vdd} {2.5*tclk+thold} {1*vdd} {2.5*tclk+thold+tedge} {0*vdd} {3.5*tclk+thold} {0*vdd} {3.5*tclk+thold+tedge} {1*vdd} {4.5*tclk+thold} {1*vdd} {4.5*tclk+thold+tedge} {0*vdd} {5.5*tclk+thold} {0*vdd} {5.5*tclk+thold+tedge} {1*vdd} {6.5*tclk+thold} {1*vdd} {6.5*tclk+thold+tedge} {0*vdd} {7.5*tclk+thold} {0*vdd} {7.5*tclk+thold+tedge} {1*vdd} {8.5*tclk+thold} {1*vdd} {8.5*tclk+thold+tedge} {0*vdd} {9.5*tclk+thold} {0*vdd} {9.5*tclk+thold+tedge} {1*vdd} {10.5*tclk+thold} {1*vdd} {10.5*tclk+thold+tedge} {0*vdd} {11.5*tclk+thold} {0*vdd} {11.5*tclk+thold+tedge} {1*vdd} {12.5*tclk+thold} {1*vdd} {12.5*tclk+thold+tedge} {0*vdd} {13.5*tclk+thold} {0*vdd} {13.5*tclk+thold+tedge} {1*vdd} {14.5*tclk+thold} {1*vdd} {14.5*tclk+thold+tedge} {0*vdd} {15.5*tclk+thold} {0*vdd} {15.5*tclk+thold+tedge} {1*vdd} {16.5*tclk+thold} {1*vdd} {16.5*tclk+thold+tedge} {0*vdd} {17.5*tclk+thold} {0*vdd} {17.5*tclk+thold+tedge} {1*vdd})
xbuf_a0 A0 stim_a0 vbench 0 sg13g2_buf_2
vstim_a1 stim_a1 0 pwl(0 {0*vdd} {2.5*tclk+thold} {0*vdd} {2.5*tclk+thold+tedge} {1*vdd} {4.5*tclk+thold} {1*vdd} {4.5*tclk+thold+tedge} {0*vdd} {6.5*tclk+thold} {0*vdd} {6.5*tclk+thold+tedge} {1*vdd} {8.5*tclk+thold} {1*vdd} {8.5*tclk+thold+tedge} {0*vdd} {10.5*tclk+thold} {0*vdd} {10.5*tclk+thold+tedge} {1*vdd} {12.5*tclk+thold} {1*vdd} {12.5*tclk+thold+tedge} {0*vdd} {14.5*tclk+thold} {0*vdd} {14.5*tclk+thold+tedge} {1*vdd} {16.5*tclk+thold} {1*vdd} {16.5*tclk+thold+tedge} {0*vdd})
xbuf_a1 A1 stim_a1 vbench 0 sg13g2_buf_2
vstim_a2 stim_a2 0 pwl(0 {0*vdd} {4.5*tclk+thold} {0*vdd} {4.5*tclk+thold+tedge} {1*vdd} {8.5*tclk+thold} {1*vdd} {8.5*tclk+thold+tedge} {0*vdd} {12.5*tclk+thold} {0*vdd} {12.5*tclk+thold+tedge} {1*vdd} {16.5*tclk+thold} {1*vdd} {16.5*tclk+thold+tedge} {0*vdd})
xbuf_a2 A2 stim_a2 vbench 0 sg13g2_buf_2
vstim_a3 stim_a3 0 pwl(0 {0*vdd} {8.5*tclk+thold} {0*vdd} {8.5*tclk+thold+tedge} {1*vdd} {16.5*tclk+thold} {1*vdd} {16.5*tclk+thold+tedge} {0*vdd})
xbuf_a3 A3 stim_a3 vbench 0 sg13g2_buf_2
vstim_din0 stim_din0 0 pwl(0 {0*vdd})
xbuf_din0 DIN0 stim_din0 vbench 0 sg13g2_buf_2
vstim_din1 stim_din1 0 pwl(0 {0*vdd})
xbuf_din1 DIN1 stim_din1 vbench 0 sg13g2_buf_2
vstim_din2 stim_din2 0 pwl(0 {0*vdd})
xbuf_din2 DIN2 stim_din2 vbench 0 sg13g2_buf_2
vstim_din3 stim_din3 0 pwl(0 {0*vdd})
xbuf_din3 DIN3 stim_din3 vbench 0 sg13g2_buf_2
vstim_din4 stim_din4 0 pwl(0 {0*vdd})
xbuf_din4 DIN4 stim_din4 vbench 0 sg13g2_buf_2
vstim_din5 stim_din5 0 pwl(0 {0*vdd})
xbuf_din5 DIN5 stim_din5 vbench 0 sg13g2_buf_2
vstim_din6 stim_din6 0 pwl(0 {0*vdd})
xbuf_din6 DIN6 stim_din6 vbench 0 sg13g2_buf_2
vstim_din7 stim_din7 0 pwl(0 {0*vdd})
xbuf_din7 DIN7 stim_din7 vbench 0 sg13g2_buf_2
vstim_din8 stim_din8 0 pwl(0 {0*vdd})
xbuf_din8 DIN8 stim_din8 vbench 0 sg13g2_buf_2
vstim_din9 stim_din9 0 pwl(0 {0*vdd})
xbuf_din9 DIN9 stim_din9 vbench 0 sg13g2_buf_2
vstim_din10 stim_din10 0 pwl(0 {0*vdd})
xbuf_din10 DIN10 stim_din10 vbench 0 sg13g2_buf_2
vstim_din11 stim_din11 0 pwl(0 {0*vdd})
xbuf_din11 DIN11 stim_din11 vbench 0 sg13g2_buf_2
vstim_din12 stim_din12 0 pwl(0 {0*vdd})
xbuf_din12 DIN12 stim_din12 vbench 0 sg13g2_buf_2
vstim_din13 stim_din13 0 pwl(0 {0*vdd})
xbuf_din13 DIN13 stim_din13 vbench 0 sg13g2_buf_2
vstim_din14 stim_din14 0 pwl(0 {0*vdd})
xbuf_din14 DIN14 stim_din14 vbench 0 sg13g2_buf_2
vstim_din15 stim_din15 0 pwl(0 {0*vdd})
xbuf_din15 DIN15 stim_din15 vbench 0 sg13g2_buf_2
vstim_p0 stim_p0 0 pwl(0 {0*vdd})
xbuf_p0 P0 stim_p0 vbench 0 sg13g2_buf_2
vstim_p1 stim_p1 0 pwl(0 {0*vdd} {17.5*tclk+0.5*tclk+tpred} {0*vdd} {17.5*tclk+0.5*tclk+tpred+tedge} {1*vdd})
xbuf_p1 P1 stim_p1 vbench 0 sg13g2_buf_2
vstim_p2 stim_p2 0 pwl(0 {0*vdd})
xbuf_p2 P2 stim_p2 vbench 0 sg13g2_buf_2
vstim_p3 stim_p3 0 pwl(0 {0*vdd})
xbuf_p3 P3 stim_p3 vbench 0 sg13g2_buf_2
vstim_p4 stim_p4 0 pwl(0 {0*vdd} {17.5*tclk+0.5*tclk+tpred} {0*vdd} {17.5*tclk+0.5*tclk+tpred+tedge} {1*vdd})
xbuf_p4 P4 stim_p4 vbench 0 sg13g2_buf_2
vstim_p5 stim_p5 0 pwl(0 {0*vdd} {17.5*tclk+0.5*tclk+tpred} {0*vdd} {17.5*tclk+0.5*tclk+tpred+tedge} {1*vdd})
xbuf_p5 P5 stim_p5 vbench 0 sg13g2_buf_2
vstim_p6 stim_p6 0 pwl(0 {0*vdd} {17.5*tclk+0.5*tclk+tpred} {0*vdd} {17.5*tclk+0.5*tclk+tpred+tedge} {1*vdd})
xbuf_p6 P6 stim_p6 vbench 0 sg13g2_buf_2
vstim_p7 stim_p7 0 pwl(0 {1*vdd} {17.5*tclk+0.5*tclk+tpred} {1*vdd} {17.5*tclk+0.5*tclk+tpred+tedge} {0*vdd})
xbuf_p7 P7 stim_p7 vbench 0 sg13g2_buf_2
.ic v(xarray.xcell_0_0.q)={1*vdd} v(xarray.xcell_0_0.qb)={0*vdd}
.ic v(xarray.xcell_0_1.q)={0*vdd} v(xarray.xcell_0_1.qb)={1*vdd}
.ic v(xarray.xcell_0_2.q)={1*vdd} v(xarray.xcell_0_2.qb)={0*vdd}
.ic v(xarray.xcell_0_3.q)={1*vdd} v(xarray.xcell_0_3.qb)={0*vdd}
.ic v(xarray.xcell_0_4.q)={0*vdd} v(xarray.xcell_0_4.qb)={1*vdd}
.ic v(xarray.xcell_0_5.q)={0*vdd} v(xarray.xcell_0_5.qb)={1*vdd}
.ic v(xarray.xcell_0_6.q)={1*vdd} v(xarray.xcell_0_6.qb)={0*vdd}
.ic v(xarray.xcell_0_7.q)={1*vdd} v(xarray.xcell_0_7.qb)={0*vdd}
.ic v(xarray.xcell_0_8.q)={0*vdd} v(xarray.xcell_0_8.qb)={1*vdd}
.ic v(xarray.xcell_0_9.q)={0*vdd} v(xarray.xcell_0_9.qb)={1*vdd}
.ic v(xarray.xcell_0_10.q)={1*vdd} v(xarray.xcell_0_10.qb)={0*vdd}
.ic v(xarray.xcell_0_11.q)={0*vdd} v(xarray.xcell_0_11.qb)={1*vdd}
.ic v(xarray.xcell_0_12.q)={0*vdd} v(xarray.xcell_0_12.qb)={1*vdd}
.ic v(xarray.xcell_0_13.q)={1*vdd} v(xarray.xcell_0_13.qb)={0*vdd}
.ic v(xarray.xcell_0_14.q)={1*vdd} v(xarray.xcell_0_14.qb)={0*vdd}
.ic v(xarray.xcell_0_15.q)={0*vdd} v(xarray.xcell_0_15.qb)={1*vdd}
.ic v(xarray.xcell_1_0.q)={0*vdd} v(xarray.xcell_1_0.qb)={1*vdd}
.ic v(xarray.xcell_1_1.q)={0*vdd} v(xarray.xcell_1_1.qb)={1*vdd}
.ic v(xarray.xcell_1_2.q)={0*vdd} v(xarray.xcell_1_2.qb)={1*vdd}
.ic v(xarray.xcell_1_3.q)={1*vdd} v(xarray.xcell_1_3.qb)={0*vdd}
.ic v(xarray.xcell_1_4.q)={0*vdd} v(xarray.xcell_1_4.qb)={1*vdd}
.ic v(xarray.xcell_1_5.q)={1*vdd} v(xarray.xcell_1_5.qb)={0*vdd}
.ic v(xarray.xcell_1_6.q)={1*vdd} v(xarray.xcell_1_6.qb)={0*vdd}
.ic v(xarray.xcell_1_7.q)={1*vdd} v(xarray.xcell_1_7.qb)={0*vdd}
.ic v(xarray.xcell_1_8.q)={1*vdd} v(xarray.xcell_1_8.qb)={0*vdd}
.ic v(xarray.xcell_1_9.q)={0*vdd} v(xarray.xcell_1_9.qb)={1*vdd}
.ic v(xarray.xcell_1_10.q)={0*vdd} v(xarray.xcell_1_10.qb)={1*vdd}
.ic v(xarray.xcell_1_11.q)={0*vdd} v(xarray.xcell_1_11.qb)={1*vdd}
.ic v(xarray.xcell_1_12.q)={1*vdd} v(xarray.xcell_1_12.qb)={0*vdd}
.ic v(xarray.xcell_1_13.q)={0*vdd} v(xarray.xcell_1_13.qb)={1*vdd}
.ic v(xarray.xcell_1_14.q)={0*vdd} v(xarray.xcell_1_14.qb)={1*vdd}
.ic v(xarray.xcell_1_15.q)={0*vdd} v(xarray.xcell_1_15.qb)={1*vdd}
.ic v(xarray.xcell_2_0.q)={0*vdd} v(xarray.xcell_2_0.qb)={1*vdd}
.ic v(xarray.xcell_2_1.q)={0*vdd} v(xarray.xcell_2_1.qb)={1*vdd}
.ic v(xarray.xcell_2_2.q)={1*vdd} v(xarray.xcell_2_2.qb)={0*vdd}
.ic v(xarray.xcell_2_3.q)={1*vdd} v(xarray.xcell_2_3.qb)={0*vdd}
.ic v(xarray.xcell_2_4.q)={1*vdd} v(xarray.xcell_2_4.qb)={0*vdd}
.ic v(xarray.xcell_2_5.q)={1*vdd} v(xarray.xcell_2_5.qb)={0*vdd}
.ic v(xarray.xcell_2_6.q)={0*vdd} v(xarray.xcell_2_6.qb)={1*vdd}
.ic v(xarray.xcell_2_7.q)={0*vdd} v(xarray.xcell_2_7.qb)={1*vdd}
.ic v(xarray.xcell_2_8.q)={0*vdd} v(xarray.xcell_2_8.qb)={1*vdd}
.ic v(xarray.xcell_2_9.q)={1*vdd} v(xarray.xcell_2_9.qb)={0*vdd}
.ic v(xarray.xcell_2_10.q)={0*vdd} v(xarray.xcell_2_10.qb)={1*vdd}
.ic v(xarray.xcell_2_11.q)={0*vdd} v(xarray.xcell_2_11.qb)={1*vdd}
.ic v(xarray.xcell_2_12.q)={0*vdd} v(xarray.xcell_2_12.qb)={1*vdd}
.ic v(xarray.xcell_2_13.q)={0*vdd} v(xarray.xcell_2_13.qb)={1*vdd}
.ic v(xarray.xcell_2_14.q)={1*vdd} v(xarray.xcell_2_14.qb)={0*vdd}
.ic v(xarray.xcell_2_15.q)={0*vdd} v(xarray.xcell_2_15.qb)={1*vdd}
.ic v(xarray.xcell_3_0.q)={1*vdd} v(xarray.xcell_3_0.qb)={0*vdd}
.ic v(xarray.xcell_3_1.q)={0*vdd} v(xarray.xcell_3_1.qb)={1*vdd}
.ic v(xarray.xcell_3_2.q)={0*vdd} v(xarray.xcell_3_2.qb)={1*vdd}
.ic v(xarray.xcell_3_3.q)={1*vdd} v(xarray.xcell_3_3.qb)={0*vdd}
.ic v(xarray.xcell_3_4.q)={0*vdd} v(xarray.xcell_3_4.qb)={1*vdd}
.ic v(xarray.xcell_3_5.q)={1*vdd} v(xarray.xcell_3_5.qb)={0*vdd}
.ic v(xarray.xcell_3_6.q)={0*vdd} v(xarray.xcell_3_6.qb)={1*vdd}
.ic v(xarray.xcell_3_7.q)={1*vdd} v(xarray.xcell_3_7.qb)={0*vdd}
.ic v(xarray.xcell_3_8.q)={1*vdd} v(xarray.xcell_3_8.qb)={0*vdd}
.ic v(xarray.xcell_3_9.q)={1*vdd} v(xarray.xcell_3_9.qb)={0*vdd}
.ic v(xarray.xcell_3_10.q)={0*vdd} v(xarray.xcell_3_10.qb)={1*vdd}
.ic v(xarray.xcell_3_11.q)={1*vdd} v(xarray.xcell_3_11.qb)={0*vdd}
.ic v(xarray.xcell_3_12.q)={0*vdd} v(xarray.xcell_3_12.qb)={1*vdd}
.ic v(xarray.xcell_3_13.q)={1*vdd} v(xarray.xcell_3_13.qb)={0*vdd}
.ic v(xarray.xcell_3_14.q)={0*vdd} v(xarray.xcell_3_14.qb)={1*vdd}
.ic v(xarray.xcell_3_15.q)={0*vdd} v(xarray.xcell_3_15.qb)={1*vdd}
.ic v(xarray.xcell_4_0.q)={1*vdd} v(xarray.xcell_4_0.qb)={0*vdd}
.ic v(xarray.xcell_4_1.q)={0*vdd} v(xarray.xcell_4_1.qb)={1*vdd}
.ic v(xarray.xcell_4_2.q)={1*vdd} v(xarray.xcell_4_2.qb)={0*vdd}
.ic v(xarray.xcell_4_3.q)={0*vdd} v(xarray.xcell_4_3.qb)={1*vdd}
.ic v(xarray.xcell_4_4.q)={1*vdd} v(xarray.xcell_4_4.qb)={0*vdd}
.ic v(xarray.xcell_4_5.q)={0*vdd} v(xarray.xcell_4_5.qb)={1*vdd}
.ic v(xarray.xcell_4_6.q)={0*vdd} v(xarray.xcell_4_6.qb)={1*vdd}
.ic v(xarray.xcell_4_7.q)={1*vdd} v(xarray.xcell_4_7.qb)={0*vdd}
.ic v(xarray.xcell_4_8.q)={0*vdd} v(xarray.xcell_4_8.qb)={1*vdd}
.ic v(xarray.xcell_4_9.q)={1*vdd} v(xarray.xcell_4_9.qb)={0*vdd}
.ic v(xarray.xcell_4_10.q)={1*vdd} v(xarray.xcell_4_10.qb)={0*vdd}
.ic v(xarray.xcell_4_11.q)={1*vdd} v(xarray.xcell_4_11.qb)={0*vdd}
.ic v(xarray.xcell_4_12.q)={0*vdd} v(xarray.xcell_4_12.qb)={1*vdd}
.ic v(xarray.xcell_4_13.q)={0*vdd} v(xarray.xcell_4_13.qb)={1*vdd}
.ic v(xarray.xcell_4_14.q)={1*vdd} v(xarray.xcell_4_14.qb)={0*vdd}
.ic v(xarray.xcell_4_15.q)={0*vdd} v(xarray.xcell_4_15.qb)={1*vdd}
.ic v(xarray.xcell_5_0.q)={0*vdd} v(xarray.xcell_5_0.qb)={1*vdd}
.ic v(xarray.xcell_5_1.q)={0*vdd} v(xarray.xcell_5_1.qb)={1*vdd}
.ic v(xarray.xcell_5_2.q)={0*vdd} v(xarray.xcell_5_2.qb)={1*vdd}
.ic v(xarray.xcell_5_3.q)={1*vdd} v(xarray.xcell_5_3.qb)={0*vdd}
.ic v(xarray.xcell_5_4.q)={1*vdd} v(xarray.xcell_5_4.qb)={0*vdd}
.ic v(xarray.xcell_5_5.q)={1*vdd} v(xarray.xcell_5_5.qb)={0*vdd}
.ic v(xarray.xcell_5_6.q)={1*vdd} v(xarray.xcell_5_6.qb)={0*vdd}
.ic v(xarray.xcell_5_7.q)={0*vdd} v(xarray.xcell_5_7.qb)={1*vdd}
.ic v(xarray.xcell_5_8.q)={1*vdd} v(xarray.xcell_5_8.qb)={0*vdd}
.ic v(xarray.xcell_5_9.q)={1*vdd} v(xarray.xcell_5_9.qb)={0*vdd}
.ic v(xarray.xcell_5_10.q)={0*vdd} v(xarray.xcell_5_10.qb)={1*vdd}
.ic v(xarray.xcell_5_11.q)={0*vdd} v(xarray.xcell_5_11.qb)={1*vdd}
.ic v(xarray.xcell_5_12.q)={0*vdd} v(xarray.xcell_5_12.qb)={1*vdd}
.ic v(xarray.xcell_5_13.q)={1*vdd} v(xarray.xcell_5_13.qb)={0*vdd}
.ic v(xarray.xcell_5_14.q)={0*vdd} v(xarray.xcell_5_14.qb)={1*vdd}
.ic v(xarray.xcell_5_15.q)={1*vdd} v(xarray.xcell_5_15.qb)={0*vdd}
.ic v(xarray.xcell_6_0.q)={0*vdd} v(xarray.xcell_6_0.qb)={1*vdd}
.ic v(xarray.xcell_6_1.q)={1*vdd} v(xarray.xcell_6_1.qb)={0*vdd}
.ic v(xarray.xcell_6_2.q)={1*vdd} v(xarray.xcell_6_2.qb)={0*vdd}
.ic v(xarray.xcell_6_3.q)={1*vdd} v(xarray.xcell_6_3.qb)={0*vdd}
.ic v(xarray.xcell_6_4.q)={0*vdd} v(xarray.xcell_6_4.qb)={1*vdd}
.ic v(xarray.xcell_6_5.q)={1*vdd} v(xarray.xcell_6_5.qb)={0*vdd}
.ic v(xarray.xcell_6_6.q)={1*vdd} v(xarray.xcell_6_6.qb)={0*vdd}
.ic v(xarray.xcell_6_7.q)={1*vdd} v(xarray.xcell_6_7.qb)={0*vdd}
.ic v(xarray.xcell_6_8.q)={0*vdd} v(xarray.xcell_6_8.qb)={1*vdd}
.ic v(xarray.xcell_6_9.q)={1*vdd} v(xarray.xcell_6_9.qb)={0*vdd}
.ic v(xarray.xcell_6_10.q)={1*vdd} v(xarray.xcell_6_10.qb)={0*vdd}
.ic v(xarray.xcell_6_11.q)={0*vdd} v(xarray.xcell_6_11.qb)={1*vdd}
.ic v(xarray.xcell_6_12.q)={1*vdd} v(xarray.xcell_6_12.qb)={0*vdd}
.ic v(xarray.xcell_6_13.q)={0*vdd} v(xarray.xcell_6_13.qb)={1*vdd}
.ic v(xarray.xcell_6_14.q)={0*vdd} v(xarray.xcell_6_14.qb)={1*vdd}
.ic v(xarray.xcell_6_15.q)={1*vdd} v(xarray.xcell_6_15.qb)={0*vdd}
.ic v(xarray.xcell_7_0.q)={0*vdd} v(xarray.xcell_7_0.qb)={1*vdd}
.ic v(xarray.xcell_7_1.q)={1*vdd} v(xarray.xcell_7_1.qb)={0*vdd}
.ic v(xarray.xcell_7_2.q)={1*vdd} v(xarray.xcell_7_2.qb)={0*vdd}
.ic v(xarray.xcell_7_3.q)={0*vdd} v(xarray.xcell_7_3.qb)={1*vdd}
.ic v(xarray.xcell_7_4.q)={0*vdd} v(xarray.xcell_7_4.qb)={1*vdd}
.ic v(xarray.xcell_7_5.q)={0*vdd} v(xarray.xcell_7_5.qb)={1*vdd}
.ic v(xarray.xcell_7_6.q)={1*vdd} v(xarray.xcell_7_6.qb)={0*vdd}
.ic v(xarray.xcell_7_7.q)={0*vdd} v(xarray.xcell_7_7.qb)={1*vdd}
.ic v(xarray.xcell_7_8.q)={0*vdd} v(xarray.xcell_7_8.qb)={1*vdd}
.ic v(xarray.xcell_7_9.q)={1*vdd} v(xarray.xcell_7_9.qb)={0*vdd}
.ic v(xarray.xcell_7_10.q)={0*vdd} v(xarray.xcell_7_10.qb)={1*vdd}
.ic v(xarray.xcell_7_11.q)={0*vdd} v(xarray.xcell_7_11.qb)={1*vdd}
.ic v(xarray.xcell_7_12.q)={1*vdd} v(xarray.xcell_7_12.qb)={0*vdd}
.ic v(xarray.xcell_7_13.q)={1*vdd} v(xarray.xcell_7_13.qb)={0*vdd}
.ic v(xarray.xcell_7_14.q)={0*vdd} v(xarray.xcell_7_14.qb)={1*vdd}
.ic v(xarray.xcell_7_15.q)={0*vdd} v(xarray.xcell_7_15.qb)={1*vdd}
.ic v(xarray.xcell_8_0.q)={1*vdd} v(xarray.xcell_8_0.qb)={0*vdd}
.ic v(xarray.xcell_8_1.q)={0*vdd} v(xarray.xcell_8_1.qb)={1*vdd}
.ic v(xarray.xcell_8_2.q)={0*vdd} v(xarray.xcell_8_2.qb)={1*vdd}
.ic v(xarray.xcell_8_3.q)={1*vdd} v(xarray.xcell_8_3.qb)={0*vdd}
.ic v(xarray.xcell_8_4.q)={1*vdd} v(xarray.xcell_8_4.qb)={0*vdd}
.ic v(xarray.xcell_8_5.q)={1*vdd} v(xarray.xcell_8_5.qb)={0*vdd}
.ic v(xarray.xcell_8_6.q)={0*vdd} v(xarray.xcell_8_6.qb)={1*vdd}
.ic v(xarray.xcell_8_7.q)={1*vdd} v(xarray.xcell_8_7.qb)={0*vdd}
.ic v(xarray.xcell_8_8.q)={1*vdd} v(xarray.xcell_8_8.qb)={0*vdd}
.ic v(xarray.xcell_8_9.q)={1*vdd} v(xarray.xcell_8_9.qb)={0*vdd}
.ic v(xarray.xcell_8_10.q)={0*vdd} v(xarray.xcell_8_10.qb)={1*vdd}
.ic v(xarray.xcell_8_11.q)={1*vdd} v(xarray.xcell_8_11.qb)={0*vdd}
.ic v(xarray.xcell_8_12.q)={1*vdd} v(xarray.xcell_8_12.qb)={0*vdd}
.ic v(xarray.xcell_8_13.q)={0*vdd} v(xarray.xcell_8_13.qb)={1*vdd}
.ic v(xarray.xcell_8_14.q)={0*vdd} v(xarray.xcell_8_14.qb)={1*vdd}
.ic v(xarray.xcell_8_15.q)={1*vdd} v(xarray.xcell_8_15.qb)={0*vdd}
.ic v(xarray.xcell_9_0.q)={1*vdd} v(xarray.xcell_9_0.qb)={0*vdd}
.ic v(xarray.xcell_9_1.q)={0*vdd} v(xarray.xcell_9_1.qb)={1*vdd}
.ic v(xarray.xcell_9_2.q)={1*vdd} v(xarray.xcell_9_2.qb)={0*vdd}
.ic v(xarray.xcell_9_3.q)={0*vdd} v(xarray.xcell_9_3.qb)={1*vdd}
.ic v(xarray.xcell_9_4.q)={0*vdd} v(xarray.xcell_9_4.qb)={1*vdd}
.ic v(xarray.xcell_9_5.q)={0*vdd} v(xarray.xcell_9_5.qb)={1*vdd}
.ic v(xarray.xcell_9_6.q)={1*vdd} v(xarray.xcell_9_6.qb)={0*vdd}
.ic v(xarray.xcell_9_7.q)={1*vdd} v(xarray.xcell_9_7.qb)={0*vdd}
.ic v(xarray.xcell_9_8.q)={1*vdd} v(xarray.xcell_9_8.qb)={0*vdd}
.ic v(xarray.xcell_9_9.q)={1*vdd} v(xarray.xcell_9_9.qb)={0*vdd}
.ic v(xarray.xcell_9_10.q)={0*vdd} v(xarray.xcell_9_10.qb)={1*vdd}
.ic v(xarray.xcell_9_11.q)={0*vdd} v(xarray.xcell_9_11.qb)={1*vdd}
.ic v(xarray.xcell_9_12.q)={1*vdd} v(xarray.xcell_9_12.qb)={0*vdd}
.ic v(xarray.xcell_9_13.q)={1*vdd} v(xarray.xcell_9_13.qb)={0*vdd}
.ic v(xarray.xcell_9_14.q)={0*vdd} v(xarray.xcell_9_14.qb)={1*vdd}
.ic v(xarray.xcell_9_15.q)={0*vdd} v(xarray.xcell_9_15.qb)={1*vdd}
.ic v(xarray.xcell_10_0.q)={0*vdd} v(xarray.xcell_10_0.qb)={1*vdd}
.ic v(xarray.xcell_10_1.q)={0*vdd} v(xarray.xcell_10_1.qb)={1*vdd}
.ic v(xarray.xcell_10_2.q)={1*vdd} v(xarray.xcell_10_2.qb)={0*vdd}
.ic v(xarray.xcell_10_3.q)={1*vdd} v(xarray.xcell_10_3.qb)={0*vdd}
.ic v(xarray.xcell_10_4.q)={1*vdd} v(xarray.xcell_10_4.qb)={0*vdd}
.ic v(xarray.xcell_10_5.q)={0*vdd} v(xarray.xcell_10_5.qb)={1*vdd}
.ic v(xarray.xcell_10_6.q)={0*vdd} v(xarray.xcell_10_6.qb)={1*vdd}
.ic v(xarray.xcell_10_7.q)={0*vdd} v(xarray.xcell_10_7.qb)={1*vdd}
.ic v(xarray.xcell_10_8.q)={0*vdd} v(xarray.xcell_10_8.qb)={1*vdd}
.ic v(xarray.xcell_10_9.q)={0*vdd} v(xarray.xcell_10_9.qb)={1*vdd}
.ic v(xarray.xcell_10_10.q)={0*vdd} v(xarray.xcell_10_10.qb)={1*vdd}
.ic v(xarray.xcell_10_11.q)={0*vdd} v(xarray.xcell_10_11.qb)={1*vdd}
.ic v(xarray.xcell_10_12.q)={1*vdd} v(xarray.xcell_10_12.qb)={0*vdd}
.ic v(xarray.xcell_10_13.q)={1*vdd} v(xarray.xcell_10_13.qb)={0*vdd}
.ic v(xarray.xcell_10_14.q)={1*vdd} v(xarray.xcell_10_14.qb)={0*vdd}
.ic v(xarray.xcell_10_15.q)={0*vdd} v(xarray.xcell_10_15.qb)={1*vdd}
.ic v(xarray.xcell_11_0.q)={1*vdd} v(xarray.xcell_11_0.qb)={0*vdd}
.ic v(xarray.xcell_11_1.q)={1*vdd} v(xarray.xcell_11_1.qb)={0*vdd}
.ic v(xarray.xcell_11_2.q)={0*vdd} v(xarray.xcell_11_2.qb)={1*vdd}
.ic v(xarray.xcell_11_3.q)={1*vdd} v(xarray.xcell_11_3.qb)={0*vdd}
.ic v(xarray.xcell_11_4.q)={1*vdd} v(xarray.xcell_11_4.qb)={0*vdd}
.ic v(xarray.xcell_11_5.q)={1*vdd} v(xarray.xcell_11_5.qb)={0*vdd}
.ic v(xarray.xcell_11_6.q)={0*vdd} v(xarray.xcell_11_6.qb)={1*vdd}
.ic v(xarray.xcell_11_7.q)={0*vdd} v(xarray.xcell_11_7.qb)={1*vdd}
.ic v(xarray.xcell_11_8.q)={0*vdd} v(xarray.xcell_11_8.qb)={1*vdd}
.ic v(xarray.xcell_11_9.q)={0*vdd} v(xarray.xcell_11_9.qb)={1*vdd}
.ic v(xarray.xcell_11_10.q)={1*vdd} v(xarray.xcell_11_10.qb)={0*vdd}
.ic v(xarray.xcell_11_11.q)={0*vdd} v(xarray.xcell_11_11.qb)={1*vdd}
.ic v(xarray.xcell_11_12.q)={0*vdd} v(xarray.xcell_11_12.qb)={1*vdd}
.ic v(xarray.xcell_11_13.q)={0*vdd} v(xarray.xcell_11_13.qb)={1*vdd}
.ic v(xarray.xcell_11_14.q)={1*vdd} v(xarray.xcell_11_14.qb)={0*vdd}
.ic v(xarray.xcell_11_15.q)={1*vdd} v(xarray.xcell_11_15.qb)={0*vdd}
.ic v(xarray.xcell_12_0.q)={0*vdd} v(xarray.xcell_12_0.qb)={1*vdd}
.ic v(xarray.xcell_12_1.q)={1*vdd} v(xarray.xcell_12_1.qb)={0*vdd}
.ic v(xarray.xcell_12_2.q)={1*vdd} v(xarray.xcell_12_2.qb)={0*vdd}
.ic v(xarray.xcell_12_3.q)={1*vdd} v(xarray.xcell_12_3.qb)={0*vdd}
.ic v(xarray.xcell_12_4.q)={0*vdd} v(xarray.xcell_12_4.qb)={1*vdd}
.ic v(xarray.xcell_12_5.q)={1*vdd} v(xarray.xcell_12_5.qb)={0*vdd}
.ic v(xarray.xcell_12_6.q)={0*vdd} v(xarray.xcell_12_6.qb)={1*vdd}
.ic v(xarray.xcell_12_7.q)={0*vdd} v(xarray.xcell_12_7.qb)={1*vdd}
.ic v(xarray.xcell_12_8.q)={1*vdd} v(xarray.xcell_12_8.qb)={0*vdd}
.ic v(xarray.xcell_12_9.q)={1*vdd} v(xarray.xcell_12_9.qb)={0*vdd}
.ic v(xarray.xcell_12_10.q)={0*vdd} v(xarray.xcell_12_10.qb)={1*vdd}
.ic v(xarray.xcell_12_11.q)={0*vdd} v(xarray.xcell_12_11.qb)={1*vdd}
.ic v(xarray.xcell_12_12.q)={0*vdd} v(xarray.xcell_12_12.qb)={1*vdd}
.ic v(xarray.xcell_12_13.q)={0*vdd} v(xarray.xcell_12_13.qb)={1*vdd}
.ic v(xarray.xcell_12_14.q)={0*vdd} v(xarray.xcell_12_14.qb)={1*vdd}
.ic v(xarray.xcell_12_15.q)={0*vdd} v(xarray.xcell_12_15.qb)={1*vdd}
.ic v(xarray.xcell_13_0.q)={0*vdd} v(xarray.xcell_13_0.qb)={1*vdd}
.ic v(xarray.xcell_13_1.q)={0*vdd} v(xarray.xcell_13_1.qb)={1*vdd}
.ic v(xarray.xcell_13_2.q)={0*vdd} v(xarray.xcell_13_2.qb)={1*vdd}
.ic v(xarray.xcell_13_3.q)={0*vdd} v(xarray.xcell_13_3.qb)={1*vdd}
.ic v(xarray.xcell_13_4.q)={1*vdd} v(xarray.xcell_13_4.qb)={0*vdd}
.ic v(xarray.xcell_13_5.q)={0*vdd} v(xarray.xcell_13_5.qb)={1*vdd}
.ic v(xarray.xcell_13_6.q)={0*vdd} v(xarray.xcell_13_6.qb)={1*vdd}
.ic v(xarray.xcell_13_7.q)={0*vdd} v(xarray.xcell_13_7.qb)={1*vdd}
.ic v(xarray.xcell_13_8.q)={0*vdd} v(xarray.xcell_13_8.qb)={1*vdd}
.ic v(xarray.xcell_13_9.q)={1*vdd} v(xarray.xcell_13_9.qb)={0*vdd}
.ic v(xarray.xcell_13_10.q)={1*vdd} v(xarray.xcell_13_10.qb)={0*vdd}
.ic v(xarray.xcell_13_11.q)={1*vdd} v(xarray.xcell_13_11.qb)={0*vdd}
.ic v(xarray.xcell_13_12.q)={1*vdd} v(xarray.xcell_13_12.qb)={0*vdd}
.ic v(xarray.xcell_13_13.q)={1*vdd} v(xarray.xcell_13_13.qb)={0*vdd}
.ic v(xarray.xcell_13_14.q)={0*vdd} v(xarray.xcell_13_14.qb)={1*vdd}
.ic v(xarray.xcell_13_15.q)={0*vdd} v(xarray.xcell_13_15.qb)={1*vdd}
.ic v(xarray.xcell_14_0.q)={1*vdd} v(xarray.xcell_14_0.qb)={0*vdd}
.ic v(xarray.xcell_14_1.q)={0*vdd} v(xarray.xcell_14_1.qb)={1*vdd}
.ic v(xarray.xcell_14_2.q)={1*vdd} v(xarray.xcell_14_2.qb)={0*vdd}
.ic v(xarray.xcell_14_3.q)={1*vdd} v(xarray.xcell_14_3.qb)={0*vdd}
.ic v(xarray.xcell_14_4.q)={1*vdd} v(xarray.xcell_14_4.qb)={0*vdd}
.ic v(xarray.xcell_14_5.q)={0*vdd} v(xarray.xcell_14_5.qb)={1*vdd}
.ic v(xarray.xcell_14_6.q)={0*vdd} v(xarray.xcell_14_6.qb)={1*vdd}
.ic v(xarray.xcell_14_7.q)={1*vdd} v(xarray.xcell_14_7.qb)={0*vdd}
.ic v(xarray.xcell_14_8.q)={1*vdd} v(xarray.xcell_14_8.qb)={0*vdd}
.ic v(xarray.xcell_14_9.q)={0*vdd} v(xarray.xcell_14_9.qb)={1*vdd}
.ic v(xarray.xcell_14_10.q)={0*vdd} v(xarray.xcell_14_10.qb)={1*vdd}
.ic v(xarray.xcell_14_11.q)={1*vdd} v(xarray.xcell_14_11.qb)={0*vdd}
.ic v(xarray.xcell_14_12.q)={0*vdd} v(xarray.xcell_14_12.qb)={1*vdd}
.ic v(xarray.xcell_14_13.q)={1*vdd} v(xarray.xcell_14_13.qb)={0*vdd}
.ic v(xarray.xcell_14_14.q)={1*vdd} v(xarray.xcell_14_14.qb)={0*vdd}
.ic v(xarray.xcell_14_15.q)={1*vdd} v(xarray.xcell_14_15.qb)={0*vdd}
.ic v(xarray.xcell_15_0.q)={1*vdd} v(xarray.xcell_15_0.qb)={0*vdd}
.ic v(xarray.xcell_15_1.q)={0*vdd} v(xarray.xcell_15_1.qb)={1*vdd}
.ic v(xarray.xcell_15_2.q)={0*vdd} v(xarray.xcell_15_2.qb)={1*vdd}
.ic v(xarray.xcell_15_3.q)={0*vdd} v(xarray.xcell_15_3.qb)={1*vdd}
.ic v(xarray.xcell_15_4.q)={1*vdd} v(xarray.xcell_15_4.qb)={0*vdd}
.ic v(xarray.xcell_15_5.q)={1*vdd} v(xarray.xcell_15_5.qb)={0*vdd}
.ic v(xarray.xcell_15_6.q)={0*vdd} v(xarray.xcell_15_6.qb)={1*vdd}
.ic v(xarray.xcell_15_7.q)={1*vdd} v(xarray.xcell_15_7.qb)={0*vdd}
.ic v(xarray.xcell_15_8.q)={1*vdd} v(xarray.xcell_15_8.qb)={0*vdd}
.ic v(xarray.xcell_15_9.q)={0*vdd} v(xarray.xcell_15_9.qb)={1*vdd}
.ic v(xarray.xcell_15_10.q)={1*vdd} v(xarray.xcell_15_10.qb)={0*vdd}
.ic v(xarray.xcell_15_11.q)={1*vdd} v(xarray.xcell_15_11.qb)={0*vdd}
.ic v(xarray.xcell_15_12.q)={0*vdd} v(xarray.xcell_15_12.qb)={1*vdd}
.ic v(xarray.xcell_15_13.q)={1*vdd} v(xarray.xcell_15_13.qb)={0*vdd}
.ic v(xarray.xcell_15_14.q)={0*vdd} v(xarray.xcell_15_14.qb)={1*vdd}
.ic v(xarray.xcell_15_15.q)={0*vdd} v(xarray.xcell_15_15.qb)={1*vdd}
.ic v(xdut.xsense0.latch)={0*vdd} v(xdut.xsense0.latchb)={1*vdd}
.ic v(xdut.xsense1.latch)={0*vdd} v(xdut.xsense1.latchb)={1*vdd}
.ic v(xdut.xsense2.latch)={0*vdd} v(xdut.xsense2.latchb)={1*vdd}
.ic v(xdut.xsense3.latch)={0*vdd} v(xdut.xsense3.latchb)={1*vdd}
.ic v(xdut.xsense4.latch)={0*vdd} v(xdut.xsense4.latchb)={1*vdd}
.ic v(xdut.xsense5.latch)={0*vdd} v(xdut.xsense5.latchb)={1*vdd}
.ic v(xdut.xsense6.latch)={0*vdd} v(xdut.xsense6.latchb)={1*vdd}
.ic v(xdut.xsense7.latch)={0*vdd} v(xdut.xsense7.latchb)={1*vdd}
.ic v(xdut.xsense8.latch)={0*vdd} v(xdut.xsense8.latchb)={1*vdd}
.ic v(xdut.xsense9.latch)={0*vdd} v(xdut.xsense9.latchb)={1*vdd}
.ic v(xdut.xsense10.latch)={0*vdd} v(xdut.xsense10.latchb)={1*vdd}
.ic v(xdut.xsense11.latch)={0*vdd} v(xdut.xsense11.latchb)={1*vdd}
.ic v(xdut.xsense12.latch)={0*vdd} v(xdut.xsense12.latchb)={1*vdd}
.ic v(xdut.xsense13.latch)={0*vdd} v(xdut.xsense13.latchb)={1*vdd}
.ic v(xdut.xsense14.latch)={0*vdd} v(xdut.xsense14.latchb)={1*vdd}
.ic v(xdut.xsense15.latch)={0*vdd} v(xdut.xsense15.latchb)={1*vdd}
.ic v(xdut.xdata.xld0.x)={0*vdd} v(xdut.xdata.dl0b)={1*vdd}
.ic v(xdut.xdata.xld1.x)={0*vdd} v(xdut.xdata.dl1b)={1*vdd}
.ic v(xdut.xdata.xld2.x)={0*vdd} v(xdut.xdata.dl2b)={1*vdd}
.ic v(xdut.xdata.xld3.x)={0*vdd} v(xdut.xdata.dl3b)={1*vdd}
.ic v(xdut.xdata.xld4.x)={0*vdd} v(xdut.xdata.dl4b)={1*vdd}
.ic v(xdut.xdata.xld5.x)={0*vdd} v(xdut.xdata.dl5b)={1*vdd}
.ic v(xdut.xdata.xld6.x)={0*vdd} v(xdut.xdata.dl6b)={1*vdd}
.ic v(xdut.xdata.xld7.x)={0*vdd} v(xdut.xdata.dl7b)={1*vdd}
.ic v(xdut.xdata.xld8.x)={0*vdd} v(xdut.xdata.dl8b)={1*vdd}
.ic v(xdut.xdata.xld9.x)={0*vdd} v(xdut.xdata.dl9b)={1*vdd}
.ic v(xdut.xdata.xld10.x)={0*vdd} v(xdut.xdata.dl10b)={1*vdd}
.ic v(xdut.xdata.xld11.x)={0*vdd} v(xdut.xdata.dl11b)={1*vdd}
.ic v(xdut.xdata.xld12.x)={0*vdd} v(xdut.xdata.dl12b)={1*vdd}
.ic v(xdut.xdata.xld13.x)={0*vdd} v(xdut.xdata.dl13b)={1*vdd}
.ic v(xdut.xdata.xld14.x)={0*vdd} v(xdut.xdata.dl14b)={1*vdd}
.ic v(xdut.xdata.xld15.x)={0*vdd} v(xdut.xdata.dl15b)={1*vdd}
.param cycles=19
