# elkloop build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
SIM := signoff sim signoff/elkloop.toml
DESIGN := signoff sim benches/design/design.toml
CORNERS := tt ss_cold ff_cold ff_hot ff_hot_low

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# xschem keeps only the last --tcl option, so every setting shares one string.
# Disk undo and the bespice listen port both collide when several xschem
# processes start in the same second.
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory; set bespice_listen_port {}

.PHONY: all netlists venv check test typical design-runs bias-loop signoff clean

all: netlists

netlists: $(NETLISTS)

# Netlist a schematic as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $$HOME/.xschem build/xschem
	@rm -f $@
	@echo "netlist $*"
	@xschem -n -s -q -x --tcl '$(XSCHEM_TCL)' --rcfile $(XSCHEMRC) \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 \
	  || { cat build/xschem/$*.log >&2; exit 1; }
	@test -s $@ || { cat build/xschem/$*.log >&2; echo "error: xschem wrote no $@" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { rm -f $@; echo "error: $@ has no .subckt $*" >&2; exit 1; }

# Python packages of the measurements
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

check: netlists venv
	$(VPY) tests/check_netlists.py

test: check
	$(VPY) -m pytest -v tests

# S-parameters and noise at typical, with a Touchstone file and a plot
typical: netlists venv
	$(SIM) sparam --corner tt --samples 0
	$(SIM) noise --corner tt --samples 0
	$(VPY) -m elkloop.report build/signoff/elkloop.sim.sparam/spec/sparam/tt \
	  build/signoff/elkloop.sim.noise/spec/noise/tt build/typical/elkloop_tt \
	  --title "elkloop at tt, schematic"

# Design runs outside sign-off, logged in build/design
design-runs: netlists venv
	@mkdir -p build/design
	for c in $(CORNERS); do $(DESIGN) openloop --corner $$c --samples 0 || exit 1; done 2>&1 | tee build/design/openloop.log
	$(DESIGN) yin --corner ff_cold --samples 0 2>&1 | tee build/design/yin.log
	for c in $(CORNERS); do $(SIM) headroom --corner $$c --samples 0 || exit 1; done 2>&1 | tee build/design/headroom.log
	$(DESIGN) dcshort --corner tt --samples 0 2>&1 | tee build/design/dcshort.log
	$(MAKE) --no-print-directory bias-loop

# Bias network with the follower's gate brought out as vf, for its loop gain
build/design/lna_bias_open.spice: build/xschem/lna_bias.spice
	@mkdir -p build/design
	sed -e 's/^\.subckt lna_bias iref /.subckt lna_bias_open iref vf /' \
	  -e 's/^XM7 vdd iref vb /XM7 vdd vf vb /' $< > $@
	@test $$(grep -c '^\.subckt lna_bias_open iref vf \|^XM7 vdd vf vb ' $@) = 2 \
	  || { rm -f $@; echo "error: $< no longer has the follower XM7 vdd iref vb" >&2; exit 1; }

bias-loop: build/design/lna_bias_open.spice venv
	@mkdir -p build/design
	for c in $(CORNERS); do signoff sim benches/design/biasloop.toml biasloop --corner $$c --samples 0 || exit 1; done 2>&1 \
	  | tee build/design/biasloop.log

# Whole sign-off of every configuration
signoff: netlists venv
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

clean:
	rm -rf build/xschem build/signoff build/typical build/design

# Corner sweep and gate-resistance noise, outside sign-off
.PHONY: sweep gate-noise

sweep: netlists venv
	$(VPY) -m elkloop.sweep --jobs 8

gate-noise: netlists venv
	@mkdir -p build/gate
	$(VPY) benches/design/gate_noise.py 2>&1 | tee build/gate/gate-noise.log
