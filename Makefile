# PLL build and test

PDK_ROOT ?= /opt/pdk
PYTHON := .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := dco interp counter bbpd div8 bias cml2cmos
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RTL := $(wildcard rtl/*.sv)

.PHONY: all setup netlists rtl unit test lock loop signoff pending clean rtl-check synth model-test model-plots loop-plan cosim-demo crossings \
  layout layout-png

all: netlists rtl

setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# Netlist one leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# Draw the interpolator in Magic: build/layout/interp.mag with its device cells, and interp.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/interp.gds

build/layout/interp.gds: $(wildcard layout/*.tcl)
	rm -rf build/layout
	@mkdir -p build/layout
	(cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/interp.tcl </dev/null >magic.log 2>&1) \
	  || { tail -n 20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -n 20 build/layout/magic.log; echo "magic wrote no $@"; exit 1; }

# Picture the drawn interpolator for the documents
layout-png: build/layout/interp.gds
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=doc/img/interp_layout.png

LOOP_RTL := rtl/pll_loop_filter.sv rtl/pll_frac_accum.sv
LOOP_PARAMS ?=
LOOP_PLAN_ARGS ?= --both-signs

# Check and compile the logic as part of the build
rtl: rtl-check build/cosim/loop_logic.vvp build/cosim/loop_cosim.vvp

# Compile the loop logic for d_cosim (LOOP_PARAMS takes -Ploop_logic.NAME=VALUE)
build/cosim/loop_logic.vvp: benches/loop_logic.sv $(LOOP_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s loop_logic $(LOOP_PARAMS) -o $@ $^

# Compile the loop bench's logic with its reference source
build/cosim/loop_cosim.vvp: benches/loop_cosim.sv benches/loop_logic.sv $(LOOP_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s loop_cosim -o $@ $^

build/cosim/loop_logic_demo.vvp: benches/loop_logic.sv $(LOOP_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s loop_logic -Ploop_logic.SHIFT_AUTO=0 -Ploop_logic.SHIFT_LIMIT=4 -o $@ $^

# Synthesise every logic module with Yosys, each from its own file and the top from all of them
SYNTH_MODULES := pll_loop_filter pll_frac_accum pll_freq_monitor pll_band_search pll_gain_trim pll_gain_adapt \
  pll_lock_detect pll_sequencer pll_regs

rtl-check: $(RTL)
	@for module in $(SYNTH_MODULES); do \
	  echo "synth $$module"; \
	  yosys -q -p "read_slang rtl/$$module.sv; synth -top $$module; check -assert" || exit 1; \
	done
	@echo "synth pll_logic"
	yosys -q -p 'read_slang $(RTL); synth -top pll_logic; check -assert'

synth: rtl-check

# Run the model and RTL tests
model-test:
	$(PYTHON) -m pytest -q tests/test_model.py tests/test_rtl_model.py

# Draw the model's phase noise and jitter transfer at slow from the model bench's typed inputs
MODEL_CASES = tests/cases/model_bench_slow
model-plots: setup
	$(PYTHON) scripts/model_figures.py --dco $(MODEL_CASES)_dco.txt --inl $(MODEL_CASES)_inl.txt \
	  --noise $(MODEL_CASES)_noise.txt --pushing 0.3482 --offset-ps -4.66 --plots doc/img

# Print the loop bench plan
loop-plan:
	$(PYTHON) scripts/loop_plan.py $(LOOP_PLAN_ARGS)

# Run the cosimulation demo at tt
build/cosim/cosim_demo.sp: benches/cosim_demo.sp
	@mkdir -p $(@D)
	{ head -n 1 $<; \
	  echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt'; \
	  echo '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'; \
	  echo '.param vdd=1.8'; echo '.temp 27'; tail -n +2 $<; } > $@

cosim-demo: build/cosim/cosim_demo.sp build/cosim/loop_logic_demo.vvp
	ngspice -b $< > build/cosim/cosim_demo.log 2>&1
	grep -E '^(dac|count|gear)_delay_ns|^demo_ok|analysis time' build/cosim/cosim_demo.log
	grep -Eq '^demo_ok = 1' build/cosim/cosim_demo.log

# Run the project's own tests
unit: setup netlists rtl
	$(PYTHON) -m pytest -q tests

# Run the closed loop at the typical corner
lock: setup netlists rtl
	signoff sim signoff/pll.toml loop --corner tt

# Run the loop bench at one corner (CORNER is tt, slow or fast)
CORNER ?= slow
loop: setup netlists rtl
	signoff sim signoff/pll.toml loop --corner $(CORNER) --out build/signoff/loop-$(CORNER)

# Run the crossings of passives against transistors outside CI (CROSSINGS_BENCHES adds --bench NAME)
CROSSINGS_BENCHES ?=
crossings: setup netlists
	$(PYTHON) scripts/crossings.py $(CROSSINGS_BENCHES)

# Run the whole sign-off: the drawn interpolator's own configuration beside the PLL's
signoff: setup netlists rtl layout
	status=0; signoff run signoff/interp.toml >build/interp-signoff.log 2>&1 & drawn=$$!; \
	signoff run signoff/pll.toml || status=$$?; \
	wait $$drawn || status=$$?; cat build/interp-signoff.log; exit $$status

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

test: unit layout
	status=0; signoff run signoff/interp.toml >build/interp-signoff.log 2>&1 & drawn=$$!; \
	signoff run signoff/pll.toml || status=$$?; \
	wait $$drawn || status=$$?; \
	echo "signoff/interp.toml:"; cat build/interp-signoff.log; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
