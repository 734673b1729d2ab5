# koibis: the two commands of the README, and the steps under them.
#   make study   set up, then run the whole study (every pad of the cell list, corner and variant),
#                release the chosen method's files into ibis/ and write reports/.
#   make check   set up, then the tests, a fresh build of the released set into build/release/, and
#                `signoff run signoff/koibis.toml`. .ci/run calls it.
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
JOBS ?= $(shell nproc)

.PHONY: venv study check test release-build signoff clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

venv: $(VENV)/installed

study: venv
	$(PY) -m koibis study --jobs $(JOBS)

test: venv
	$(PY) -m pytest -q

# CI never writes ibis/: signoff's [[rebuilt]] compares the committed ibis/ with this fresh build/release/.
release-build: venv
	$(PY) -m koibis build --chosen --jobs $(JOBS)
	$(PY) -m koibis release

signoff: release-build
	signoff run signoff/koibis.toml

check: test signoff

clean:
	rm -rf build
