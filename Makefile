# PLL build and test

PDK_ROOT ?= /opt/pdk
PYTHON := .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := dco interp counter bbpd div8 bias cml2cmos
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RTL := $(wildcard rtl/*.sv)

.PHONY: all setup netlists rtl unit test lock signoff pending clean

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

# Run the project's own tests
unit: setup netlists rtl
	$(PYTHON) -m pytest -q tests

# Run the closed loop at the typical corner
lock: setup netlists rtl
	signoff sim signoff/pll.toml loop --corner tt

# Run the whole sign-off
signoff: setup netlists rtl
	signoff run signoff/pll.toml

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

test: unit
	status=0; signoff run signoff/pll.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
