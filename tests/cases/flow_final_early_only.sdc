###############################################################################
# Created by write_sdc
###############################################################################
current_design bist_marchc
create_clock -name clk -period 3.6880 [get_ports {CLK}]
set_propagated_clock [get_clocks {clk}]
set_timing_derate -early 0.9500
