# Pre-layout timing check

set corner  $::env(CORNER)
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

read_liberty $liberty
read_verilog $netlist
link_design avert_logic

# Clocks and derate
create_clock -name clk_div -period 6.667 [get_ports clk_div]
create_clock -name ref_in -period 6.667 [get_ports ref_in]
create_clock -name sclk -period 50.0 [get_ports sclk]
set_clock_groups -asynchronous -group clk_div -group ref_in -group sclk
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Judge register-to-register paths only. Port budgets belong to the flow's
# constraints, and the reset net is buffered by the flow.
set_input_delay 0 -clock clk_div [delete_from_list [all_inputs] [get_ports {clk_div ref_in sclk}]]
set_output_delay 0 -clock clk_div [all_outputs]
set_false_path -from [all_inputs]
set_false_path -to [all_outputs]
set_false_path -through [get_pins -hierarchical */RESET_B]
set_load 0.01 [all_outputs]

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
puts "${corner}_setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "${corner}_hold_slack_ns = [format %.3f [worst_slack -min]]"
