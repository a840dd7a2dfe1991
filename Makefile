# ------------------------------------------------------------------
# Makefile: views, sign-off and tests
# ------------------------------------------------------------------

BASE_PYTHON ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
KIT         := sky130A
BUILD       := build/$(KIT)
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ARRAYS       = $(shell $(PYTHON) -m arolay list --kit $(KIT))

.PHONY: all views signoff test check-rings views-commit clean

all: views signoff

# ---------------------------------------------------------------- environment
# Remade whenever pyproject.toml is newer than the last install.
$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# ---------------------------------------------------------------- views
views: $(VENV)/installed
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
check-rings: views
	@test -n "$(ARRAYS)" || { echo "check-rings: no arrays in the $(KIT) catalogue"; exit 2; }
	@status=0; \
	for array in $(ARRAYS); do \
	    $(PYTHON) -m arolay.checks.rings $(BUILD)/gds/$$array.gds $$array || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------------- tests
test: $(VENV)/installed
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
