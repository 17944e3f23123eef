# Clock inverters kept

# repair_clock_inverters would clone each half-rate clock's inverter next to each flop and delete
# the cell that the generated clock is defined on.
set_dont_touch [get_cells {u_cnt.u_rise.u_hi_clk/_0_ u_cnt.u_fall.u_hi_clk/_0_}]
