# Calibration logic at the modulator clock

create_clock -name clk -period 7.8125 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {reset cal_en dout rcm_trip}]
set_load 0.02 [all_outputs]

# dout leaves the quantizer's register on the falling edge. The quant bench
# gives 51 to 106 ps to dq, and the rest of the 1 ns covers the buffer and wire.
set_input_delay -clock clk -clock_fall -max 1.0 [get_ports dout]
set_input_delay -clock clk -clock_fall -min 0.1 [get_ports dout]

# rcm_trip follows the rcmeter comparator, which decides after the rising
# edge. The 2 ns leave room for a slow decision at a small overdrive.
set_input_delay -clock clk -max 2.0 [get_ports rcm_trip]
set_input_delay -clock clk -min 0.2 [get_ports rcm_trip]

# reset and cal_en are asynchronous and go to synchronizers. Their delay to
# the first stage is bounded, and they have no hold check.
set_input_delay -clock clk 0.0 [get_ports {reset cal_en}]
set_max_delay -ignore_clock_latency -from [get_ports {reset cal_en}] 2.0
set_false_path -hold -from [get_ports {reset cal_en}]

# The outputs settle within the clock high phase, because the rcmeter gates
# its comparator clock with rcm_run.
set_output_delay -clock clk -max 4.4 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
