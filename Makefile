# koibis study and checks
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

.PHONY: venv study budget check test release-build signoff signoff-peer paths between pending clean need-python need-simulation need-signoff need-sta

# Stop on a missing tool with one line
need-python:
	@command -v $(PYTHON) >/dev/null || { echo "koibis: $(PYTHON) is not on PATH; the study needs Python 3.11" >&2; exit 1; }

need-simulation:
	@command -v ngspice >/dev/null || { echo "koibis: ngspice is not on PATH; koibis runs every deck with ngspice 45" >&2; exit 1; }
	@[ -d "$${PDK_ROOT:-/nonexistent}/ihp-sg13g2" ] || { echo "koibis: PDK_ROOT does not hold the ihp-sg13g2 kit" >&2; exit 1; }

need-sta:
	@command -v yosys >/dev/null || { echo "koibis: yosys is not on PATH; the timed paths map sta/paths.v with it" >&2; exit 1; }
	@command -v sta >/dev/null || { echo "koibis: sta (OpenSTA) is not on PATH; the timed paths and the comparison read liberty/ with it" >&2; exit 1; }

need-signoff:
	@command -v signoff >/dev/null || { echo "koibis: signoff is not on PATH; make check signs off with it" >&2; exit 1; }

# Set up the virtual environment
$(VENV)/installed: pyproject.toml | need-python
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

venv: $(VENV)/installed

# Set up the outside IBIS readers
# Keep the readers and their pinned packages out of .venv, so that they never change what the study runs with.
READERS_VENV := .venv-readers

$(READERS_VENV)/installed: tests/outside_readers/requirements.txt | need-python
	$(PYTHON) -m venv $(READERS_VENV)
	$(READERS_VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r tests/outside_readers/requirements.txt
	touch $@

.PHONY: readers
readers: $(READERS_VENV)/installed

# Set up CharLib for the peer, apart from .venv because it pins numpy below 2
CHARLIB_VENV := .venv-charlib

$(CHARLIB_VENV)/installed: charlib/requirements.txt | need-python
	$(PYTHON) -m venv $(CHARLIB_VENV)
	$(CHARLIB_VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r charlib/requirements.txt
	touch $@

# Run the study, then the peer: CharLib's Liberty, the timed paths and OpenSTA beside the playback
study: need-simulation need-sta venv
	$(PY) -m koibis study --jobs $(JOBS)
	$(MAKE) --no-print-directory peer
	$(PY) -m koibis paths --jobs $(JOBS) --report reports/timed_paths.md
	$(PY) -m koibis between --jobs $(JOBS) --report reports/peer_between.md
	$(PY) -m koibis compare --jobs $(JOBS)
	$(PY) -m koibis report

# Characterise the output pads with CharLib and write liberty/
.PHONY: peer
peer: need-simulation venv $(CHARLIB_VENV)/installed
	$(PY) -m koibis peer --jobs $(JOBS)

# Choose the gate slices on the training loads and write the error budget (typ only, a stage of its own)
budget: need-simulation venv
	$(PY) -m koibis budget --jobs $(JOBS)

test: need-simulation venv readers $(CHARLIB_VENV)/installed
	$(PY) -m pytest -v

# Rebuild the released set into build/release/ only
# CI never writes ibis/, so signoff's [[rebuilt]] compares the committed ibis/ with this fresh build.
release-build: need-simulation venv
	$(PY) -m koibis build --chosen --jobs $(JOBS)
	$(PY) -m koibis release

# Refuse an accuracy or fault row on the unmet list, before any test or signoff runs
pending: venv
	$(PY) -m koibis pending

# Give the judge's benches the machine's cores: six released pads at three corners are about 3,300 core-s of
# netlist and playback runs
signoff: need-signoff pending release-build
	KOIBIS_JUDGE_JOBS=$(JOBS) signoff run signoff/koibis.toml

# Sign off the peer's Liberty against a fresh CharLib run, and time the whole paths with it
# CI never writes liberty/, so signoff's [[rebuilt]] compares the committed libraries with build/peer/liberty/.
signoff-peer: need-signoff need-simulation pending $(CHARLIB_VENV)/installed
	$(PY) -m koibis standin-netlist build/peer/sg13g2_io_standin.sp
	$(PY) -m koibis peer --jobs $(JOBS) --out build/peer/liberty
	signoff run signoff/charlib.toml

paths: need-simulation need-sta venv
	$(PY) -m koibis paths --jobs $(JOBS)

# Read the committed liberty/ between its grid points against the netlist
between: need-simulation venv
	$(PY) -m koibis between --jobs $(JOBS)

check: need-simulation need-signoff pending test signoff signoff-peer paths between

clean:
	rm -rf build
