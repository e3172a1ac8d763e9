# pll_ctrl timing
current_design pll_ctrl

# clocks
create_clock -name clk_logic -period 12.8 [get_ports clk_logic]
create_clock -name fb -period 6.4 [get_ports fb]

# 5% on every delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The retimer changes dec_pair at least 2.9 ns away from every clk_logic edge
# (2.94 ns in bbpd_dev at ss), so the pair may arrive 2.9 ns before the edge.
set_input_delay -max [expr {12.8 - 2.9}] -clock clk_logic [get_ports {dec_pair[*]}]
set_input_delay -min 2.9 -clock clk_logic [get_ports {dec_pair[*]}]

# register port, launched by clk_logic
set io_delay 2.56
set_input_delay $io_delay -clock clk_logic [get_ports {addr[*] wdata[*] we}]
set_output_delay $io_delay -clock clk_logic [all_outputs]
set_load 0.01 [all_outputs]

# The reset is asynchronous and released through the two-flop synchroniser in clk_logic,
# and the fb counter may leave its reset anywhere in its count, so the reset paths
# keep a bound of one logic period and no hold check.
set_max_delay 12.8 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The fb count crosses to clk_logic as a Gray code through two flops, so only the skew
# between its bits matters. Every bit must arrive within one fb period, and hold does not apply.
set_max_delay 6.4 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_logic]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_logic]
