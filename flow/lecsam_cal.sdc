# Calibration engine constraints
current_design lecsam_cal

set clk_period 10.0

# Sampling clock
create_clock -name clk -period $clk_period [get_ports clk]

# Phase 1 from the clock generator, high while clk is high. It rises after the
# non-overlap behind the rising clk edge, 0.2 to 1.0 ns over the corners, and
# only its rising edge is used (trim register).
create_clock -name phi1 -period $clk_period -waveform [list 0.0 [expr {$clk_period / 2}]] [get_ports phi1]
set_clock_latency -source -early 0.2 [get_clocks phi1]
set_clock_latency -source -late 1.0 [get_clocks phi1]

# Derate cells and nets by 5 % each way
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port drivers and loads: kit buffers on the inputs, the bridge inverters on the outputs
set data_inputs [get_ports {cal_mode trim_in[*] comp_q}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk phi1 rst_n cal_mode trim_in[*] comp_q}]
set_load 0.010 [all_outputs]

# The comparator's decision is valid at most 4 ns after the rising clk edge
# (strobe in phase 1) and holds until the next one. cal_mode and trim_in are
# held around the reset release and take the same budget.
set_input_delay -clock clk -max 4.0 $data_inputs
set_input_delay -clock clk -min 0.2 $data_inputs

# Outputs settle in phase 1, 1 ns ahead of the falling clk edge that starts the
# share, which leaves time for the bridge inverters and the switch drivers.
set_output_delay -clock clk -clock_fall -max 1.0 [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]

# rst_n is asynchronous and its release passes a two-stage synchroniser, so
# only a bound on its wire to the synchroniser is kept.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
