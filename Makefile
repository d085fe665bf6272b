PYTHON ?= python3
BUILD ?= build
JOBS ?= $(shell nproc)
CELL ?= sg13g2_dfrbp_2
CORNER ?= tt_1p20V_25C
GROUP ?=
SPCORNER = $(PYTHON) -m spcorner

.PHONY: all merge char frag sample test check signoff faults pending bench install promote clean check-energy check-offgrid check-offgrid-energy check-power other-output-load mep check-mep kit-histograms

all: merge

merge:
	$(SPCORNER) merge --build $(BUILD)

# Characterisation runs only when asked for, never from file timestamps
char:
	$(SPCORNER) char --cell $(CELL) --corner $(CORNER) $(if $(GROUP),--group $(GROUP)) -j $(JOBS) --build $(BUILD)

frag:
	$(SPCORNER) write --cell $(CELL) --corner $(CORNER) --build $(BUILD)

# The CI sample, characterised afresh
sample:
	$(MAKE) char frag CELL=sg13g2_dfrbp_2 CORNER=tt_1p20V_25C GROUP=

promote:
	mkdir -p lib/$(CORNER)
	cp $(BUILD)/frag/$(CORNER)/$(CELL).lib lib/$(CORNER)/$(CELL).lib

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/spcorner.toml

faults:
	signoff run signoff/faults.toml

# Reads the last signoff run of signoff/spcorner.toml
kit-histograms:
	$(PYTHON) tools/kit_histograms.py --signoff build/signoff/spcorner --out reports/kit_nominal.md --png $(BUILD)/kit_nominal.png

pending:
	$(PYTHON) tools/pending.py signoff/pending

check-energy:
	$(PYTHON) -m spcorner.energy_check --lib $(BUILD)/lib/spcorner_sg13g2_tt_1p20V_25C.lib --build $(BUILD)

check-power:
	$(PYTHON) -m spcorner.power_check --lib $(BUILD)/lib/spcorner_sg13g2_tt_1p20V_25C.lib --build $(BUILD)

# A study of delay against the other output's load, not a gate
other-output-load:
	$(PYTHON) tools/other_output_load.py -j $(JOBS) --build $(BUILD) --out reports/other_output_load.md

# Own gate: checks read by OpenSTA at fixed off-grid points against a direct bisection
check-offgrid:
	$(PYTHON) -m spcorner.offgrid --corner tt_1p20V_25C --lib $(BUILD)/lib/spcorner_sg13g2_tt_1p20V_25C.lib \
		--points tests/cases/checks/offgrid.toml --build $(BUILD) -j $(JOBS)

# Own gate: internal energy read from the library at fixed off-grid points against direct runs
check-offgrid-energy:
	$(PYTHON) -m spcorner.offgrid_energy --corner tt_1p20V_25C --lib $(BUILD)/lib/spcorner_sg13g2_tt_1p20V_25C.lib \
		--points tests/cases/energy/offgrid.toml --build $(BUILD) -j $(JOBS)

# The minimal-energy-point sweep; it rewrites corners.toml and reports/mep.*
mep:
	$(SPCORNER) mep -j $(JOBS) --build $(BUILD)

check-mep:
	$(SPCORNER) mep-check -j $(JOBS) --build $(BUILD)

check: install test sample merge check-offgrid-energy check-power check-energy check-offgrid check-mep pending
	$(MAKE) signoff
	$(MAKE) kit-histograms
	$(MAKE) faults

bench:
	$(PYTHON) tools/bench.py --build $(BUILD)/bench

clean:
	rm -rf $(BUILD)
