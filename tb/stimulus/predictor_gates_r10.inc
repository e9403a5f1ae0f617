* Typed out by `make stimulus` as `python3 tb/stimulus/stimulus.py tests/cases/predictor_gates_r10.case --pins predictor OUT`; do not edit. Input sources of predictor_gates_r10.case
vstim_rst_n stim_rst_n 0 pwl(0 {0*vdd} {0.5*tclk+thold} {0*vdd} {0.5*tclk+thold+tedge} {1*vdd})
xbuf_rst_n RST_N stim_rst_n vbench 0 sg13g2_buf_2
vstim_re stim_re 0 pwl(0 {0*vdd} {0.5*tclk+thold} {0*vdd} {0.5*tclk+thold+tedge} {1*vdd} {4.5*tclk+thold} {1*vdd} {4.5*tclk+thold+tedge} {0*vdd})
xbuf_re RE stim_re vbench 0 sg13g2_buf_2
vstim_we stim_we 0 pwl(0 {0*vdd})
xbuf_we WE stim_we vbench 0 sg13g2_buf_2
vstim_nsel0 stim_nsel0 0 pwl(0 {0*vdd})
xbuf_nsel0 NSEL0 stim_nsel0 vbench 0 sg13g2_buf_2
vstim_nsel1 stim_nsel1 0 pwl(0 {0*vdd})
xbuf_nsel1 NSEL1 stim_nsel1 vbench 0 sg13g2_buf_2
vstim_nsel2 stim_nsel2 0 pwl(0 {0*vdd})
xbuf_nsel2 NSEL2 stim_nsel2 vbench 0 sg13g2_buf_2
vstim_dout0 stim_dout0 0 pwl(0 {0*vdd} {2.5*tclk+tdout} {0*vdd} {2.5*tclk+tdout+tedge} {1*vdd})
xbuf_dout0 DOUT0 stim_dout0 vbench 0 sg13g2_buf_2
vstim_dout1 stim_dout1 0 pwl(0 {0*vdd} {1.5*tclk+tdout} {0*vdd} {1.5*tclk+tdout+tedge} {1*vdd} {3.5*tclk+tdout} {1*vdd} {3.5*tclk+tdout+tedge} {0*vdd})
xbuf_dout1 DOUT1 stim_dout1 vbench 0 sg13g2_buf_2
vstim_dout2 stim_dout2 0 pwl(0 {0*vdd} {3.5*tclk+tdout} {0*vdd} {3.5*tclk+tdout+tedge} {1*vdd})
xbuf_dout2 DOUT2 stim_dout2 vbench 0 sg13g2_buf_2
vstim_dout3 stim_dout3 0 pwl(0 {0*vdd} {1.5*tclk+tdout} {0*vdd} {1.5*tclk+tdout+tedge} {1*vdd} {3.5*tclk+tdout} {1*vdd} {3.5*tclk+tdout+tedge} {0*vdd} {4.5*tclk+tdout} {0*vdd} {4.5*tclk+tdout+tedge} {1*vdd})
xbuf_dout3 DOUT3 stim_dout3 vbench 0 sg13g2_buf_2
vstim_dout4 stim_dout4 0 pwl(0 {0*vdd} {2.5*tclk+tdout} {0*vdd} {2.5*tclk+tdout+tedge} {1*vdd})
xbuf_dout4 DOUT4 stim_dout4 vbench 0 sg13g2_buf_2
vstim_dout5 stim_dout5 0 pwl(0 {0*vdd} {1.5*tclk+tdout} {0*vdd} {1.5*tclk+tdout+tedge} {1*vdd} {3.5*tclk+tdout} {1*vdd} {3.5*tclk+tdout+tedge} {0*vdd} {4.5*tclk+tdout} {0*vdd} {4.5*tclk+tdout+tedge} {1*vdd})
xbuf_dout5 DOUT5 stim_dout5 vbench 0 sg13g2_buf_2
vstim_dout6 stim_dout6 0 pwl(0 {0*vdd} {2.5*tclk+tdout} {0*vdd} {2.5*tclk+tdout+tedge} {1*vdd})
xbuf_dout6 DOUT6 stim_dout6 vbench 0 sg13g2_buf_2
vstim_dout7 stim_dout7 0 pwl(0 {0*vdd} {1.5*tclk+tdout} {0*vdd} {1.5*tclk+tdout+tedge} {1*vdd} {2.5*tclk+tdout} {1*vdd} {2.5*tclk+tdout+tedge} {0*vdd})
xbuf_dout7 DOUT7 stim_dout7 vbench 0 sg13g2_buf_2
vstim_dout8 stim_dout8 0 pwl(0 {0*vdd} {1.5*tclk+tdout} {0*vdd} {1.5*tclk+tdout+tedge} {1*vdd} {2.5*tclk+tdout} {1*vdd} {2.5*tclk+tdout+tedge} {0*vdd})
xbuf_dout8 DOUT8 stim_dout8 vbench 0 sg13g2_buf_2
vstim_dout9 stim_dout9 0 pwl(0 {0*vdd} {2.5*tclk+tdout} {0*vdd} {2.5*tclk+tdout+tedge} {1*vdd} {4.5*tclk+tdout} {1*vdd} {4.5*tclk+tdout+tedge} {0*vdd})
xbuf_dout9 DOUT9 stim_dout9 vbench 0 sg13g2_buf_2
vstim_dout10 stim_dout10 0 pwl(0 {0*vdd} {1.5*tclk+tdout} {0*vdd} {1.5*tclk+tdout+tedge} {1*vdd} {3.5*tclk+tdout} {1*vdd} {3.5*tclk+tdout+tedge} {0*vdd})
xbuf_dout10 DOUT10 stim_dout10 vbench 0 sg13g2_buf_2
vstim_dout11 stim_dout11 0 pwl(0 {0*vdd} {2.5*tclk+tdout} {0*vdd} {2.5*tclk+tdout+tedge} {1*vdd} {4.5*tclk+tdout} {1*vdd} {4.5*tclk+tdout+tedge} {0*vdd})
xbuf_dout11 DOUT11 stim_dout11 vbench 0 sg13g2_buf_2
vstim_dout12 stim_dout12 0 pwl(0 {0*vdd} {1.5*tclk+tdout} {0*vdd} {1.5*tclk+tdout+tedge} {1*vdd} {3.5*tclk+tdout} {1*vdd} {3.5*tclk+tdout+tedge} {0*vdd})
xbuf_dout12 DOUT12 stim_dout12 vbench 0 sg13g2_buf_2
vstim_dout13 stim_dout13 0 pwl(0 {0*vdd} {2.5*tclk+tdout} {0*vdd} {2.5*tclk+tdout+tedge} {1*vdd} {4.5*tclk+tdout} {1*vdd} {4.5*tclk+tdout+tedge} {0*vdd})
xbuf_dout13 DOUT13 stim_dout13 vbench 0 sg13g2_buf_2
vstim_dout14 stim_dout14 0 pwl(0 {0*vdd} {1.5*tclk+tdout} {0*vdd} {1.5*tclk+tdout+tedge} {1*vdd} {3.5*tclk+tdout} {1*vdd} {3.5*tclk+tdout+tedge} {0*vdd})
xbuf_dout14 DOUT14 stim_dout14 vbench 0 sg13g2_buf_2
vstim_dout15 stim_dout15 0 pwl(0 {0*vdd} {3.5*tclk+tdout} {0*vdd} {3.5*tclk+tdout+tedge} {1*vdd})
xbuf_dout15 DOUT15 stim_dout15 vbench 0 sg13g2_buf_2
.param cycles=7
