* Typed out by `make stimulus` as `python3 tb/stimulus/stimulus.py tests/cases/power.case --pins predictor --no-dout OUT`; do not edit. Input sources of power.case
vstim_rst_n stim_rst_n 0 pwl(0 {0*vdd} {0.5*tclk+thold} {0*vdd} {0.5*tclk+thold+tedge} {1*vdd})
xbuf_rst_n RST_N stim_rst_n vbench 0 sg13g2_buf_2
vstim_re stim_re 0 pwl(0 {0*vdd} {0.5*tclk+thold} {0*vdd} {0.5*tclk+thold+tedge} {1*vdd})
xbuf_re RE stim_re vbench 0 sg13g2_buf_2
vstim_we stim_we 0 pwl(0 {0*vdd})
xbuf_we WE stim_we vbench 0 sg13g2_buf_2
vstim_nsel0 stim_nsel0 0 pwl(0 {0*vdd})
xbuf_nsel0 NSEL0 stim_nsel0 vbench 0 sg13g2_buf_2
vstim_nsel1 stim_nsel1 0 pwl(0 {0*vdd})
xbuf_nsel1 NSEL1 stim_nsel1 vbench 0 sg13g2_buf_2
vstim_nsel2 stim_nsel2 0 pwl(0 {1*vdd})
xbuf_nsel2 NSEL2 stim_nsel2 vbench 0 sg13g2_buf_2
.param cycles=19
