# ----------------------------------------------------------------------------
# Makefile   layouts, netlists, tests and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= python3
BUILD   ?= build
CELL    ?=
CELLS   := $(shell $(PYTHON) -c "from retrack.blocks import CELLS; print(' '.join(sorted(CELLS)))" 2>/dev/null)
CONFIGS := signoff/tracking_frontend.toml
CONFIG   = $(firstword $(foreach config,$(CONFIGS),$(if $(shell grep -l '"$(CELL)"' $(config)),$(config))))

empty   :=
space   := $(empty) $(empty)
comma   := ,
CHECKS  := $(subst $(space),$(comma),$(filter drc lvs pex,$(MAKECMDGOALS)))

.PHONY: all digital gds test unit markers placement signoff characterise pending sizing drc lvs pex only deps clean

# ---------------------------------------------------------------- layouts ---

all: deps digital
	$(PYTHON) -m retrack.build --out $(BUILD)

gds: deps
	@test -n "$(CELL)" || { echo "usage: make gds CELL=name (cells: $(CELLS))"; exit 2; }
	$(PYTHON) -m retrack.build --out $(BUILD) $(CELL)

# --------------------------------------------------------- digital models ---

digital:
	$(PYTHON) -m retrack.digital --out $(BUILD)/digital

# ------------------------------------------------------------------ tests ---

test: unit all markers placement signoff characterise pending

unit: deps
	$(PYTHON) -m pytest -q tests

markers: all
	$(PYTHON) -m retrack.check markers $(BUILD)/gds/*.gds

placement: all
	$(PYTHON) -m retrack.check placement $(BUILD)/reports/*.placement.json

signoff: all
	signoff run signoff/tracking_frontend.toml

# Figures that no row holds, printed at every corner. signoff run leaves out a
# bench that no row reads, so the charge of the switch network is run here.
characterise: all
	@for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/tracking_frontend.toml sw_inject --corner $$corner \
	        --out $(BUILD)/characterise/sw_inject_$$corner || exit 1; \
	done

pending:
	@echo "---- signoff/pending: open items ----"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'

# ----------------------------------------------------------------- sizing ---

sizing: deps
	$(PYTHON) -m retrack.size --sizes specs/fe_1v2.sizes.toml
	cp $(BUILD)/sizing/fe_1v2.report.txt doc/fe_1v2_sizing.txt
	$(PYTHON) -m retrack.size currents --sizes specs/fe_1v2.sizes.toml && cp $(BUILD)/sizing/fe_1v2.currents.txt doc/fe_1v2_currents.txt

# --------------------------------------------------------- single checks ---

drc lvs pex: only
	@:

only: all
	@test -n "$(CELL)" || { echo "usage: make drc lvs pex CELL=name"; exit 2; }
	@test -n "$(CONFIG)" || { echo "no signoff configuration lists $(CELL)"; exit 2; }
	signoff run $(CONFIG) --only $(CHECKS)

# ----------------------------------------------------------------- set-up ---

deps: $(BUILD)/.deps

$(BUILD)/.deps: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -c "import klayout.db, pytest, numpy" 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

clean:
	rm -rf $(BUILD)
