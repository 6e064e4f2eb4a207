# pll_ctrl mapped to the kit's slow library for the timing check
yosys -import

set library $::env(SLOW_LIB)
read_slang {*}$::env(RTL_SOURCES)
# Parallel-prefix adders, and abc only once at the library, because abc keeps the ripple carry of
# yosys's default adders.
synth -top pll_ctrl -flatten -noabc -extra-map +/choices/han-carlson.v
dfflibmap -liberty $library
abc -D 6400 -liberty $library
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
stat -liberty $library
write_verilog -noattr -noexpr $::env(NETLIST)
