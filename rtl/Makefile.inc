# Icarus images of the logic for d_cosim

RTL_BUILD := build/rtl
RTL_SOURCES := rtl/frac_acc.sv

.PHONY: rtl
rtl: $(RTL_BUILD)/frac_acc_cosim.vvp

$(RTL_BUILD):
	mkdir -p $@

$(RTL_BUILD)/frac_acc_cosim.vvp: $(RTL_SOURCES) benches/frac_acc_cosim.sv | $(RTL_BUILD)
	iverilog -g2012 -Wall -s frac_acc_cosim -o $@ $^
