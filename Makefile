# euptrim: build, tests and sign-off. `make check` is what CI runs.
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/euptrim.toml


.PHONY: all setup rtl test main signoff check clean logic-bench reset-test benches dacmain-draws trimdc-draws lsup-sf

all: rtl

# Python packages that the measurement code imports (numpy) and its tests (pytest)
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

# the controller compiled for ngspice's d_cosim (Icarus); the decks load build/rtl/*.vvp
rtl: build/rtl/euptrim_ctrl_cosim.vvp
build/rtl/euptrim_ctrl_cosim.vvp: rtl/euptrim_ctrl_cosim.sv rtl/euptrim_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# the controller's self-checking bench and its reset test (Icarus); each prints its figure
build/logic/tb_euptrim_ctrl.vvp: tests/logic/tb_euptrim_ctrl.sv rtl/euptrim_ctrl.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^
build/logic/tb_reset.vvp: tests/logic/tb_reset.sv rtl/euptrim_ctrl.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $^
logic-bench: build/logic/tb_euptrim_ctrl.vvp
	vvp -n $<
reset-test: build/logic/tb_reset.vvp
	vvp -n $<

# the project's own measurement code
test:
	$(PYTHON) -m pytest -q tests

# the main job: the whole DAC with its controller calibrating itself at the typical corner
# (prints done_cycles, trim_word, offset_cal_mv, code_err_lsb and idd_ua)
main: setup rtl
	signoff sim $(CONFIG) dacmain --corner tt --samples 0 --at ripple=0

# generated bench inputs (committed with their generator)
benches: benches/common/inl_staircase.inc
benches/common/inl_staircase.inc: benches/gen_inl_staircase.py euptrim_meas/post.py
	$(PYTHON) benches/gen_inl_staircase.py

# recorded runs outside CI
CORNER ?= tt
CORES ?= 2
dacmain-draws: rtl
	$(PYTHON) scripts/dacmain_draws.py $(CORNER)
trimdc-draws: rtl
	$(PYTHON) scripts/trimdc_draws.py $(CORNER) $(CORES)
lsup-sf:
	scripts/lsup_sf.sh

signoff: rtl
	signoff run $(CONFIG)

check: setup rtl benches test signoff

clean:
	rm -rf build spec
