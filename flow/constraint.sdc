# Constraints of jtp_trim_reg, whose sclk runs at 10 MHz at most

current_design jtp_trim_reg

create_clock -name sclk -period 100 [get_ports sclk]

# host interface
# The host may change sdi, sle and the release of rst_n up to 20 ns after
# the rising sclk edge, and holds them at least 2 ns past it.
set host_inputs [get_ports {sdi sle rst_n}]
set_input_delay -clock sclk -max 20 $host_inputs
set_input_delay -clock sclk -min 2 $host_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# outputs
# sdo goes back to the host, trim and en to the DAC and the reference
set_output_delay -clock sclk -max 20 [all_outputs]
set_output_delay -clock sclk -min 0 [all_outputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
