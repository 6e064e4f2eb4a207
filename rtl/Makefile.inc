# Icarus images of the logic for d_cosim and the benches, and the synthesis check of pll_ctrl

RTL_BUILD := build/rtl
RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
YOSYS ?= yosys

.PHONY: rtl
rtl: $(RTL_BUILD)/frac_acc_cosim.vvp $(RTL_BUILD)/pll_ctrl.vvp $(RTL_BUILD)/pll_ctrl_synth.log

$(RTL_BUILD):
	mkdir -p $@

$(RTL_BUILD)/frac_acc_cosim.vvp: rtl/frac_acc.sv benches/frac_acc_cosim.sv | $(RTL_BUILD)
	iverilog -g2012 -Wall -s frac_acc_cosim -o $@ $^

$(RTL_BUILD)/pll_ctrl.vvp: $(RTL_SOURCES) | $(RTL_BUILD)
	iverilog -g2012 -Wall -s pll_ctrl -o $@ $^

# Any latch, failed check or error leaves no log behind, so the next make tries again.
$(RTL_BUILD)/pll_ctrl_synth.log: $(RTL_SOURCES) | $(RTL_BUILD)
	$(YOSYS) -q -l $@.part -p "read_slang $(RTL_SOURCES); synth -top pll_ctrl; check -assert; \
		select -assert-none t:\$$_DLATCH*_ t:\$$_SR_*_ t:\$$dlatch t:\$$adlatch t:\$$sr; stat" \
		|| { rm -f $@.part; exit 1; }
	mv $@.part $@
