# ==============================================================================
# Makefile   build, test and sign off the COPSE blocks
# ==============================================================================

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
SPEC     ?= specs/uwb_rx.toml
export PDK_ROOT

.PHONY: all cells test signoff clean

all: cells signoff

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

cells:
	$(PYTHON) -m copse build --spec $(SPEC) --out build/cells

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/lna.toml

clean:
	rm -rf build spec
