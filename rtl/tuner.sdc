# ------------------------------------------------------------------------------
# tuner.sdc -- timing constraints of the tuner logic
# ------------------------------------------------------------------------------

current_design tuner

set period      50.0
set io_delay    10.0
set cmp_delay   20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_input_delay $io_delay -clock clk [get_ports {t[*]}]

# The comparator decides on strobe's rising edge and is read one clock later,
# so its own decision time comes off the input's share of the period.
set_input_delay $cmp_delay -clock clk [get_ports cmp]

# rst_n, auto and ready only clear the start synchroniser, whose release is
# retimed by its two stages.
set_false_path -from [get_ports {rst_n auto ready}]

# Outputs
set_load 0.05 [all_outputs]
set_output_delay $io_delay -clock clk [all_outputs]
