VENV = .venv
PYTHON = $(VENV)/bin/python
BUILD ?= build
JOBS ?= $(shell nproc)
CELL ?= sg13g2_dfrbp_2
CORNER ?= tt_1p20V_25C
GROUP ?=
ROUND ?= 1
SPCORNER = $(PYTHON) -m spcorner
CELLS = $(basename $(notdir $(wildcard cells/*.toml)))
# every corner with committed fragments is gated in make check, each against its merged library
GATE_CORNERS = $(sort $(notdir $(wildcard lib/tt_*)))
CORNER_LIB = $(BUILD)/lib/spcorner_sg13g2_$(CORNER).lib

# The checkout's own environment, made when PYTHON is left at its default
INSTALLED = $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)

.PHONY: all merge char frag sample test check check-cells signoff faults pending bench install promote clean \
	check-energy check-offgrid check-offgrid-delay check-offgrid-energy check-power index-study other-output-load \
	clock-fall-study reset-history check-index-study step-study mep check-mep kit-histograms corners-report \
	check-corners-report check-map gates low-supply-report check-energy-sign check-grid-study keep-window-study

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

# COMMITTED=1 reads what no measurement in BUILD gives back from the committed fragment
frag: $(INSTALLED)
	$(SPCORNER) write --cell $(CELL) --corner $(CORNER) --build $(BUILD) $(if $(COMMITTED),--committed)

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

# Reads the last signoff run of signoff/spcorner.toml
kit-histograms: $(INSTALLED)
	$(PYTHON) tools/kit_histograms.py --signoff build/signoff/spcorner --out reports/kit_nominal.md --png $(BUILD)/kit_nominal.png

pending: $(INSTALLED)
	$(PYTHON) tools/pending.py signoff/pending

# Every cell description regenerated from the kit must equal the committed one
check-cells: $(INSTALLED)
	rm -rf $(BUILD)/cells
	mkdir -p $(BUILD)/cells
	$(PYTHON) tools/describe_cell.py $(CELLS) --out $(BUILD)/cells > /dev/null
	diff -r cells $(BUILD)/cells

# The own gates at one corner (CORNER), and at every corner with fragments
gates: $(INSTALLED)
	for corner in $(GATE_CORNERS); do \
		$(MAKE) check-map check-energy-sign check-offgrid-delay check-offgrid-energy check-power check-energy check-offgrid \
			CORNER=$$corner || exit 1; \
	done

# The sign of the written energy: a whole cycle less leakage is not below minus 1 % of the cell's largest
check-energy-sign: $(INSTALLED)
	$(PYTHON) -m spcorner.energy_sign --lib $(CORNER_LIB)

check-energy: $(INSTALLED)
	$(PYTHON) -m spcorner.energy_check --corner $(CORNER) --lib $(CORNER_LIB) --build $(BUILD)

check-power: $(INSTALLED)
	$(PYTHON) -m spcorner.power_check --corner $(CORNER) --lib $(CORNER_LIB) --build $(BUILD)

# A study of delay against the other output's load, not a gate
other-output-load: $(INSTALLED)
	$(PYTHON) tools/other_output_load.py -j $(JOBS) --build $(BUILD) --out reports/other_output_load.md

# A study of the non-sequential setup against a clock fall, not a gate
clock-fall-study: $(INSTALLED)
	$(PYTHON) tools/clock_fall_study.py -j $(JOBS) --build $(BUILD) --out reports/non_seq_clock_fall.md

# How long a kept output must be watched: the off-grid check points of tables with keep or settle trials
# bisected with windows of 2, 8 and 16 time units, from the merged libraries in BUILD; a study, not a gate
keep-window-study: $(INSTALLED)
	$(PYTHON) tools/keep_window_study.py -j $(JOBS) --build $(BUILD) --out reports/keep_window.md

reset-history: $(INSTALLED)
	$(PYTHON) tools/reset_history.py -j $(JOBS) --build $(BUILD) --out reports/reset_history.md

# A study of the related-pin index of one scan setup table, not a gate
check-index-study: $(INSTALLED)
	$(PYTHON) tools/check_index_study.py -j $(JOBS) --build $(BUILD) --out reports/check_index_study.md

# The study of the check index at one corner (CORNER) against direct bisections inside every interval; it
# rewrites spcorner/check_index.toml and reports/check_grid_<corner>_round<ROUND>.md from the tables in BUILD
check-grid-study: $(INSTALLED)
	$(PYTHON) tools/check_grid_study.py --corner $(CORNER) --round $(ROUND) -j $(JOBS) --build $(BUILD)

# The largest time step of each arc group, by halving at its worst points; it rewrites spcorner/steps.toml
step-study: $(INSTALLED)
	$(PYTHON) tools/step_study.py -j $(JOBS) --build $(BUILD) --out reports/step_study.md

# Own gate: checks read by OpenSTA at fixed off-grid points against a direct bisection
check-offgrid: $(INSTALLED)
	$(PYTHON) -m spcorner.offgrid --corner $(CORNER) --lib $(CORNER_LIB) \
		--points tests/cases/checks/offgrid.toml --build $(BUILD) -j $(JOBS)

# Own gate: delay and slew read by OpenSTA at fixed off-grid points against direct runs
check-offgrid-delay: $(INSTALLED)
	$(PYTHON) -m spcorner.offgrid_delay --corner $(CORNER) --lib $(CORNER_LIB) \
		--points tests/cases/delay/offgrid.toml --points tests/cases/delay/review.toml --build $(BUILD) -j $(JOBS)

# The study that places the delay index points; it rewrites spcorner/index.toml and reports/index_study.md
index-study: $(INSTALLED)
	$(PYTHON) tools/index_study.py -j $(JOBS) --build $(BUILD)

# Own gate: internal energy read from the library at fixed off-grid points against direct runs
check-offgrid-energy: $(INSTALLED)
	$(PYTHON) -m spcorner.offgrid_energy --corner $(CORNER) --lib $(CORNER_LIB) \
		--points tests/cases/energy/offgrid.toml --build $(BUILD) -j $(JOBS)

# Yosys maps designs/map_check.v with our sequential cells and the kit's logic, and OpenSTA times it; at a
# corner below the kit's, designs/map_check_seq.v (no logic) with our library alone
check-map: $(INSTALLED)
	$(PYTHON) -m spcorner.map_check --corner $(CORNER) --lib $(CORNER_LIB) --build $(BUILD)

# The minimal-energy-point sweep; it rewrites corners.toml and reports/mep.*, then the corner report
mep: $(INSTALLED)
	$(SPCORNER) mep -j $(JOBS) --build $(BUILD)
	$(PYTHON) tools/corner_report.py --corners corners.toml --out reports/corners.md

# RUNS names the characterisation logs (make char output) whose decks and CPU seconds the report gives
low-supply-report: $(INSTALLED)
	$(PYTHON) tools/low_supply.py --runs $(RUNS) --signoff build/signoff/spcorner/report.json --out reports/low_supply.md

corners-report: $(INSTALLED)
	$(PYTHON) tools/corner_report.py --corners corners.toml --out reports/corners.md

# The committed corner report must equal one regenerated from corners.toml
check-corners-report: $(INSTALLED)
	mkdir -p $(BUILD)
	$(PYTHON) tools/corner_report.py --corners corners.toml --out $(BUILD)/corners.md
	diff reports/corners.md $(BUILD)/corners.md

check-mep: $(INSTALLED)
	$(SPCORNER) mep-check -j $(JOBS) --build $(BUILD)

check: install test check-cells check-corners-report sample merge gates check-mep pending
	$(MAKE) signoff
	$(MAKE) kit-histograms
	$(MAKE) faults

# LIBRARY=1: every group of the five cells at CORNER from an empty cache, one line each (WITHHELD=1 withholds
# the committed tables, as at a new corner); it writes fragments under $(BUILD)/bench/library*/frag
bench: $(INSTALLED)
	$(PYTHON) tools/bench.py --build $(BUILD)/bench $(if $(LIBRARY),--library --corner $(CORNER) -j $(JOBS) \
		$(if $(WITHHELD),--without-committed))

clean:
	rm -rf $(BUILD)
