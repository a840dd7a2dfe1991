# ------------------------------------------------------------------
# Makefile: views, sign-off and tests
# ------------------------------------------------------------------

PYTHON  ?= python3
KIT     := sky130A
BUILD   := build/$(KIT)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ARRAYS   = $(shell $(PYTHON) -m arolay list --kit $(KIT))

.PHONY: all views signoff test check-rings ratio views-commit clean

all: views signoff

# ---------------------------------------------------------------- views
views:
	$(PYTHON) -m arolay build --kit $(KIT) --out build

# Refresh the committed LEF and symbols after a deliberate change.
views-commit: views
	mkdir -p views/$(KIT)/lef views/$(KIT)/sym
	cp $(BUILD)/lef/*.lef views/$(KIT)/lef/
	cp $(BUILD)/sym/*.sym views/$(KIT)/sym/

# ---------------------------------------------------------------- sign-off
signoff: views
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------------- own checks
check-rings:
	@test -n "$(ARRAYS)" || { echo "check-rings: no arrays in the $(KIT) catalogue"; exit 2; }
	@status=0; \
	for array in $(ARRAYS); do \
	    $(PYTHON) -m arolay.checks.rings $(BUILD)/gds/$$array.gds $$array || status=1; \
	done; \
	exit $$status

# Extracted 1:8 ratio at every corner, while signoff refuses the ratio bench.
ratio: views
	signoff extract signoff/prims_sky130.toml pnp_1x8
	$(PYTHON) -m arolay.checks.ratio signoff/prims_sky130.limits.toml build/extracted/pnp_1x8.spice

# ---------------------------------------------------------------- tests
test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
