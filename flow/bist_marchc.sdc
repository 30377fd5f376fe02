# Constraints of the March C- self-test controller, which sits beside the SRAM macro on its clock.

source /opt/signoff/sdc.tcl

# clock
set period $::env(BIST_PERIOD_NS)
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port groups
set macro_q     [get_ports {Q[*]}]
set macro_side  [get_ports {CEN WEN A[*] D[*]}]
set user_side   [get_ports {RST_N BIST_START USER_CEN USER_WEN USER_A[*] USER_D[*]}]
set status      [get_ports {BIST_DONE BIST_PASS BIST_FAIL BIST_FAIL_ADDR[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# The macro's Q settles about 1.5 ns after CLK at tt (runs/min-period.md), and 40 % of the cycle
# is left for it. It holds until the next read resolves, so its early budget is generous.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.4 * $period}] $macro_q
set_input_delay {*}$outside -min 0.5 $macro_q

# user logic and the status outputs are registered on the same clock
set_input_delay {*}$outside -max [expr {0.3 * $period}] $user_side
set_input_delay {*}$outside -min 0.1 $user_side
set_output_delay {*}$outside -max [expr {0.3 * $period}] $status
set_output_delay {*}$outside -min 0.0 $status

# The macro's input flops, right beside the controller, sample CEN, WEN, A and D at the same edge.
# Their hold is up to 0.28 ns (ss_cold, 1.40 V, runs/setup-hold.md), so the outputs must hold 0.3 ns.
set_output_delay {*}$outside -max [expr {0.2 * $period}] $macro_side
set_output_delay {*}$outside -min -0.3 $macro_side
