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
PACKAGES := numpy scipy pytest matplotlib

.PHONY: all deps loop osc psr duty pump logic table flow relock model-card bench cosim test check clean psr-window layout layout-view layout-png ring datasheet budget crossings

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
# signoff sim exits 1 while a row of the model bench is unmet, so the card is taken from a run
# whose bench printed its cold start figure
model-card: deps layout-view
	-signoff sim $(CONFIG) model --corner tt --out $(BUILD)/model_card
	grep -q '^coldstart_us = ' $(BUILD)/model_card/spec/model/tt/command.log
	cp $(BUILD)/model_card/spec/model/tt/ring_tt.sp model/ring_tt.sp

# Random jitter at 480 MHz and tt on the extracted cell, the loop's g and dither from the model on
# CARD; the phase noise plot and the recorded result go to doc
budget: deps cosim layout-view
	$(PYTHON) -m doorail.budget --card $(CARD) --folder $(BUILD)/budget --csv $(BUILD)/budget/phase_noise.csv \
	  --plot doc/runs/budget_phase_noise.png --record doc/runs/budget.txt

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

$(LAYOUT)/dco.spice: $(LAYOUT)/dco.gds layout/extract.tcl layout/isolated_nodes.py layout/sorted_capacitors.py circuits/dco.sp
	cd $(LAYOUT) && DCO_GDS=dco.gds DCO_SCHEMATIC=$(abspath circuits/dco.sp) DCO_SPICE=dco.spice.part \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath layout/extract.tcl) > extract.log 2>&1 \
	  || { echo "layout: extraction failed (see $(LAYOUT)/extract.log)"; exit 1; }
	grep -q '^.subckt dco ' $(LAYOUT)/dco.spice.part || { echo "layout: extraction wrote no dco subcircuit"; exit 1; }
	$(PYTHON) layout/isolated_nodes.py $(LAYOUT)/dco.spice.part || { echo "layout: isolated nodes not merged"; exit 1; }
	$(PYTHON) layout/sorted_capacitors.py $(LAYOUT)/dco.spice.part || { echo "layout: capacitors not sorted"; exit 1; }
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
# The commit and the state of the tree are taken before the runs and written beside them
# afterwards, because signoff empties its run folders when it starts.
check: deps cosim test layout-view
	status=0; rm -f $(BUILD)/dco_signoff.status; \
	commit=$$(git rev-parse HEAD 2>/dev/null); \
	tree=$$(git status --porcelain 2>/dev/null | grep -q . && echo modified || echo clean); \
	( signoff run -j 1 $(DCO_CONFIG) > $(BUILD)/dco_signoff.log 2>&1; echo $$? > $(BUILD)/dco_signoff.status; \
	  cat $(BUILD)/dco_signoff.log ) & cell=$$!; \
	signoff run -j $(RUNS) $(CONFIG) || status=1; \
	wait $$cell; \
	for run in doorail dco; do [ ! -d $(BUILD)/signoff/$$run ] || \
	  printf 'commit = %s\ntree = %s\n' "$$commit" "$$tree" > $(BUILD)/signoff/$$run/run.txt; done; \
	[ "$$(cat $(BUILD)/dco_signoff.status 2>/dev/null)" = 0 ] || { echo "check: the drawn cell's sign-off failed"; status=1; }; \
	exit $$status

# the datasheet and its plots from the last sign-off run, or from RUN and CELL_RUN
RUN ?= $(BUILD)/signoff/doorail
CELL_RUN ?= $(BUILD)/signoff/dco
datasheet: deps
	$(PYTHON) -m doorail.datasheet --run $(RUN) --cell-run $(CELL_RUN) --out doc

# Once, outside CI: each block's shortest bench at the five crossings of the ranges, CORES at a
# time, into doc/runs/crossings.md; failed runs stand in the table and do not stop the target.
# ONLY=transfer,pump reruns those benches and keeps the others' runs.
CORES ?= 3
crossings: deps cosim layout-view
	$(PYTHON) -m doorail.crossings --cores $(CORES) $(if $(ONLY),--only $(ONLY))

clean:
	rm -rf $(BUILD)
