current_design trim_sar

# CLOCK
# The tester's 1 MHz clock. It drives start, rst_n and fuse on the falling edge and reads code and
# done before the next rising edge.
set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# PORTS
set inputs [get_ports {rst_n start fuse[*]}]
set outputs [get_ports {trim[*] hold code[*] done}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [concat $inputs [get_ports above]]
set_load 0.01 $outputs
set_input_delay -clock clk -clock_fall -max 100.0 $inputs
set_input_delay -clock clk -clock_fall -min 0.0 $inputs
set_output_delay -clock clk -max 200.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# pgood is asynchronous to the tester's clock and enters through the two-flop synchroniser.
set_input_delay -clock clk 0.0 [get_ports above]
set_false_path -from [get_ports above]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
