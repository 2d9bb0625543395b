# Udsel: CML selection and line-driving cells for IHP SG13G2.
# Two commands for a fresh machine: `make library` and `make test`.
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHONHASHSEED := 0
PY312 ?= $(shell for p in /root/.pyenv/versions/3.12*/bin/python3.12 $$(command -v python3.12); do $$p -V >/dev/null 2>&1 && { echo $$p; break; }; done)
VENV := .venv
UV := $(VENV)/.uv/bin/uv
PY := $(VENV)/bin/python

.PHONY: library test regenerate venv clean
venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	@echo "[venv] creating $(VENV) with Python 3.12 and uv"
	$(PY312) -m venv $(VENV)
	$(PY312) -m venv $(VENV)/.uv && $(VENV)/.uv/bin/pip install -q uv
	$(UV) pip install --python $(PY) 'gdsfactory~=9.51.0' 'gplugins[sax]~=2.1.0' pdk-schema scikit-rf
	$(UV) pip install --python $(PY) --no-deps ihp-gdsfactory==2.0.1
	$(UV) pip install --python $(PY) ortools z3-solver klayout klayout-pex numpy scipy pytest pytest-xdist
	$(UV) pip install --python $(PY) --no-deps -e .
	touch $@

# every cell (GDS, LEF, docs/cells.md), the SPICE and xschem views, then extraction, Liberty (typ, slow) and datasheets from
# ngspice on the extracted cells (results cached in build/char), docs/rppd.md (every rppd
# from the kit's model) docs/leakage.md (standby beside sg13g2_mux2_1 and sg13g2_ebufn_2) and
# docs/balance.md (P/N balance of the differential wiring, extracted), docs/eye.md (PRBS7 eye
# of udsel_mux2_x1 before and after layout), docs/wires.md (RC extraction against CC: wire
# resistance per net, delay, swing and eye), docs/supply.md (SOA, standby, swing and levels at
# nominal VCC, then over the supply range 2.25 .. 2.75 V and -40 .. 125 C; pre-layout),
# lib/currents (every terminal's DC current at the worst active condition, pre-layout) and
# docs/em.md (`udsel em` of every cell: current in every wire and cut against the limits)
JOBS ?= 2
library: venv
	$(VENV)/bin/udsel build --all --views -j $(JOBS)
	$(PY) -m udsel.flow.views
	$(VENV)/bin/udsel characterise --jobs $(JOBS)
	$(PY) -m udsel.characterisation.rppd
	$(PY) -m udsel.characterisation.balance
	$(PY) -m udsel.characterisation.eye --jobs $(JOBS)
	$(PY) -m udsel.characterisation.wires --jobs $(JOBS)
	$(PY) -m udsel.characterisation.leakage --jobs $(JOBS)
	$(PY) -m udsel.characterisation.soa --jobs $(JOBS)
	$(PY) -m udsel.characterisation.supply_range --jobs $(JOBS)
	$(PY) -m udsel.characterisation.currents --jobs $(JOBS)
	$(PY) -m udsel.flow.em --doc

# two workers (CI has 2 cores); each test file runs whole on one worker, so module fixtures
# (a built library) are shared inside it; --durations prints the time of each stage
test: venv
	$(PY) -m pytest -q -n 2 --dist loadfile --durations=60 -p no:cacheprovider tests

# the whole library (every cell at typ, slow and fast, every datasheet) characterised afresh
# from an empty cache into build/regenerate and compared byte for byte with lib/ and
# datasheets/; docs/regeneration.md gets the result and the run (outside `make test`)
regenerate: venv
	$(PY) -m udsel.flow.regenerate --jobs $(JOBS)

clean:
	rm -rf build
