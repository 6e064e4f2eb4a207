# Register-to-register timing of pll_ctrl at one library: setup with the 5 % derate, or hold
# Every register runs on the falling reference edge through one clock inverter. div_clk drives only
# the divider counter, whose Gray word crosses through a two-flop synchroniser.

read_liberty $::env(LIBRARY)
read_verilog $::env(NETLIST)
link_design pll_ctrl

create_clock -name ref -period 6.4 [get_ports clk]
create_clock -name divider -period 5.4 [get_ports div_clk]
set_clock_groups -asynchronous -group ref -group divider
set_false_path -from [get_ports rst_n]

set registers [all_registers -clock_pins]
set data [all_registers -data_pins]
if {$::env(CHECK) == "setup"} {
    set_timing_derate -late 1.05
    report_checks -path_delay max -from $registers -to $data -group_path_count 4 -format full -digits 3
    report_worst_slack -max -digits 3
} else {
    report_checks -path_delay min -from $registers -to $data -group_path_count 2 -format full -digits 3
    report_worst_slack -min -digits 3
}
