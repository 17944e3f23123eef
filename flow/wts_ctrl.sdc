# wts_ctrl constraints

current_design wts_ctrl
source /opt/signoff/sdc.tcl

# Chip clock
create_clock -name clk -period 50 [get_ports clk]

# Ring clock, at the highest frequency the logic bench runs
# Both of its edges clock a chain of the counter, u_rise on the rising and u_fall on the falling.
create_clock -name vco -period 2.5 [get_ports vco]

# Each chain's upper bits run on the falls of its toggle stage. The clock is defined on the kept
# inverter after the toggle flop, because the tree builder fails on one at the flop's own output.
# The falling chain's toggle moves on falls of vco, so its half-rate clock rises on every other
# fall (master edges 2, 4 and 6).
create_generated_clock -name vco_half -source [get_ports vco] -divide_by 2 \
  [get_pins u_cnt.u_rise.u_hi_clk/_0_/Y]
create_generated_clock -name vco_fall_half -source [get_ports vco] -edges {2 4 6} \
  [get_pins u_cnt.u_fall.u_hi_clk/_0_/Y]
set half_clocks [get_clocks {vco_half vco_fall_half}]

# Saturation decode into the toggle stages
# hi changes just after lsb falls. At the chain's next ring edge lsb is 0, so sat = lsb & hi[10]
# is 0 whatever hi holds, and hi is first read at the edge after that. The path has two ring
# periods for setup and keeps its hold check at the launching edge.
set toggle_next [get_pins {u_cnt.u_rise.lsb*/D u_cnt.u_fall.lsb*/D}]
set_multicycle_path 2 -setup -from $half_clocks -to $toggle_next
set_multicycle_path 1 -hold -from $half_clocks -to $toggle_next

# Jitter
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Propagated clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets against the tree's mean arrival
set data_inputs [get_ports {rst_n en}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10 $data_inputs
set_input_delay {*}$outside -min 1 $data_inputs
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# Host level into its synchroniser
# en is asynchronous to clk and the first stage may go metastable, so no hold check is made there.
# The port budget stays as its setup bound.
set_false_path -hold -from [get_ports en] -to [get_pins {u_en_sync.stage[0]*/D}]

# Window into the ring's domain
# win is one clk flop and its only readers in the ring's domain are the chains' synchronisers, one
# on each edge of vco. The path is bounded by one ring period and not timed for hold.
set window_first [get_pins {u_cnt.u_rise.u_win_sync.stage[0]*/D u_cnt.u_fall.u_win_sync.stage[0]*/D}]
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks clk] -to $window_first
set_false_path -hold -from [get_clocks clk] -to $window_first

# Counter clear
# run is released in HOLD, twenty clk cycles before the window opens, while win and both gates
# are 0 and the toggle stages hold, so its release changes no flop. Its clear is bounded by one ring
# period and not timed for removal.
set clear_pins [get_pins u_cnt.*/RESET_B]
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks clk] -to $clear_pins
set_false_path -hold -from [get_clocks clk] -to $clear_pins

# Stop acknowledge into clk
# gate is the OR of the chains' gate flops, one on each edge of vco, and each falls once at the
# close, so the OR falls once. Its only reader in the clk domain is u_ack_sync. The path is bounded
# by one ring period and not timed for hold.
set ack_first [get_pins {u_ack_sync.stage[0]*/D}]
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks vco] -to $ack_first
set_false_path -hold -from [get_clocks vco] -to $ack_first

# Counts into the result register
# Each chain's count changes for the last time on the ring edge at which its gate falls, and the
# acknowledge falls after the later of the two. The result loads two clk edges after u_ack_sync
# has sampled that fall, so both buses have been static for almost two clk periods when their sum
# is sampled. It is bounded by one clk period and not timed for hold.
set result_pins [get_pins {u_res.result*/D u_res.ovf*/D}]
set_max_delay 50 -ignore_clock_latency -from [get_clocks {vco vco_half vco_fall_half}] -to $result_pins
set_false_path -hold -from [get_clocks {vco vco_half vco_fall_half}] -to $result_pins

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
