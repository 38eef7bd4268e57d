current_design dcl

# flash decision times at the CLK pin, from the transistor waves of the CI run of commit d9e218f
# (converter bench, ss_cold for the latest change, ff_hot for the earliest), by flow/input_delays.py
set rise_max 1.880
set rise_min 0.662
set fall_max 2.350
set fall_min 0.788

# clock
create_clock -name clk -period 100 -waveform {0 50} [get_ports clk]
set_input_transition 0.2 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# flash words
# The delays count from the CLK pin, where they were measured, so the tree latency
# inside the block is added to the capture side only.
set rise_inputs [get_ports {stage1_p[*] stage1_n[*] stage3[*]}]
set fall_inputs [get_ports {stage2_p[*] stage2_n[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [concat $rise_inputs $fall_inputs]
set_input_delay -clock clk -max $rise_max $rise_inputs
set_input_delay -clock clk -min $rise_min $rise_inputs
set_input_delay -clock clk -clock_fall -max $fall_max $fall_inputs
set_input_delay -clock clk -clock_fall -min $fall_min $fall_inputs

# power-on reset
# rst_n is released at no fixed time against CLK, so it gets a bound, which includes the
# recovery time, and no removal check. A release that splits the registers across one edge
# spoils only words that the pipeline flushes within two cycles, while the analog stages are
# still settling from the same reset.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 10
set_false_path -hold -from [get_ports rst_n]

# output code
# The next register is a sky130_fd_sc_hd flip-flop on the same CLK edge. Its setup at
# ss_n40C_1v60 is at most 2.93 ns, so 10 ns leaves room for the wire, and -0.5 ns asks
# the code to hold 0.5 ns past the edge for its hold time and the skew between the trees.
set_load 0.01 [get_ports {code[*]}]
set_output_delay -clock clk -max 10 [get_ports {code[*]}]
set_output_delay -clock clk -min -0.5 [get_ports {code[*]}]
