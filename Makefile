# hinread: generated netlists, tables, tests and sign-off
# Every target runs with the project's virtual environment first on PATH, so the post scripts that
# signoff starts as python3 find numpy and gdstk too. The environment is made on first use.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= $(VENV)/bin/python
CONFIG := signoff/hinread.toml
# Benches with no row (read timing, settling in the macro, standby split) and the datasheet's variants
EXTRA := datasheet/hinread_datasheet.toml
# A whole-macro run holds about 3.55 GB from its start (the kit's models are expanded for every
# device) and a column run about 1.42 GB. The two configurations run side by side, four runs of the
# macro configuration and two column runs, which is 17.0 GB of the machine's 24 GB when all four
# macro-configuration runs are whole-macro runs. One after the other within 16 GB (eight column runs,
# then four) would take about 107 minutes on 8 cores, too near CI's 120.
JOBS ?= 4
COLUMN_JOBS ?= 2

.PHONY: test pytest signoff signoff-macro signoff-column cpu pending netlists tables checkerboard settle corners crossings timing

test: pytest signoff cpu pending

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

pytest: $(VENV)/bin/python
	$(PYTHON) -m pytest -q tests

signoff: layout
	mkdir -p build
	$(MAKE) -j 2 --no-print-directory signoff-column signoff-macro
	@echo "== signoff/hinread_column.toml"; cat build/signoff_column.log
	@echo "== signoff/hinread.toml"; cat build/signoff.log
	grep -q '^SIGNOFF \(PASS\|OPEN\)' build/signoff_column.log
	grep -q '^SIGNOFF \(PASS\|OPEN\)' build/signoff.log
	! grep -q '^hinread:spec:function_typical' signoff/pending

# Each writes its log and leaves the verdict to the target above, so both logs are printed. The two
# run under make -j 2, whose flags and job server must not reach the tools that signoff starts.
SIGNOFF_ENV := env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL
signoff-macro:
	$(SIGNOFF_ENV) signoff run $(CONFIG) -j $(JOBS) > build/signoff.log 2>&1 || true

signoff-column:
	$(SIGNOFF_ENV) signoff run signoff/hinread_column.toml -j $(COLUMN_JOBS) > build/signoff_column.log 2>&1 || true

# ngspice's own count of iterations, time points and time for every run that sign-off made. A report,
# not a gate, so a table that cannot be made is said and the test goes on.
cpu: $(VENV)/bin/python
	$(PYTHON) tools/cpu_table.py build/signoff/hinread_column build/signoff/hinread \
		|| echo "cpu: no CPU table, see the message above"

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

netlists: $(VENV)/bin/python
	$(PYTHON) tools/gen_top.py
	$(PYTHON) tools/gen_benches.py
	$(PYTHON) tools/gen_leakage_split.py

tables: $(VENV)/bin/python
	$(PYTHON) tools/gmid_tables.py

checkerboard: layout
	signoff sim $(CONFIG) macro --corner tt

settle: layout
	signoff sim $(EXTRA) settle --corner tt

corners: layout
	signoff sim $(CONFIG) macro -j 5

.PHONY: layout neighbours

layout: $(VENV)/bin/python
	$(PYTHON) layout/column.py

neighbours: layout
	$(PYTHON) layout/neighbours.py

# Each block's shortest bench at the crossings of the supply and temperature ranges, outside CI:
# slow and hot, fast and cold at the top supply, fast and hot at the low supply, and passives
# against transistors, with 10 mismatch samples where a bench needs them. Results go in doc/crossings.rst.
CROSSINGS := ss_hot:ss:temp=85 ff_cold:ff:temp=-20 ff_low:ff:vdd=1.62
crossings: layout
	for crossing in $(CROSSINGS); do \
	    set -- $$(echo $$crossing | tr : ' '); \
	    signoff sim $(EXTRA) timing --corner $$2 --at $$3 -j 1 --out build/runs/crossing_timing_$$1 || echo "crossing $$1: a run failed"; \
	    signoff sim $(CONFIG) offset snm --corner $$2 --at $$3 --samples 10 -j 2 --out build/runs/crossing_cells_$$1 || echo "crossing $$1: a run failed"; \
	    signoff sim signoff/hinread_column.toml column --corner $$2 --at $$3 --samples 0 -j 1 --out build/runs/crossing_column_$$1 || echo "crossing $$1: a run failed"; \
	done
	signoff sim crossings/hinread_crossings.toml timing --samples 0 -j 1 --out build/runs/crossing_timing_passives
	signoff sim crossings/hinread_crossings.toml offset snm --corner ss_lowrc --samples 10 -j 2 --out build/runs/crossing_cells_passives
	signoff sim crossings/hinread_crossings.toml offset snm --corner ff_highrc --samples 10 -j 2 --out build/runs/crossing_cells_passives_ff
	signoff sim crossings/hinread_column_crossings.toml column --corner ss_lowrc,ff_highrc -j 1 --out build/runs/crossing_column_passives

timing: layout
	signoff sim $(EXTRA) timing --corner tt,ss,ff -j 3 --out build/runs/timing

# The middle column of three drawn columns read beside neighbours holding the opposite bit, at sf and
# outside CI, printed against the same row without the capacitance between columns and against the
# column bench at the same corner. Results go in doc/layout.rst.
.PHONY: neighbours-read
neighbours-read: neighbours
	$(PYTHON) tools/gen_neighbour_bench.py wrap
	signoff sim crossings/hinread_neighbours.toml neighbours --corner sf -j 1 --out build/runs/nb_neighbours_sf
	signoff sim crossings/hinread_neighbours.toml neighbours -D row=neighbour_row_uncoupled --corner sf -j 1 \
		--out build/runs/nb_uncoupled_sf
	signoff sim signoff/hinread_column.toml column --corner sf --samples 0 -j 1 --out build/runs/nb_column_sf
	$(PYTHON) tools/gen_neighbour_bench.py compare build/runs/nb_neighbours_sf/spec/neighbours/sf/post.log \
		build/runs/nb_uncoupled_sf/spec/neighbours/sf/post.log build/runs/nb_column_sf/spec/column/sf/post.log

# The datasheet, doc/datasheet.rst and its plots, outside CI. datasheet-runs makes the runs that are
# missing from build/runs, three at a time (several hours on a clean clone, about 3 GB each);
# datasheet-doc only reads the runs and fails if one is missing. DATASHEET_FLAGS=--leave-out-window
# writes the shmoo as left out instead, while the window bench's runs do not exist.
DATASHEET_FLAGS ?=
.PHONY: datasheet datasheet-runs datasheet-doc
datasheet: datasheet-runs
	$(MAKE) --no-print-directory datasheet-doc

datasheet-runs: layout
	$(PYTHON) tools/datasheet.py decks
	$(PYTHON) tools/datasheet.py runs

datasheet-doc: $(VENV)/bin/python
	$(PYTHON) tools/datasheet.py $(DATASHEET_FLAGS)

# The sequencer through ORFS into build/flow, with its slack and violation figures
.PHONY: flow
flow:
	bash flow/run.sh build/flow
	$(PYTHON) tools/flow_report.py build/flow
