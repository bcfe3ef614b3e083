# doorail

CORNER ?= tt
CORNERS := tt ss ff
CONFIG := signoff/doorail.toml
DCO_CONFIG := signoff/dco.toml
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
BUILD := build

# signoff starts the runs in the order of the rows, longest bench first; each bench runs two
# decks side by side, so four workers fill the eight cores.
RUNS ?= 4

# the Python packages the project imports
PACKAGES := numpy scipy pytest

.PHONY: all deps loop osc psr duty pump logic table flow relock model-card bench cosim test check clean psr-window layout layout-view layout-png ring

all: cosim

# refuse an empty corner and any corner the limits do not define
ifneq ($(words $(CORNER)) $(filter $(CORNER),$(CORNERS)),1 $(CORNER))
$(error CORNER=$(CORNER) is not a corner of this design: use one of $(CORNERS))
endif

# Install the packages only when one of them fails to import, so the step is quick on a
# machine that has them all
deps:
	@$(PYTHON) -c "$(foreach package,$(PACKAGES),import $(package);)" 2>/dev/null || \
	  { echo "installing $(PACKAGES)"; $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES); }

# closed loop on transistors at one corner
loop: deps cosim layout-view
	signoff sim $(CONFIG) loop --corner $(CORNER)

# one block bench at one corner; at tt the psr and duty benches also run their mismatch
# samples, RUNS at a time
osc psr duty pump: deps layout-view
	signoff sim $(CONFIG) $@ --corner $(CORNER) -j $(RUNS)

# Once: the psr bench's CI window against a run of three tone periods at tt (doc/runs)
psr-window: deps
	signoff sim $(CONFIG) psr --corner tt --samples 0 -j 1 --out $(BUILD)/psr_window
	$(PYTHON) benches/psr.py --window-check $(BUILD)/psr_window doc/runs/psr_window.txt

logic: deps
	signoff sim $(CONFIG) logic

# the table hops alone, which judge relock_table
table: deps
	signoff sim $(CONFIG) table

# the logic through the kit's stock flow (flow/run.sh), then its figures
flow: deps
	$(PYTHON) benches/flow.py

# hop and relock on the loop model, with the committed tt card unless CARD is given
FROM ?= 8
TO ?= 15
CARD ?= model/ring_tt.sp
relock: deps
	$(PYTHON) -m model.relock --from $(FROM) --to $(TO) --card $(CARD) --folder $(BUILD)/relock

# fit the ring model at tt through the model bench and keep its card for the logic bench
# signoff sim exits 1 while random_jitter has no figure, so the card is taken from a run whose
# bench printed its last figure
model-card: deps layout-view
	-signoff sim $(CONFIG) model --corner tt --out $(BUILD)/model_card
	grep -q '^coldstart_us = ' $(BUILD)/model_card/spec/model/tt/command.log
	cp $(BUILD)/model_card/spec/model/tt/ring_tt.sp model/ring_tt.sp

# Verilator model of the logic for d_cosim
cosim: $(BUILD)/cosim/doorail_cosim.so

$(BUILD)/cosim/doorail_cosim.so: $(wildcard rtl/*.sv rtl/*.v)
	$(PYTHON) -m doorail.cosim $(BUILD)/cosim

test: deps
	$(PYTHON) -m pytest -q tests

# the drawn oscillator cell and the project's extraction of it, which every bench simulates
LAYOUT := $(BUILD)/layout
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout-view: $(LAYOUT)/dco.spice

$(LAYOUT)/dco.gds: layout/dco.py
	@mkdir -p $(LAYOUT)
	DCO_GDS=$@ $(KLAYOUT) -r layout/dco.py || { echo "layout: drawing failed"; exit 1; }

$(LAYOUT)/dco.spice: $(LAYOUT)/dco.gds layout/extract.tcl circuits/dco.sp
	cd $(LAYOUT) && DCO_GDS=dco.gds DCO_SCHEMATIC=$(abspath circuits/dco.sp) DCO_SPICE=dco.spice.part \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath layout/extract.tcl) > extract.log 2>&1 \
	  || { echo "layout: extraction failed (see $(LAYOUT)/extract.log)"; exit 1; }
	grep -q '^.subckt dco ' $(LAYOUT)/dco.spice.part || { echo "layout: extraction wrote no dco subcircuit"; exit 1; }
	$(PYTHON) layout/isolated_nodes.py $(LAYOUT)/dco.spice.part || { echo "layout: isolated nodes not merged"; exit 1; }
	mv $(LAYOUT)/dco.spice.part $@

# Draw, check and extract the cell, then close the loop on it at CORNER
layout: deps layout-view
	signoff run $(DCO_CONFIG) --only drc,lvs,pex || { echo "layout: drawn checks failed"; exit 1; }
	signoff sim $(DCO_CONFIG) ring --corner $(CORNER) || { echo "layout: ring bench failed"; exit 1; }
	$(MAKE) loop CORNER=$(CORNER) || { echo "layout: loop on the extracted cell failed"; exit 1; }

# the layout's picture in the documentation
layout-png: $(LAYOUT)/dco.gds
	DCO_GDS=$(LAYOUT)/dco.png.gds DCO_PNG=doc/dco_layout.png $(KLAYOUT) -r layout/dco.py

# the drawn ring alone at CORNER
ring: deps layout-view
	signoff sim $(DCO_CONFIG) ring --corner $(CORNER)

# both configurations run, and either one's failure fails the check
# The drawn cell's sign-off runs beside the IP's and prints its report once it has finished.
check: deps cosim test layout-view
	status=0; rm -f $(BUILD)/dco_signoff.status; \
	( signoff run -j 1 $(DCO_CONFIG) > $(BUILD)/dco_signoff.log 2>&1; echo $$? > $(BUILD)/dco_signoff.status; \
	  cat $(BUILD)/dco_signoff.log ) & cell=$$!; \
	signoff run -j $(RUNS) $(CONFIG) || status=1; \
	wait $$cell; \
	[ "$$(cat $(BUILD)/dco_signoff.status 2>/dev/null)" = 0 ] || { echo "check: the drawn cell's sign-off failed"; status=1; }; \
	exit $$status

clean:
	rm -rf $(BUILD)
