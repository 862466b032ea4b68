# ==============================================================================
# Makefile   set-up, build, tests and sign-off of COPSE
# ==============================================================================

VENV     ?= .venv
PYTHON   := $(VENV)/bin/python
SPEC     ?= specs/uwb_rx.toml
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all venv cells extract test signoff margins settle clean

all: signoff

# ------------------------------------------------------------------------------
# Virtual environment
# ------------------------------------------------------------------------------

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

venv: $(VENV)/installed

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

cells: venv
	$(PYTHON) -m copse build --spec $(SPEC) --out build/cells

# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

extract: venv
	$(PYTHON) -m copse extract --device sg13_lv_nmos --L 0.13u --corners cornerMOSlv --jobs 2

# ------------------------------------------------------------------------------
# Schematic runs outside CI
# ------------------------------------------------------------------------------
# Saturation margins probe devices, so they run on the schematic only. The
# settle and step of the two-tone bench are shown at ss_hot on the worst pair.

margins: cells
	signoff sim signoff/study.toml margins --schematic

settle: cells
	signoff sim signoff/lna.toml ip3 --corner ss_hot --schematic --at settle=20n,40n,80n
	signoff sim signoff/lna.toml ip3 --corner ss_hot --schematic --at tmax=1p,2p,4p

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/lna.toml

clean:
	rm -rf build spec
