# Buffers on the nets that exceed the library's fanout, slew or capacitance limits
# A rough placement lets the repair build trees for the reset and other wide nets. Nothing is
# resized for timing, and the timing check that follows reads no wires.
read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(SLOW_LIB)
read_verilog $::env(NETLIST)
link_design pll_ctrl

initialize_floorplan -utilization 40 -aspect_ratio 1 -core_space 5 -site CoreSite
make_tracks
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -skip_initial_place -density 0.6
repair_design
write_verilog $::env(REPAIRED)
