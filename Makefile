SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/sarild.toml
CORNER ?= tt
RTL := rtl/regs.sv rtl/mash3.sv rtl/sarild_ctrl.sv

.PHONY: all build rtl test loop loop-behavioural vco ilfd pfdcp mmd duty signoff clean

all: build

build: rtl

# RTL
rtl: build/rtl/sarild_ctrl.vvp

build/rtl/sarild_ctrl.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s sarild_ctrl $(RTL)
	yosys -q -p "read_slang $(RTL); hierarchy -top sarild_ctrl; proc; check -assert" > build/rtl/yosys.log

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# BENCHES AT ONE CORNER
loop vco ilfd pfdcp mmd duty:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

loop-behavioural:
	$(PYTHON) -m benches.loop_behavioural

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
