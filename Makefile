# ==============================================================================
# Makefile   set-up, build, tests and sign-off of COPSE
# ==============================================================================

VENV     ?= .venv
PYTHON   := $(VENV)/bin/python
SPEC     ?= specs/uwb_rx.toml
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all venv cells extract wiring test signoff margins settle study clean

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

# Per-finger wiring of the signal arrays, by capacitor sum and by .ac against
# the split schematic, each at its point in the block's schematic .op. It
# reads the cells of make cells.
ARRAYS := lna_xm1 lna_xm2 lna_xmp lna_xm3 lna_xm4

wiring: venv
	for cell in $(ARRAYS); do signoff extract signoff/lna.toml $$cell || exit 1; done
	$(PYTHON) -m copse.measure.wiring $(ARRAYS)

# ------------------------------------------------------------------------------
# Schematic runs outside CI
# ------------------------------------------------------------------------------
# Saturation margins probe devices, so they run on the schematic only. The
# settle and step of the two-tone bench are shown at ss_hot on the worst pair.

margins: cells
	signoff sim signoff/study.toml margins --schematic

# Every bench of a candidate at the five corners and the three crossings
# (slow-cold at 1.08 V, fast-hot at 1.08 V and at 1.32 V). The candidate is
# written as lna for the runs and the spec's choice is written back after. A
# missed row makes signoff sim exit 1, so each call runs whatever the one
# before it reported.
CANDIDATE ?= lna_ssf
JOBS      ?= 4
CROSSINGS := "--corner ss_hot --at temp=-40" "--corner ff_cold --at temp=85 --at vdd=1.08" "--corner ff_cold --at temp=85"

study: venv
	mkdir -p build/study
	$(PYTHON) -m copse build --spec $(SPEC) --no-layout --block $(CANDIDATE)
	{ signoff sim signoff/lna.toml op sp noise ip3 --schematic -j $(JOBS); \
	  signoff sim signoff/study.toml lowband margins contributions split gains --schematic --samples 0 -j $(JOBS); \
	  signoff sim signoff/study.toml startup --schematic --samples 0 -j $(JOBS) --at tramp=10n,1u; \
	  for crossing in $(CROSSINGS); do \
	    signoff sim signoff/study.toml op sp lowband noise ip3 margins contributions split gains \
	      --schematic --samples 0 -j $(JOBS) $$crossing; \
	    signoff sim signoff/study.toml startup --schematic --samples 0 -j $(JOBS) --at tramp=10n,1u $$crossing; \
	  done; } 2>&1 | tee build/study/$(CANDIDATE).txt
	$(PYTHON) -m copse build --spec $(SPEC) --no-layout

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
