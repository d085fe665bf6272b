VENV = .venv
PYTHON = $(VENV)/bin/python
BUILD ?= build
JOBS ?= $(shell nproc)
CELL ?= sg13g2_dfrbp_2
CORNER ?= tt_1p20V_25C
GROUP ?=
SPCORNER = $(PYTHON) -m spcorner
CELLS = $(basename $(notdir $(wildcard cells/*.toml)))

# The checkout's own environment, made when PYTHON is left at its default
INSTALLED = $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)

.PHONY: all merge char frag sample test check check-cells signoff faults pending bench install promote clean

all: merge

# pip keeps no cache and gets a HOME inside .venv, because it runs rustc for its user agent and a
# rustup proxy writes its settings to HOME. So nothing is written outside the checkout.
$(VENV)/installed: pyproject.toml
	test -x $(VENV)/bin/python || HOME=$(CURDIR)/$(VENV) python3 -m venv $(VENV)
	HOME=$(CURDIR)/$(VENV) $(VENV)/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test]'
	touch $@

install: $(INSTALLED)

merge: $(INSTALLED)
	$(SPCORNER) merge --build $(BUILD)

# Characterisation runs only when asked for, never from file timestamps
char: $(INSTALLED)
	$(SPCORNER) char --cell $(CELL) --corner $(CORNER) $(if $(GROUP),--group $(GROUP)) -j $(JOBS) --build $(BUILD)

frag: $(INSTALLED)
	$(SPCORNER) write --cell $(CELL) --corner $(CORNER) --build $(BUILD)

# The CI sample, characterised afresh
sample:
	$(MAKE) char frag CELL=sg13g2_dfrbp_2 CORNER=tt_1p20V_25C GROUP=

promote: $(INSTALLED)
	$(SPCORNER) promote --cell $(CELL) --corner $(CORNER) --build $(BUILD)

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/spcorner.toml

faults:
	signoff run signoff/faults.toml

pending: $(INSTALLED)
	$(PYTHON) tools/pending.py signoff/pending

# Every cell description regenerated from the kit must equal the committed one
check-cells: $(INSTALLED)
	rm -rf $(BUILD)/cells
	mkdir -p $(BUILD)/cells
	$(PYTHON) tools/describe_cell.py $(CELLS) --out $(BUILD)/cells > /dev/null
	diff -r cells $(BUILD)/cells

check-energy: $(INSTALLED)
	$(PYTHON) -m spcorner.energy_check --lib $(BUILD)/lib/spcorner_sg13g2_tt_1p20V_25C.lib --build $(BUILD)

check: install test check-cells sample merge check-energy pending
	$(MAKE) signoff
	$(MAKE) faults

bench: $(INSTALLED)
	$(PYTHON) tools/bench.py --build $(BUILD)/bench

clean:
	rm -rf $(BUILD)
