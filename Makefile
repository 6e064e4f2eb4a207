# Synthesizer IP: build, tests and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= typical

.PHONY: all rtl test signoff sim plots clean

all: rtl

include rtl/Makefile.inc

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run signoff/sspll.toml

# one bench at one corner while designing: make sim BENCH=osc CORNER=slow
sim: rtl
	$(SIGNOFF) sim signoff/sspll.toml $(BENCH) --corner $(CORNER)

check: test signoff

clean:
	rm -rf build

# accumulator and behavioural divider of the settling run
rtl: build/rtl/settle_logic.vvp

build/rtl/settle_logic.vvp: rtl/frac_acc.sv benches/frac_acc_cosim.sv benches/behavioural/mmd_beh.sv benches/behavioural/settle_logic.sv | build/rtl
	iverilog -g2012 -Wall -s settle_logic -o $@ $^
