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
CORNERS := tt ss_cold ff_cold ff_hot ss_hot_low

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# xschem keeps only the last --tcl option, so every setting shares one string.
# Disk undo and the bespice listen port both collide when several xschem
# processes start in the same second.
XSCHEM_TCL := set top_is_subckt 1; set undo_type memory; set bespice_listen_port {}

.PHONY: all netlists venv model model-iip3 check test typical stability-plot design-runs signoff datasheet-plots clean

all: netlists model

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

# Verilog-A model, compiled by OpenVAF
model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log >&2; exit 1; }
	@test -s $@ || { echo "error: openvaf wrote no $@" >&2; exit 1; }

# Model IIP3 at 1.5 GHz against the transistors at each corner, nominal devices
MODEL_IIP3_RUNS := $(foreach corner,$(CORNERS),model.$(corner) twotone.$(corner))
MODEL_IIP3_JOBS ?= 3

model-iip3: netlists venv layout model
	@rm -rf build/model-iip3
	@$(MAKE) --no-print-directory -j $(MODEL_IIP3_JOBS) $(MODEL_IIP3_RUNS:%=build/model-iip3/%.log)
	$(VPY) -m elkloop.model_iip3 build/model-iip3 | tee build/model-iip3/table.txt

# Run one bench at one corner, named as BENCH.CORNER
build/model-iip3/%.log:
	@mkdir -p build/model-iip3
	@echo "model-iip3: $(word 1,$(subst ., ,$*)) at $(word 2,$(subst ., ,$*))"
	@$(SIM) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --samples 0 --out build/model-iip3/$* \
	  > $@.part 2>&1 || { tail -20 $@.part >&2; exit 1; }
	@mv $@.part $@

# Python packages of the measurements
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

check: netlists venv
	$(VPY) tests/check_netlists.py

test: check model
	$(VPY) -m pytest -v tests

# S-parameters, noise and noise parameters at typical, with a Touchstone file and a plot
typical: netlists venv layout
	$(SIM) sparam --corner tt --samples 0
	$(SIM) noise --corner tt --samples 0
	@mkdir -p build/typical
	$(RECEIVER_SIM) noiseparams --at source=$(NOISE_SOURCES) --out build/typical/noiseparams \
	  > build/typical/noiseparams.log 2>&1 || { tail -20 build/typical/noiseparams.log >&2; exit 1; }
	$(VPY) -m elkloop.report build/signoff/elkloop.sim.sparam/spec/sparam/tt \
	  build/signoff/elkloop.sim.noise/spec/noise/tt build/typical/elkloop_tt \
	  --noise-params build/typical/noiseparams --title "elkloop at tt, extracted core, make typical"

# mu with S11, S21 and S22 at ff_cold, the corner of lowest mu
stability-plot: netlists venv layout
	$(SIM) sparam --corner ff_cold --samples 0
	$(VPY) -m elkloop.stability build/signoff/elkloop.sim.sparam/spec/sparam/ff_cold \
	  doc/elkloop_mu_ff_cold.png --title "elkloop at ff_cold, extracted core, make stability-plot"

# Design runs outside sign-off, logged in build/design
design-runs: netlists venv layout
	@mkdir -p build/design
	for c in $(CORNERS); do $(DESIGN) openloop --corner $$c --samples 0 || exit 1; done 2>&1 | tee build/design/openloop.log
	$(DESIGN) yin --corner ff_cold --samples 0 2>&1 | tee build/design/yin.log
	for c in $(CORNERS); do $(SIM) headroom --corner $$c --samples 0 || exit 1; done 2>&1 | tee build/design/headroom.log
	$(DESIGN) dcshort --corner tt --samples 0 2>&1 | tee build/design/dcshort.log

# Whole sign-off of every configuration
signoff: netlists venv layout model
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# Datasheet plots from the data of the last make signoff
datasheet-plots: venv layout-png
	$(VPY) -m elkloop.datasheet build/signoff/elkloop/spec doc

clean:
	rm -rf build/xschem build/signoff build/typical build/design build/model build/layout \
	  build/sweep build/sweep-schematic build/gate build/noise-shares build/model-iip3 build/receiver

# Corner sweep and gate-resistance noise, outside sign-off
.PHONY: sweep sweep-schematic gate-noise

sweep: netlists venv layout
	$(VPY) -m elkloop.sweep --jobs 8

sweep-schematic: netlists venv
	$(VPY) -m elkloop.sweep --jobs 8 --schematic --out build/sweep-schematic

gate-noise: netlists venv
	@mkdir -p build/gate
	$(VPY) benches/design/gate_noise.py 2>&1 | tee build/gate/gate-noise.log

# Core layout in Magic, and a picture of it
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

