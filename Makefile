#==================================================================================================
# Makefile  build, tests and sign-off of euptrim
#==================================================================================================
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/euptrim.toml


.PHONY: all setup rtl test main signoff check clean logic-bench reset-test benches dacmain-draws trimdc-draws lsup-sf layout layout-png crossings ripple-phase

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

# the controller through the kit's stock ORFS flow (about a minute), routed in build/flow/orfs,
# with its GDS and its CDL (OpenROAD's write_cdl) in build/flow. The flow bench and the leakage
# bench ask for it side by side, so it is built under a lock, once: the second make waits and
# finds the CDL up to date. flow prints the slack at slow and fast and the router and antenna
# violations.
.PHONY: flow routed
FLOW_SOURCES := rtl/euptrim_ctrl.sv $(wildcard flow/*)
routed:
	mkdir -p build/flow
	flock build/flow/lock $(MAKE) -s build/flow/euptrim_ctrl.cdl
build/flow/euptrim_ctrl.cdl: $(FLOW_SOURCES)
	bash flow/run.sh route
flow: routed
	bash flow/run.sh figures

# the project's own measurement code
test:
	$(PYTHON) -m pytest -q tests

# the main job: the whole DAC with its controller calibrating itself at the typical corner
# (prints done_cycles, trim_word, offset_cal_mv, code_err_lsb and idd_ua); the layout is drawn
# first, because every bench simulates the extracted eu_core
main: setup rtl layout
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

# the blocks' shortest benches at the specification's corner crossings, recorded in doc/crossings.md
crossings:
	mkdir -p build
	signoff run benches/crossings/crossings.toml -j 2 --out build/crossings 2>&1 | tee build/crossings.log; \
	status=$${PIPESTATUS[0]}; $(PYTHON) scripts/crossings.py build/crossings build/crossings.log && exit $$status

# the phase margin against the load capacitance (10, 20, 50, 100 pF at tt, slow, fast and slow at
# 105 C), recorded in doc/pm-load.md and doc/curve_pm_load.png
.PHONY: pm-load
pm-load: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/pm_load.py $(CORES)

# the StrongARM's strobe against the VDD ripple's edge, slow and fast, recorded in doc/ripple-phase.md
ripple-phase: rtl layout
	$(PYTHON) scripts/ripple_phase.py slow fast

# the datasheet's curves (doc/curve_*.png) and its characteristics table, from tt runs; not in CI.
# CURVES=noise,trim (say) draws those curves alone, from their own runs, and leaves the table.
.PHONY: curves
CURVES ?=
curves: layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/curves.py --jobs $(CORES) $(if $(CURVES),--only $(CURVES))

# the characteristics table alone, from the README's results table, with no run; the tt runs'
# figures that it holds are kept, except the typ of the rows on draws
.PHONY: characteristics
characteristics:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/curves.py --table

# the Verilog-A model (OpenVAF), loaded by the model bench; the model's 256-code INL and DNL at
# each corner and its 200 draws, recorded in doc/model-linearity.md and doc/model-draws.md
.PHONY: model model-linearity model-draws
model: build/model/euptrim.osdi
build/model/euptrim.osdi: model/euptrim.va
	mkdir -p build/model
	openvaf $< -o $@
model-linearity: layout model
	$(PYTHON) scripts/model_linearity.py $(CORES)
model-draws: layout model
	$(PYTHON) scripts/model_draws.py $(CORNER) $(CORES)

# every drawn block, each by its own script from the kit's PCells (KLayout's Python module):
# build/layout/CELL.gds from layout/CELL.py
PYTHON_EXE ?= /opt/eda/bin/python3
LEAVES := eu_core eu_ladder eu_middiv eu_comp eu_calsw eu_bias eu_lsup eu_lspd eu_lsdown
# The kit's PCell library writes preprocessed modules into the temporary folder under fixed names
# and deletes them, so two draws at once (the faults' builds) race: each draw gets its own folder.
define draw
tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) layout/$(1).py build/layout/$(1).gds $(2); \
status=$$?; rm -rf $$tmp; exit $$status
endef
.PHONY: $(LEAVES:%=build/layout/%.gds)
layout: $(LEAVES:%=build/layout/%.gds)
$(LEAVES:%=build/layout/%.gds): build/layout/%.gds:
	$(call draw,$*)
# the datasheet's pictures: eu_core alone, and every block at one scale with the size table
layout-png: layout
	$(call draw,eu_core,--png doc/eu_core_layout.png)
	$(PYTHON_EXE) layout/picture.py doc/blocks_layout.png $(LEAVES:%=build/layout/%.gds) --datasheet doc/datasheet.md

# every configuration: the whole DAC's on every core, the drawn blocks' own beside it; any
# configuration's failure fails the target, and each one's time is printed
signoff: rtl layout model
	bash scripts/signoff_all.sh euptrim $(LEAVES)

check: setup rtl benches layout test signoff

clean:
	rm -rf build spec
