# nakiva_dec constraints for the stock OpenROAD flow

# Port delays count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl

current_design nakiva_dec

set clk_period 20.0

create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# 5 % derate on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# code from the gain controller on the same clock
set outside [at_mean_arrival CLK]
set_input_delay {*}$outside -max 8.0 [get_ports {CODE[*]}]
set_input_delay {*}$outside -min 1.0 [get_ports {CODE[*]}]

# switch lines into the level shifters
set_output_delay {*}$outside -max 8.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# RST_N is asserted and released by the power-up logic without regard to CLK, so only its
# wire delay is bounded. Its removal check is dropped because the release is asynchronous.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]
