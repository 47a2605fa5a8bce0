#==================================================================================================
# constraint.sdc  timing constraints of euptrim_ctrl
#==================================================================================================
current_design euptrim_ctrl

#---- clock
set clk_period 50000.0
create_clock -name clk -period $clk_period [get_ports clk]

# Hold compares launch and capture on one edge of the built tree, whose skew is timed and whose
# spread the 5% derate covers, so hold keeps 20 ps for the wires' extraction alone. Setup keeps
# 100 ps of jitter as before.
set_clock_uncertainty -setup 0.1  [get_clocks clk]
set_clock_uncertainty -hold  0.02 [get_clocks clk]

# CMPCLK = CAL & ~CLK & ~PD leaves as the StrongARM's strobe, a clock forwarded on its port and
# no data, so it gets no output budget (check_setup lists the port as unconstrained). It is
# combinational, so that CAL's register is no part of its latency.
create_generated_clock -name cmpclk -source [get_ports clk] -combinational -invert \
  [get_ports cmpclk]

# Read again once the tree is built (flow/post_cts.tcl, flow/figures.tcl): latencies then count.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

#---- derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

#---- loads
set_load 0.01 [all_outputs]
set_input_transition 0.5 [all_inputs]

#---- port budgets
# Port delays count from the clock's mean arrival at the registers, '-clock clk' before the tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The StrongARM is strobed as CLK falls (CMPCLK = CAL & ~CLK) and decides within 1 us, and the
# down-shifter adds tens of ns, so 5 us holds a margin of four.
set_input_delay {*}$outside -clock_fall -max 5000.0 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0.0    [get_ports cmp]

# TRIM, CAL and DONE drive the level shifters, 50 ns at slow, and then the analog loop.
set outputs [get_ports {trim[*] cal done}]
set_output_delay {*}$outside -max 5000.0 $outputs
set_output_delay {*}$outside -min 0.0    $outputs

#---- reset
# RST_N clears every search register asynchronously, and RST_N low or PD high sets the two-flop
# synchroniser, so until its second stage is clear the search reloads its first trial. Both
# releases keep a bound for recovery and no hold check.
set_input_delay {*}$outside 0.0 [get_ports {rst_n pd}]
set_max_delay -ignore_clock_latency -from [get_ports {rst_n pd}] 5000.0
set_false_path -hold -from [get_ports {rst_n pd}]

#---- power-down and code path
# D and PD are asynchronous to CLK and pass one gate each to DL and PDO, where they must act
# within the level shifters' own 50 ns. This bound replaces the one above on PD's combinational
# paths, and D keeps no hold check either. The output delays only make DL and PDO endpoints that
# check_setup counts as constrained. PD's third gate, into CMPCLK, lies in the forwarded clock's
# network, where no data is timed.
set_input_delay  {*}$outside 0.0 [get_ports {d[*]}]
set_output_delay {*}$outside 0.0 [get_ports {dl[*] pdo}]
set_max_delay -ignore_clock_latency -from [get_ports {pd d[*]}] -to [get_ports {dl[*] pdo}] 50.0
set_false_path -hold -from [get_ports {d[*]}]
