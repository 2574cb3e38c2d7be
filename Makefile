# =============================================================================
# Makefile          build, extract and sign off the rh cells
# =============================================================================

PYTHON  ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG   = signoff/rhcells.toml

VENV     = .venv
STAGE    = $(PYTHON) -m iterchain.stage

# The venv does not exist yet during set-up, and importing the package could
# pull in its dependencies, so set-up runs the timer as a plain script.
BOOT     = python3 iterchain/stage.py

.DEFAULT_GOAL := all
.PHONY: all test setup cells extract characterise views geometry seu report signoff unit clean

# -----------------------------------------------------------------------------
# Top level
# -----------------------------------------------------------------------------

# Later steps run in a sub-make, so they start only after set-up and stop at
# the first failure, also under -j.
all: setup
	$(MAKE) --no-print-directory signoff

test: setup
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory signoff

# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------

setup: $(VENV)/.installed

$(VENV)/bin/python:
	$(BOOT) venv -- python3 -m venv $(VENV)

$(VENV)/.installed: pyproject.toml | $(VENV)/bin/python
	$(BOOT) setup -- $(VENV)/bin/python -m pip install --editable '.[test]'
	touch $@

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

cells:
	$(STAGE) draw -- $(PYTHON) -m iterchain build

# The library's cells and the kit's reference flip-flop of the SEU study
CELLS     = $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' $(CONFIG) | tr -d '",')
REFERENCE = sg13g2_dfrbp_1

extract: cells
	$(STAGE) extract -- $(SIGNOFF) extract $(CONFIG) $(CELLS) $(REFERENCE)

# Cells with a characterised function; a drawn cell outside this list stands
# on signoff/pending until the characteriser takes its kind
CHARACTERISED = rh_dlhq_1

characterise: extract
	$(STAGE) characterise -- $(PYTHON) -m iterchain.characterise $(CHARACTERISED)

views: characterise
	$(STAGE) views -- $(PYTHON) -m iterchain.verilog $(CELLS)

geometry: extract
	$(STAGE) geometry -- sh -c 'for cell in $(CELLS); do $(PYTHON) -m iterchain.geometry $$cell || exit 1; done'

seu: extract
	$(STAGE) seu -- $(PYTHON) -m iterchain.seu.study

report: seu geometry
	$(STAGE) report -- $(PYTHON) -m iterchain.seu.report

signoff: views report
	@echo "==== open items (signoff/pending) ===="
	@if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no signoff/pending)"; fi
	$(STAGE) signoff -- $(SIGNOFF) run $(CONFIG)

# The second-opinion tests simulate the extracted latch, so the unit tests
# run after the extraction.
unit: extract
	$(STAGE) unit -- $(PYTHON) -m pytest -q tests

clean:
	rm -rf build
