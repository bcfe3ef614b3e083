# doorail

CORNER ?= tt
CORNERS := tt ss ff
CONFIG := signoff/doorail.toml
PYTHON ?= python3
BUILD := build

# signoff starts the runs in the order of the rows, longest bench first; each bench runs two
# decks side by side, so four workers fill the eight cores.
RUNS ?= 4

# the Python packages the project imports
PACKAGES := numpy scipy pytest

.PHONY: all deps loop osc psr duty pump logic table relock model-card bench cosim test check clean psr-window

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
loop: deps cosim
	signoff sim $(CONFIG) loop --corner $(CORNER)

# one block bench at one corner; at tt the psr and duty benches also run their mismatch
# samples, RUNS at a time
osc psr duty pump: deps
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

# hop and relock on the loop model, with the committed tt card unless CARD is given
FROM ?= 8
TO ?= 15
CARD ?= model/ring_tt.sp
relock: deps
	$(PYTHON) -m model.relock --from $(FROM) --to $(TO) --card $(CARD) --folder $(BUILD)/relock

# fit the ring model at tt through the model bench and keep its card for the logic bench
# signoff sim exits 1 while random_jitter has no figure, so the card is taken from a run whose
# bench printed its last figure
model-card: deps
	-signoff sim $(CONFIG) model --corner tt --out $(BUILD)/model_card
	grep -q '^coldstart_us = ' $(BUILD)/model_card/spec/model/tt/command.log
	cp $(BUILD)/model_card/spec/model/tt/ring_tt.sp model/ring_tt.sp

# Verilator model of the logic for d_cosim
cosim: $(BUILD)/cosim/doorail_cosim.so

$(BUILD)/cosim/doorail_cosim.so: $(wildcard rtl/*.sv rtl/*.v)
	$(PYTHON) -m doorail.cosim $(BUILD)/cosim

test: deps
	$(PYTHON) -m pytest -q tests

check: deps cosim test
	signoff run -j $(RUNS) $(CONFIG)

clean:
	rm -rf $(BUILD)
