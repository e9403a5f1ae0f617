* Input sources of image.case: typed out by tb/stimulus.py; do not edit
vstim_re stim_re 0 pwl(0 {0*vdd} {16.5*tclk+thold} {0*vdd} {16.5*tclk+thold+tedge} {1*vdd} {32.5*tclk+thold} {1*vdd} {32.5*tclk+thold+tedge} {0*vdd})
xbuf_re RE stim_re vbench 0 sg13g2_buf_2
vstim_we stim_we 0 pwl(0 {0*vdd} {0.5*tclk+thold} {0*vdd} {0.5*tclk+thold+tedge} {1*vdd} {16.5*tclk+thold} {1*vdd} {16.5*tclk+thold+tedge} {0*vdd})
xbuf_we WE stim_we vbench 0 sg13g2_buf_2
vstim_a0 stim_a0 0 pwl(0 {0*vdd} {1.5*tclk+thold} {0*vdd} {1.5*tclk+thold+tedge} {1*vdd} {2.5*tclk+thold} {1*vdd} {2.5*tclk+thold+tedge} {0*vdd} {3.5*tclk+thold} {0*vdd} {3.5*tclk+thold+tedge} {1*vdd} {4.5*tclk+thold} {1*vdd} {4.5*tclk+thold+tedge} {0*vdd} {5.5*tclk+thold} {0*vdd} {5.5*tclk+thold+tedge} {1*vdd} {6.5*tclk+thold} {1*vdd} {6.5*tclk+thold+tedge} {0*vdd} {7.5*tclk+thold} {0*vdd} {7.5*tclk+thold+tedge} {1*vdd} {8.5*tclk+thold} {1*vdd} {8.5*tclk+thold+tedge} {0*vdd} {9.5*tclk+thold} {0*vdd} {9.5*tclk+thold+tedge} {1*vdd} {10.5*tclk+thold} {1*vdd} {10.5*tclk+thold+tedge} {0*vdd} {11.5*tclk+thold} {0*vdd} {11.5*tclk+thold+tedge} {1*vdd} {12.5*tclk+thold} {1*vdd} {12.5*tclk+thold+tedge} {0*vdd} {13.5*tclk+thold} {0*vdd} {13.5*tclk+thold+tedge} {1*vdd} {14.5*tclk+thold} {1*vdd} {14.5*tclk+thold+tedge} {0*vdd} {15.5*tclk+thold} {0*vdd} {15.5*tclk+thold+tedge} {1*vdd} {16.5*tclk+thold} {1*vdd} {16.5*tclk+thold+tedge} {0*vdd} {17.5*tclk+thold} {0*vdd} {17.5*tclk+thold+tedge} {1*vdd} {18.5*tclk+thold} {1*vdd} {18.5*tclk+thold+tedge} {0*vdd} {19.5*tclk+thold} {0*vdd} {19.5*tclk+thold+tedge} {1*vdd} {20.5*tclk+thold} {1*vdd} {20.5*tclk+thold+tedge} {0*vdd} {21.5*tclk+thold} {0*vdd} {21.5*tclk+thold+tedge} {1*vdd} {22.5*tclk+thold} {1*vdd} {22.5*tclk+thold+tedge} {0*vdd} {23.5*tclk+thold} {0*vdd} {23.5*tclk+thold+tedge} {1*vdd} {24.5*tclk+thold} {1*vdd} {24.5*tclk+thold+tedge} {0*vdd} {25.5*tclk+thold} {0*vdd} {25.5*tclk+thold+tedge} {1*vdd} {26.5*tclk+thold} {1*vdd} {26.5*tclk+thold+tedge} {0*vdd} {27.5*tclk+thold} {0*vdd} {27.5*tclk+thold+tedge} {1*vdd} {28.5*tclk+thold} {1*vdd} {28.5*tclk+thold+tedge} {0*vdd} {29.5*tclk+thold} {0*vdd} {29.5*tclk+thold+tedge} {1*vdd} {30.5*tclk+thold} {1*vdd} {30.5*tclk+thold+tedge} {0*vdd} {31.5*tclk+thold} {0*vdd} {31.5*tclk+thold+tedge} {1*vdd} {32.5*tclk+thold} {1*vdd} {32.5*tclk+thold+tedge} {0*vdd})
xbuf_a0 A0 stim_a0 vbench 0 sg13g2_buf_2
vstim_a1 stim_a1 0 pwl(0 {0*vdd} {2.5*tclk+thold} {0*vdd} {2.5*tclk+thold+tedge} {1*vdd} {4.5*tclk+thold} {1*vdd} {4.5*tclk+thold+tedge} {0*vdd} {6.5*tclk+thold} {0*vdd} {6.5*tclk+thold+tedge} {1*vdd} {8.5*tclk+thold} {1*vdd} {8.5*tclk+thold+tedge} {0*vdd} {10.5*tclk+thold} {0*vdd} {10.5*tclk+thold+tedge} {1*vdd} {12.5*tclk+thold} {1*vdd} {12.5*tclk+thold+tedge} {0*vdd} {14.5*tclk+thold} {0*vdd} {14.5*tclk+thold+tedge} {1*vdd} {16.5*tclk+thold} {1*vdd} {16.5*tclk+thold+tedge} {0*vdd} {18.5*tclk+thold} {0*vdd} {18.5*tclk+thold+tedge} {1*vdd} {20.5*tclk+thold} {1*vdd} {20.5*tclk+thold+tedge} {0*vdd} {22.5*tclk+thold} {0*vdd} {22.5*tclk+thold+tedge} {1*vdd} {24.5*tclk+thold} {1*vdd} {24.5*tclk+thold+tedge} {0*vdd} {26.5*tclk+thold} {0*vdd} {26.5*tclk+thold+tedge} {1*vdd} {28.5*tclk+thold} {1*vdd} {28.5*tclk+thold+tedge} {0*vdd} {30.5*tclk+thold} {0*vdd} {30.5*tclk+thold+tedge} {1*vdd} {32.5*tclk+thold} {1*vdd} {32.5*tclk+thold+tedge} {0*vdd})
xbuf_a1 A1 stim_a1 vbench 0 sg13g2_buf_2
vstim_a2 stim_a2 0 pwl(0 {0*vdd} {4.5*tclk+thold} {0*vdd} {4.5*tclk+thold+tedge} {1*vdd} {8.5*tclk+thold} {1*vdd} {8.5*tclk+thold+tedge} {0*vdd} {12.5*tclk+thold} {0*vdd} {12.5*tclk+thold+tedge} {1*vdd} {16.5*tclk+thold} {1*vdd} {16.5*tclk+thold+tedge} {0*vdd} {20.5*tclk+thold} {0*vdd} {20.5*tclk+thold+tedge} {1*vdd} {24.5*tclk+thold} {1*vdd} {24.5*tclk+thold+tedge} {0*vdd} {28.5*tclk+thold} {0*vdd} {28.5*tclk+thold+tedge} {1*vdd} {32.5*tclk+thold} {1*vdd} {32.5*tclk+thold+tedge} {0*vdd})
xbuf_a2 A2 stim_a2 vbench 0 sg13g2_buf_2
vstim_a3 stim_a3 0 pwl(0 {0*vdd} {8.5*tclk+thold} {0*vdd} {8.5*tclk+thold+tedge} {1*vdd} {16.5*tclk+thold} {1*vdd} {16.5*tclk+thold+tedge} {0*vdd} {24.5*tclk+thold} {0*vdd} {24.5*tclk+thold+tedge} {1*vdd} {32.5*tclk+thold} {1*vdd} {32.5*tclk+thold+tedge} {0*vdd})
xbuf_a3 A3 stim_a3 vbench 0 sg13g2_buf_2
vstim_din0 stim_din0 0 pwl(0 {0*vdd} {0.5*tclk+thold} {0*vdd} {0.5*tclk+thold+tedge} {1*vdd} {2.5*tclk+thold} {1*vdd} {2.5*tclk+thold+tedge} {0*vdd} {3.5*tclk+thold} {0*vdd} {3.5*tclk+thold+tedge} {1*vdd} {6.5*tclk+thold} {1*vdd} {6.5*tclk+thold+tedge} {0*vdd} {7.5*tclk+thold} {0*vdd} {7.5*tclk+thold+tedge} {1*vdd} {10.5*tclk+thold} {1*vdd} {10.5*tclk+thold+tedge} {0*vdd} {11.5*tclk+thold} {0*vdd} {11.5*tclk+thold+tedge} {1*vdd} {14.5*tclk+thold} {1*vdd} {14.5*tclk+thold+tedge} {0*vdd} {15.5*tclk+thold} {0*vdd} {15.5*tclk+thold+tedge} {1*vdd})
xbuf_din0 DIN0 stim_din0 vbench 0 sg13g2_buf_2
vstim_din1 stim_din1 0 pwl(0 {0*vdd} {2.5*tclk+thold} {0*vdd} {2.5*tclk+thold+tedge} {1*vdd} {4.5*tclk+thold} {1*vdd} {4.5*tclk+thold+tedge} {0*vdd} {6.5*tclk+thold} {0*vdd} {6.5*tclk+thold+tedge} {1*vdd} {8.5*tclk+thold} {1*vdd} {8.5*tclk+thold+tedge} {0*vdd} {10.5*tclk+thold} {0*vdd} {10.5*tclk+thold+tedge} {1*vdd} {12.5*tclk+thold} {1*vdd} {12.5*tclk+thold+tedge} {0*vdd} {14.5*tclk+thold} {0*vdd} {14.5*tclk+thold+tedge} {1*vdd})
xbuf_din1 DIN1 stim_din1 vbench 0 sg13g2_buf_2
vstim_din2 stim_din2 0 pwl(0 {0*vdd} {0.5*tclk+thold} {0*vdd} {0.5*tclk+thold+tedge} {1*vdd} {1.5*tclk+thold} {1*vdd} {1.5*tclk+thold+tedge} {0*vdd} {4.5*tclk+thold} {0*vdd} {4.5*tclk+thold+tedge} {1*vdd} {6.5*tclk+thold} {1*vdd} {6.5*tclk+thold+tedge} {0*vdd} {7.5*tclk+thold} {0*vdd} {7.5*tclk+thold+tedge} {1*vdd} {9.5*tclk+thold} {1*vdd} {9.5*tclk+thold+tedge} {0*vdd} {12.5*tclk+thold} {0*vdd} {12.5*tclk+thold+tedge} {1*vdd} {14.5*tclk+thold} {1*vdd} {14.5*tclk+thold+tedge} {0*vdd} {15.5*tclk+thold} {0*vdd} {15.5*tclk+thold+tedge} {1*vdd})
xbuf_din2 DIN2 stim_din2 vbench 0 sg13g2_buf_2
vstim_din3 stim_din3 0 pwl(0 {0*vdd} {2.5*tclk+thold} {0*vdd} {2.5*tclk+thold+tedge} {1*vdd} {3.5*tclk+thold} {1*vdd} {3.5*tclk+thold+tedge} {0*vdd} {6.5*tclk+thold} {0*vdd} {6.5*tclk+thold+tedge} {1*vdd} {7.5*tclk+thold} {1*vdd} {7.5*tclk+thold+tedge} {0*vdd} {9.5*tclk+thold} {0*vdd} {9.5*tclk+thold+tedge} {1*vdd} {12.5*tclk+thold} {1*vdd} {12.5*tclk+thold+tedge} {0*vdd} {13.5*tclk+thold} {0*vdd} {13.5*tclk+thold+tedge} {1*vdd})
xbuf_din3 DIN3 stim_din3 vbench 0 sg13g2_buf_2
vstim_din4 stim_din4 0 pwl(0 {0*vdd} {0.5*tclk+thold} {0*vdd} {0.5*tclk+thold+tedge} {1*vdd} {2.5*tclk+thold} {1*vdd} {2.5*tclk+thold+tedge} {0*vdd} {3.5*tclk+thold} {0*vdd} {3.5*tclk+thold+tedge} {1*vdd} {6.5*tclk+thold} {1*vdd} {6.5*tclk+thold+tedge} {0*vdd} {7.5*tclk+thold} {0*vdd} {7.5*tclk+thold+tedge} {1*vdd} {10.5*tclk+thold} {1*vdd} {10.5*tclk+thold+tedge} {0*vdd} {11.5*tclk+thold} {0*vdd} {11.5*tclk+thold+tedge} {1*vdd} {14.5*tclk+thold} {1*vdd} {14.5*tclk+thold+tedge} {0*vdd} {15.5*tclk+thold} {0*vdd} {15.5*tclk+thold+tedge} {1*vdd})
xbuf_din4 DIN4 stim_din4 vbench 0 sg13g2_buf_2
vstim_din5 stim_din5 0 pwl(0 {0*vdd} {1.5*tclk+thold} {0*vdd} {1.5*tclk+thold+tedge} {1*vdd} {4.5*tclk+thold} {1*vdd} {4.5*tclk+thold+tedge} {0*vdd} {5.5*tclk+thold} {0*vdd} {5.5*tclk+thold+tedge} {1*vdd} {8.5*tclk+thold} {1*vdd} {8.5*tclk+thold+tedge} {0*vdd} {9.5*tclk+thold} {0*vdd} {9.5*tclk+thold+tedge} {1*vdd} {12.5*tclk+thold} {1*vdd} {12.5*tclk+thold+tedge} {0*vdd} {13.5*tclk+thold} {0*vdd} {13.5*tclk+thold+tedge} {1*vdd})
xbuf_din5 DIN5 stim_din5 vbench 0 sg13g2_buf_2
vstim_din6 stim_din6 0 pwl(0 {0*vdd} {0.5*tclk+thold} {0*vdd} {0.5*tclk+thold+tedge} {1*vdd} {2.5*tclk+thold} {1*vdd} {2.5*tclk+thold+tedge} {0*vdd} {3.5*tclk+thold} {0*vdd} {3.5*tclk+thold+tedge} {1*vdd} {6.5*tclk+thold} {1*vdd} {6.5*tclk+thold+tedge} {0*vdd} {7.5*tclk+thold} {0*vdd} {7.5*tclk+thold+tedge} {1*vdd} {10.5*tclk+thold} {1*vdd} {10.5*tclk+thold+tedge} {0*vdd} {11.5*tclk+thold} {0*vdd} {11.5*tclk+thold+tedge} {1*vdd} {14.5*tclk+thold} {1*vdd} {14.5*tclk+thold+tedge} {0*vdd} {15.5*tclk+thold} {0*vdd} {15.5*tclk+thold+tedge} {1*vdd})
xbuf_din6 DIN6 stim_din6 vbench 0 sg13g2_buf_2
vstim_din7 stim_din7 0 pwl(0 {0*vdd} {2.5*tclk+thold} {0*vdd} {2.5*tclk+thold+tedge} {1*vdd} {3.5*tclk+thold} {1*vdd} {3.5*tclk+thold+tedge} {0*vdd} {6.5*tclk+thold} {0*vdd} {6.5*tclk+thold+tedge} {1*vdd} {7.5*tclk+thold} {1*vdd} {7.5*tclk+thold+tedge} {0*vdd} {10.5*tclk+thold} {0*vdd} {10.5*tclk+thold+tedge} {1*vdd} {11.5*tclk+thold} {1*vdd} {11.5*tclk+thold+tedge} {0*vdd} {14.5*tclk+thold} {0*vdd} {14.5*tclk+thold+tedge} {1*vdd} {15.5*tclk+thold} {1*vdd} {15.5*tclk+thold+tedge} {0*vdd})
xbuf_din7 DIN7 stim_din7 vbench 0 sg13g2_buf_2
vstim_din8 stim_din8 0 pwl(0 {0*vdd} {2.5*tclk+thold} {0*vdd} {2.5*tclk+thold+tedge} {1*vdd} {3.5*tclk+thold} {1*vdd} {3.5*tclk+thold+tedge} {0*vdd} {6.5*tclk+thold} {0*vdd} {6.5*tclk+thold+tedge} {1*vdd} {7.5*tclk+thold} {1*vdd} {7.5*tclk+thold+tedge} {0*vdd} {10.5*tclk+thold} {0*vdd} {10.5*tclk+thold+tedge} {1*vdd} {11.5*tclk+thold} {1*vdd} {11.5*tclk+thold+tedge} {0*vdd} {14.5*tclk+thold} {0*vdd} {14.5*tclk+thold+tedge} {1*vdd} {15.5*tclk+thold} {1*vdd} {15.5*tclk+thold+tedge} {0*vdd})
xbuf_din8 DIN8 stim_din8 vbench 0 sg13g2_buf_2
vstim_din9 stim_din9 0 pwl(0 {0*vdd} {0.5*tclk+thold} {0*vdd} {0.5*tclk+thold+tedge} {1*vdd} {1.5*tclk+thold} {1*vdd} {1.5*tclk+thold+tedge} {0*vdd} {3.5*tclk+thold} {0*vdd} {3.5*tclk+thold+tedge} {1*vdd} {5.5*tclk+thold} {1*vdd} {5.5*tclk+thold+tedge} {0*vdd} {7.5*tclk+thold} {0*vdd} {7.5*tclk+thold+tedge} {1*vdd} {9.5*tclk+thold} {1*vdd} {9.5*tclk+thold+tedge} {0*vdd} {11.5*tclk+thold} {0*vdd} {11.5*tclk+thold+tedge} {1*vdd} {13.5*tclk+thold} {1*vdd} {13.5*tclk+thold+tedge} {0*vdd} {15.5*tclk+thold} {0*vdd} {15.5*tclk+thold+tedge} {1*vdd})
xbuf_din9 DIN9 stim_din9 vbench 0 sg13g2_buf_2
vstim_din10 stim_din10 0 pwl(0 {0*vdd} {1.5*tclk+thold} {0*vdd} {1.5*tclk+thold+tedge} {1*vdd} {4.5*tclk+thold} {1*vdd} {4.5*tclk+thold+tedge} {0*vdd} {6.5*tclk+thold} {0*vdd} {6.5*tclk+thold+tedge} {1*vdd} {7.5*tclk+thold} {1*vdd} {7.5*tclk+thold+tedge} {0*vdd} {9.5*tclk+thold} {0*vdd} {9.5*tclk+thold+tedge} {1*vdd} {12.5*tclk+thold} {1*vdd} {12.5*tclk+thold+tedge} {0*vdd} {14.5*tclk+thold} {0*vdd} {14.5*tclk+thold+tedge} {1*vdd} {15.5*tclk+thold} {1*vdd} {15.5*tclk+thold+tedge} {0*vdd})
xbuf_din10 DIN10 stim_din10 vbench 0 sg13g2_buf_2
vstim_din11 stim_din11 0 pwl(0 {0*vdd} {0.5*tclk+thold} {0*vdd} {0.5*tclk+thold+tedge} {1*vdd} {1.5*tclk+thold} {1*vdd} {1.5*tclk+thold+tedge} {0*vdd} {4.5*tclk+thold} {0*vdd} {4.5*tclk+thold+tedge} {1*vdd} {6.5*tclk+thold} {1*vdd} {6.5*tclk+thold+tedge} {0*vdd} {7.5*tclk+thold} {0*vdd} {7.5*tclk+thold+tedge} {1*vdd} {10.5*tclk+thold} {1*vdd} {10.5*tclk+thold+tedge} {0*vdd} {11.5*tclk+thold} {0*vdd} {11.5*tclk+thold+tedge} {1*vdd} {13.5*tclk+thold} {1*vdd} {13.5*tclk+thold+tedge} {0*vdd})
xbuf_din11 DIN11 stim_din11 vbench 0 sg13g2_buf_2
vstim_din12 stim_din12 0 pwl(0 {0*vdd} {1.5*tclk+thold} {0*vdd} {1.5*tclk+thold+tedge} {1*vdd} {4.5*tclk+thold} {1*vdd} {4.5*tclk+thold+tedge} {0*vdd} {5.5*tclk+thold} {0*vdd} {5.5*tclk+thold+tedge} {1*vdd} {8.5*tclk+thold} {1*vdd} {8.5*tclk+thold+tedge} {0*vdd} {9.5*tclk+thold} {0*vdd} {9.5*tclk+thold+tedge} {1*vdd} {12.5*tclk+thold} {1*vdd} {12.5*tclk+thold+tedge} {0*vdd} {14.5*tclk+thold} {0*vdd} {14.5*tclk+thold+tedge} {1*vdd} {15.5*tclk+thold} {1*vdd} {15.5*tclk+thold+tedge} {0*vdd})
xbuf_din12 DIN12 stim_din12 vbench 0 sg13g2_buf_2
vstim_din13 stim_din13 0 pwl(0 {0*vdd} {0.5*tclk+thold} {0*vdd} {0.5*tclk+thold+tedge} {1*vdd} {2.5*tclk+thold} {1*vdd} {2.5*tclk+thold+tedge} {0*vdd} {3.5*tclk+thold} {0*vdd} {3.5*tclk+thold+tedge} {1*vdd} {6.5*tclk+thold} {1*vdd} {6.5*tclk+thold+tedge} {0*vdd} {7.5*tclk+thold} {0*vdd} {7.5*tclk+thold+tedge} {1*vdd} {10.5*tclk+thold} {1*vdd} {10.5*tclk+thold+tedge} {0*vdd} {11.5*tclk+thold} {0*vdd} {11.5*tclk+thold+tedge} {1*vdd} {13.5*tclk+thold} {1*vdd} {13.5*tclk+thold+tedge} {0*vdd})
xbuf_din13 DIN13 stim_din13 vbench 0 sg13g2_buf_2
vstim_din14 stim_din14 0 pwl(0 {0*vdd} {1.5*tclk+thold} {0*vdd} {1.5*tclk+thold+tedge} {1*vdd} {4.5*tclk+thold} {1*vdd} {4.5*tclk+thold+tedge} {0*vdd} {5.5*tclk+thold} {0*vdd} {5.5*tclk+thold+tedge} {1*vdd} {8.5*tclk+thold} {1*vdd} {8.5*tclk+thold+tedge} {0*vdd} {9.5*tclk+thold} {0*vdd} {9.5*tclk+thold+tedge} {1*vdd} {12.5*tclk+thold} {1*vdd} {12.5*tclk+thold+tedge} {0*vdd} {14.5*tclk+thold} {0*vdd} {14.5*tclk+thold+tedge} {1*vdd} {15.5*tclk+thold} {1*vdd} {15.5*tclk+thold+tedge} {0*vdd})
xbuf_din14 DIN14 stim_din14 vbench 0 sg13g2_buf_2
vstim_din15 stim_din15 0 pwl(0 {0*vdd} {0.5*tclk+thold} {0*vdd} {0.5*tclk+thold+tedge} {1*vdd} {1.5*tclk+thold} {1*vdd} {1.5*tclk+thold+tedge} {0*vdd} {4.5*tclk+thold} {0*vdd} {4.5*tclk+thold+tedge} {1*vdd} {5.5*tclk+thold} {1*vdd} {5.5*tclk+thold+tedge} {0*vdd} {8.5*tclk+thold} {0*vdd} {8.5*tclk+thold+tedge} {1*vdd} {9.5*tclk+thold} {1*vdd} {9.5*tclk+thold+tedge} {0*vdd} {12.5*tclk+thold} {0*vdd} {12.5*tclk+thold+tedge} {1*vdd} {14.5*tclk+thold} {1*vdd} {14.5*tclk+thold+tedge} {0*vdd} {15.5*tclk+thold} {0*vdd} {15.5*tclk+thold+tedge} {1*vdd})
xbuf_din15 DIN15 stim_din15 vbench 0 sg13g2_buf_2
vstim_rst_n stim_rst_n 0 pwl(0 {0*vdd} {0.5*tclk+thold} {0*vdd} {0.5*tclk+thold+tedge} {1*vdd})
xbuf_rst_n RST_N stim_rst_n vbench 0 sg13g2_buf_2
vstim_nsel0 stim_nsel0 0 pwl(0 {1*vdd} {24.5*tclk+thold} {1*vdd} {24.5*tclk+thold+tedge} {0*vdd})
xbuf_nsel0 NSEL0 stim_nsel0 vbench 0 sg13g2_buf_2
vstim_nsel1 stim_nsel1 0 pwl(0 {0*vdd})
xbuf_nsel1 NSEL1 stim_nsel1 vbench 0 sg13g2_buf_2
vstim_nsel2 stim_nsel2 0 pwl(0 {0*vdd})
xbuf_nsel2 NSEL2 stim_nsel2 vbench 0 sg13g2_buf_2
.param cycles=35
