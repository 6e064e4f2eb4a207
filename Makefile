# Synthesizer IP: build, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= typical

.PHONY: all setup main rtl test signoff sim check plots clean params logic

all: rtl

include rtl/Makefile.inc

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(MAKE) rtl

# the closed loop at typical: settling on the behavioural oscillator, burst on transistors
main: rtl
	$(SIGNOFF) sim signoff/sspll.toml settle --corner typical
	$(SIGNOFF) sim signoff/sspll.toml burst --corner typical

# settling and burst at the ends and the middle of the range, typical, figures in build/channels/results.txt
CHANNELS = 4.68:29.952 4.80:30.72 4.92:31.488

.PHONY: channels
channels: rtl
	mkdir -p build/channels
	rm -f build/channels/results.txt
	for channel in $(CHANNELS); do \
		ghz=$${channel%%:*}; ratio=$${channel##*:}; \
		SSPLL_RATIO=$$ratio $(SIGNOFF) sim signoff/sspll.toml settle burst --corner typical \
			--out build/channels/$$ghz > build/channels/$$ghz.log 2>&1; \
		for bench in settle burst; do \
			echo "$$ghz GHz, N = $$ratio, $$bench:" >> build/channels/results.txt; \
			sed -n 's/^\([a-z_]*\) = \(.*\)$$/  \1 = \2/p' build/channels/$$ghz/spec/$$bench/typical/command.log \
				>> build/channels/results.txt || echo "  no figures" >> build/channels/results.txt; \
		done; \
		grep '^row ' build/channels/$$ghz.log >> build/channels/results.txt || true; \
	done
	cat build/channels/results.txt

# parameter files of the model from block simulations at each corner (schematic)
# The bench writes its parameter file before its figures, so a failed figure still leaves it.
params: rtl
	for corner in typical slow fast; do \
		$(SIGNOFF) sim signoff/sspll.toml model --corner $$corner --samples 0 --out build/params/$$corner; \
		cp build/params/$$corner/spec/model/$$corner/params.json sspll/params/$$corner.json || exit 1; \
	done

# logic bench alone, about a CPU minute
logic: rtl
	$(PYTHON) benches/logic.py

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run signoff/sspll.toml

# one bench at one corner while designing: make sim BENCH=osc CORNER=slow
sim: rtl
	$(SIGNOFF) sim signoff/sspll.toml $(BENCH) --corner $(CORNER)

check: test signoff

# datasheet figures from the last sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py build/signoff/sspll

clean:
	rm -rf build

# pll_ctrl of the loop decks, and with the behavioural divider of the settling run
rtl: build/rtl/pll_ctrl_cosim.vvp build/rtl/settle_logic.vvp

build/rtl/pll_ctrl_cosim.vvp: $(RTL_SOURCES) benches/pll_ctrl_cosim.sv | build/rtl
	iverilog -g2012 -Wall -s pll_ctrl_cosim -o $@ $^

build/rtl/settle_logic.vvp: $(RTL_SOURCES) benches/pll_ctrl_cosim.sv benches/behavioural/mmd_beh.sv benches/behavioural/settle_logic.sv | build/rtl
	iverilog -g2012 -Wall -s settle_logic -o $@ $^
