# Predictor generator: 100 MHz, ports timed against the macro's CLK pin
current_design predictor

set period 10.0
create_clock -name clk -period $period [get_ports clk]
# the user's clock buffer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# The predictor's clk is the macro's CLK pin, where the clock-to-DOUT times below are measured, so every port
# delay counts from the clock port.

# DOUT settles at the strobe, in the high phase, and is added on the next rising edge, so the adder has the period
# minus the access time (second review, case 4). Latest: the worst clock-to-DOUT at ss 0.9 V, 6.04 ns (the image
# bench's dout_last_ns at ss in the CI run of commit afdafb3, and from its waveforms in that of commit 373ae21; the
# access bench gives 5.98 ns). Earliest: the earliest clock-to-DOUT at ff 1.32 V, 1.40 ns (its dout_first_ns at
# ff, 1.396 ns, in the same runs).
set_input_delay -clock clk -max 6.04 [get_ports {dout[*]}]
set_input_delay -clock clk -min 1.40 [get_ports {dout[*]}]
# the output latch's inverter, 0.8u over 1.6u, about an sg13g2_inv_1
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {dout[*]}]

# RE and WE reach the predictor straight from the macro's pins, whose hold at the rising edge is 0.5 ns and setup
# 1.0 ns (annpred, Ports; below 1.08 V a write's WE comes earlier, from the hold time after the previous edge): at the
# latest 1.0 ns before the edge, at the earliest 0.5 ns after it.
set_input_delay -clock clk -max [expr {$period - 1.0}] [get_ports {re we}]
set_input_delay -clock clk -min 0.5 [get_ports {re we}]

# NSEL and RST_N come from the user's registers: 20% of the period for their clock-to-output and wire, and the
# other pins' 0.5 ns hold.
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports {nsel[*] rst_n}]
set_input_delay -clock clk -min 0.5 [get_ports {nsel[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {re we nsel[*] rst_n}]

# PRED loads on the falling edge and must reach the pred lines in the low phase, before the next access. The pred
# line driver (predbuf) settles a line in 1.3 ns at ss 0.9 V, so PRED must settle 2.0 ns before the rising edge:
# 3 ns of the 5 ns low phase for the registers and wire. It may move from the falling edge on, when no read
# wordline is high.
set_output_delay -clock clk -max 2.0 [get_ports {pred[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {pred[*]}]
# two pred line drivers' inputs, and the benches' load on the PRED pin, an inverter and 5 fF
set_load 0.012 [get_ports {pred[*]}]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
