# slab_trim_reg: SCK at 10 MHz from the host
source /opt/signoff/sdc.tcl

set clk_period 100.0
create_clock -name SCK -period $clk_period [get_ports SCK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks SCK]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The host moves SDI and CS_N 5 to 20 ns after the falling edge. CS_N moves only while
# SCK idles low, so this also covers its recovery and removal at the registers it clears.
set outside [at_mean_arrival SCK]
set_input_delay {*}$outside -clock_fall -min 5.0 [get_ports {SDI CS_N}]
set_input_delay {*}$outside -clock_fall -max 20.0 [get_ports {SDI CS_N}]

# the host samples SDO on the rising edge
set_output_delay {*}$outside -max 20.0 [get_ports SDO]
set_output_delay {*}$outside -min 0.0 [get_ports SDO]

# TRIM drives the DAC switches, which settle over many SCK periods
set_output_delay {*}$outside -max 20.0 [get_ports {TRIM[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {TRIM[*]}]

# RST_N is asynchronous to SCK and is released while SCK is idle
set_max_delay 20.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