define LAYOUT_PNG
import struct, sys, zlib
import klayout.lay as lay
gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props("$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 800)
image = open(png, "rb").read()
text = b"Software\0make layout-png, from " + gds.encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
open(png, "wb").write(image[:33] + chunk + image[33:])
endef
export LAYOUT_PNG

.PHONY: layout layout-draw lef layout-png

# The drawn core and its LEF, both judged by make signoff
layout: lef

# Magic stops at the first Tcl error and writes nothing, so an empty build/layout is a failure.
layout-draw:
	@rm -rf build/layout
	@mkdir -p build/layout
	@echo "layout lna_core"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log >&2; echo "error: magic failed on layout/lna_core.tcl" >&2; exit 1; }
	@test -s build/layout/lna_core.gds && test -s build/layout/lna_core.mag \
	  || { tail -20 build/layout/magic.log >&2; echo "error: magic wrote no build/layout/lna_core.gds" >&2; exit 1; }
	@grep "^lna_core: " build/layout/magic.log

# Write the LEF from the drawn core's .mag
lef: layout-draw
	@echo "lef lna_core"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/lna_core_lef.tcl < /dev/null > build/layout/lef.log 2>&1 \
	  || { tail -20 build/layout/lef.log >&2; echo "error: magic failed on layout/lna_core_lef.tcl" >&2; exit 1; }
	@test -s build/layout/lna_core.lef \
	  || { tail -20 build/layout/lef.log >&2; echo "error: magic wrote no build/layout/lna_core.lef" >&2; exit 1; }
	@grep "^lna_core: " build/layout/lef.log

layout-png: layout
	@$(PYTHON_EXE) -c "$$LAYOUT_PNG" build/layout/lna_core.gds doc/lna_core_layout.png
	@echo "layout-png: wrote doc/lna_core_layout.png from build/layout/lna_core.gds"

# Shares of F - 1 by element in the working tree at the noise corner
.PHONY: noise-shares

noise-shares: netlists venv layout
	$(VPY) -m elkloop.noise_shares

# Receiver figures at tt, outside sign-off, each with its plot in doc/
RECEIVER_JOBS ?= 2
RECEIVER_SIM := signoff sim benches/receiver/receiver.toml --corner tt --samples 0 -j $(RECEIVER_JOBS)
RECEIVER := $(VPY) -m elkloop.receiver
COMPRESSION_LEVELS := -36,-26,-23,-21,-20,-19,-18,-17,-15
NOISE_SOURCES := 0,1,2,3,4,5,6,7,8
BOTH_REFERENCES := ptat=0,1
THREE_TEMPERATURES := temp=-40,27,125
REFERENCE_SWEEP := 2.0e-4,2.4e-4,2.8e-4,3.2e-4,3.6e-4,4.0e-4,4.4e-4,4.8e-4,5.2e-4,5.6e-4,6.0e-4,6.4e-4

# Run signoff sim with the arguments $(2) into build/receiver/$(1). call splits at commas,
# so lists with commas come from variables.
define receiver_sim
	@mkdir -p build/receiver
	@echo "$(1): signoff sim $(2)"
	@$(RECEIVER_SIM) $(2) --out build/receiver/$(1) > build/receiver/$(1).log 2>&1 \
	  || { tail -20 build/receiver/$(1).log >&2; exit 1; }
endef

.PHONY: receiver receiver-compression receiver-ports receiver-supply receiver-noise receiver-reference

receiver: receiver-compression receiver-ports receiver-supply receiver-noise receiver-reference

receiver-compression: netlists venv layout
	$(call receiver_sim,compression,compression --at level=$(COMPRESSION_LEVELS))
	$(RECEIVER) compression build/receiver/compression --target "make $@" \
	  --plot doc/receiver_compression.png | tee build/receiver/compression.txt

receiver-ports: netlists venv layout
	$(call receiver_sim,ports,ports)
	$(RECEIVER) ports build/receiver/ports --target "make $@" \
	  --plot doc/receiver_ports.png | tee build/receiver/ports.txt

receiver-supply: netlists venv layout
	$(call receiver_sim,supply,supply)
	$(RECEIVER) supply build/receiver/supply --target "make $@" \
	  --plot doc/receiver_supply.png | tee build/receiver/supply.txt

receiver-noise: netlists venv layout
	$(call receiver_sim,noise,noiseparams --at source=$(NOISE_SOURCES))
	$(RECEIVER) noise build/receiver/noise --target "make $@" \
	  --plot doc/receiver_noise.png | tee build/receiver/noise.txt

receiver-reference: netlists venv layout
	$(call receiver_sim,reference-sweep,reference --at ptat=0 --at iref=$(REFERENCE_SWEEP))
	$(call receiver_sim,reference-temperature,reference --at $(BOTH_REFERENCES) --at $(THREE_TEMPERATURES))
	$(RECEIVER) reference build/receiver/reference-sweep --temperature build/receiver/reference-temperature \
	  --target "make $@" --plot doc/receiver_reference.png | tee build/receiver/reference.txt
