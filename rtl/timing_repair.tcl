# Buffers on the nets that exceed the library's fanout, slew or capacitance limits, no resizing for timing
read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(SLOW_LIB)
read_verilog $::env(NETLIST)
link_design pll_ctrl
repair_design
write_verilog $::env(REPAIRED)
