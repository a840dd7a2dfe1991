# ------------------------------------------------------------------
# Makefile: views, sign-off and tests
# ------------------------------------------------------------------

BASE_PYTHON ?= python3
PYTHON_EXE  ?= /opt/eda/bin/python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
KITS        := sky130A ihp-sg13g2
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LVS_KIT     := ihp-sg13g2

.PHONY: all views signoff test check-rings lvs-klayout views-commit clean

all: views signoff

# ---------------------------------------------------------------- environment
# Remade whenever pyproject.toml is newer than the last install.
$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

# ---------------------------------------------------------------- views
BLOCKS      := designs/bandgap/sky130A/bandgap.toml

views: $(VENV)/installed
	@for kit in $(KITS); do \
	    $(PYTHON) -m arolay build --kit $$kit --out build || exit 1; \
	done
	@for block in $(BLOCKS); do \
	    $(PYTHON) -m arolay block $$block --out build || exit 1; \
	done

# Refresh the committed LEF and symbols after a deliberate change.
views-commit: views
	@for kit in $(KITS); do \
	    mkdir -p views/$$kit/lef views/$$kit/sym; \
	    cp build/$$kit/lef/*.lef views/$$kit/lef/; \
	    cp build/$$kit/sym/*.sym views/$$kit/sym/; \
	done

# ---------------------------------------------------------------- sign-off
signoff: views
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------------- own checks
check-rings: views
	@status=0; \
	for kit in $(KITS); do \
	    arrays="$$($(PYTHON) -m arolay list --kit $$kit)" || exit 2; \
	    test -n "$$arrays" || { echo "check-rings: no arrays in the $$kit catalogue"; exit 2; }; \
	    for array in $$arrays; do \
	        $(PYTHON) -m arolay.checks.rings build/$$kit/gds/$$array.gds $$array --kit $$kit || status=1; \
	    done; \
	done; \
	exit $$status

# The kit's own KLayout LVS deck on every SG13G2 unit and array, against
# the netlister's CDL view of it.
lvs-klayout: views
	@cells="$$($(PYTHON) -m arolay list --kit $(LVS_KIT) --cells)" || exit 2; \
	test -n "$$cells" || { echo "lvs-klayout: no cells of $(LVS_KIT)"; exit 2; }; \
	status=0; \
	for cell in $$cells; do \
	    printf '%s: ' $$cell; \
	    PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) -m arolay.checks.lvs_klayout build/$(LVS_KIT)/gds/$$cell.gds \
	        build/$(LVS_KIT)/cdl/$$cell.cdl $$cell --run build/lvs_klayout/$$cell || status=1; \
	done; \
	exit $$status

# ---------------------------------------------------------------- tests
test: $(VENV)/installed
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
