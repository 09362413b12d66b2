# roatix_ctrl: clocks, crossings, port budgets and on-chip variation

# clocks
create_clock -name clk_ref -period 8.0 [get_ports clk_ref]
create_clock -name cnt -period 3.4 [get_ports cnt]
create_clock -name fb -period 6.5 [get_ports fb]

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads of the analog around the logic
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The only paths from cnt and fb into ref are the Gray bits of the two
# counters into their synchronisers. Their skew must stay under one period of
# the launching clock, so they keep a bound of one period instead of a cut.
set_max_delay 3.4 -ignore_clock_latency -from [get_clocks cnt] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks cnt] -to [get_clocks clk_ref]
set_max_delay 6.5 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]

# rst_n is asserted asynchronously, and every domain starts two of its own
# edges after the release (rst_sync, the counters' run bits), so its paths
# keep only a bound of one reference period.
set_input_delay 0.0 -clock clk_ref [get_ports rst_n]
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# early and dcc_dec: the analog's retime flops on ref's falling edge, about
# 0.3 ns clock-to-output
set_input_delay 0.3 -max -clock clk_ref -clock_fall [get_ports {early dcc_dec}]
set_input_delay 0.2 -min -clock clk_ref -clock_fall [get_ports {early dcc_dec}]

# The DCO's varactor and bank codes must settle within 1.0 ns of ref's rising
# edge at the port (the real-number model takes 0.74 ns at slow).
set dco_codes [get_ports {fine[*] fine_frac[*] band[*]}]
set_output_delay 7.0 -max -clock clk_ref $dco_codes
set_output_delay 0.0 -min -clock clk_ref $dco_codes

# the other outputs, to the analog and for status: half a period from ref's
# edge at the port
set other_out [get_ports {div_rst_n gear dcc_trim[*] dcc_chop en_bias en_dco en_div lock fail}]
set_output_delay 4.0 -max -clock clk_ref $other_out
set_output_delay 0.0 -min -clock clk_ref $other_out

# The register port faces ref-domain logic on a balanced tree, so its half
# periods count from the mean clock arrival at our registers (the ideal edge
# until the tree is built).
source /opt/signoff/sdc.tcl
set mean_ref [at_mean_arrival clk_ref]
set register_in [get_ports {addr[*] wdata[*] we re}]
set_input_delay 4.0 -max {*}$mean_ref $register_in
set_input_delay 0.0 -min {*}$mean_ref $register_in
set_output_delay 4.0 -max {*}$mean_ref [get_ports {rdata[*]}]
set_output_delay 0.0 -min {*}$mean_ref [get_ports {rdata[*]}]
