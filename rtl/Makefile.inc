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

# Timing of pll_ctrl: mapped to the kit's slow library, buffered to the library's electrical limits,
# setup at the slow library with the 5 % derate and hold at the fast one. The log holds both
# worst slacks.
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SLOW_LIB := $(STDCELL)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
FAST_LIB := $(STDCELL)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
OPENROAD ?= openroad
STA ?= sta

.PHONY: timing
timing: $(RTL_BUILD)/timing.log

$(RTL_BUILD)/timing.log: $(RTL_SOURCES) rtl/timing_synth.tcl rtl/timing_repair.tcl rtl/timing.tcl | $(RTL_BUILD)
	SLOW_LIB=$(SLOW_LIB) RTL_SOURCES="$(filter-out rtl/frac_acc.sv,$(RTL_SOURCES))" \
		NETLIST=$(RTL_BUILD)/pll_ctrl_slow.v $(YOSYS) -q -l $(RTL_BUILD)/timing_synth.log -c rtl/timing_synth.tcl
	TECH_LEF=$(STDCELL)/lef/sg13g2_tech.lef CELL_LEF=$(STDCELL)/lef/sg13g2_stdcell.lef SLOW_LIB=$(SLOW_LIB) \
		NETLIST=$(RTL_BUILD)/pll_ctrl_slow.v REPAIRED=$(RTL_BUILD)/pll_ctrl_buffered.v \
		$(OPENROAD) -no_init -exit rtl/timing_repair.tcl > $(RTL_BUILD)/timing_repair.log
	LIBRARY=$(SLOW_LIB) NETLIST=$(RTL_BUILD)/pll_ctrl_buffered.v CHECK=setup \
		$(STA) -no_init -exit rtl/timing.tcl > $@.setup
	LIBRARY=$(FAST_LIB) NETLIST=$(RTL_BUILD)/pll_ctrl_buffered.v CHECK=hold \
		$(STA) -no_init -exit rtl/timing.tcl > $@.hold
	cat $@.setup $@.hold > $@.part
	grep -q "^worst slack max" $@.part && grep -q "^worst slack min" $@.part
	mv $@.part $@
	grep "^worst slack" $@
