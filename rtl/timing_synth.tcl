# pll_ctrl mapped to the kit's slow library for the timing check
yosys -import

set library $::env(SLOW_LIB)
read_slang {*}$::env(RTL_SOURCES)
synth -top pll_ctrl -flatten
dfflibmap -liberty $library
abc -D 6400 -liberty $library
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
stat -liberty $library
write_verilog -noattr -noexpr $::env(NETLIST)
