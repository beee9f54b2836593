# hinread: generated netlists, tables, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/hinread.toml
# A whole-macro ngspice run holds about 3.3 GB and a column run 1.6 GB. Both configurations run at
# once, five macro-size runs beside two column runs, which keeps within a 24 GB machine.
JOBS ?= 5
COLUMN_JOBS ?= 2

.PHONY: test pytest signoff signoff-macro signoff-column pending netlists tables checkerboard settle corners crossings timing

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	mkdir -p build
	$(MAKE) --no-print-directory -j 2 signoff-macro signoff-column
	@echo "== signoff/hinread_column.toml"; cat build/signoff_column.log
	@echo "== signoff/hinread.toml"; cat build/signoff.log
	grep -q '^SIGNOFF \(PASS\|OPEN\)' build/signoff_column.log
	grep -q '^SIGNOFF \(PASS\|OPEN\)' build/signoff.log
	! grep -q '^hinread:spec:function_typical' signoff/pending

# Each writes its log and leaves the verdict to the target above, so both logs are printed.
signoff-macro:
	signoff run $(CONFIG) -j $(JOBS) > build/signoff.log 2>&1 || true

signoff-column:
	signoff run signoff/hinread_column.toml -j $(COLUMN_JOBS) > build/signoff_column.log 2>&1 || true

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

netlists:
	$(PYTHON) tools/gen_top.py
	$(PYTHON) tools/gen_benches.py

tables:
	$(PYTHON) tools/gmid_tables.py

checkerboard:
	signoff sim $(CONFIG) macro --corner tt

settle:
	signoff sim $(CONFIG) settle --corner tt

corners:
	signoff sim $(CONFIG) macro -j 5

.PHONY: layout neighbours

layout:
	$(PYTHON) layout/column.py

neighbours: layout
	$(PYTHON) layout/neighbours.py

# Each block's shortest bench at the crossings of the supply and temperature ranges, outside CI:
# slow and hot, fast and cold at the top supply, fast and hot at the low supply, and passives
# against transistors. Results go in doc/crossings.rst.
CROSSING_BENCHES := timing offset snm
crossings: layout
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ss --at temp=85 --samples 0 -j 3 --out build/runs/crossing_ss_hot
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ff --at temp=-20 --samples 0 -j 3 --out build/runs/crossing_ff_cold
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ff --at vdd=1.62 --samples 0 -j 3 --out build/runs/crossing_ff_low
	signoff sim crossings/hinread_crossings.toml $(CROSSING_BENCHES) --samples 0 -j 2 --out build/runs/crossing_passives
	signoff sim signoff/hinread_column.toml column --corner ss --at temp=85 --samples 0 --out build/runs/crossing_column_ss_hot
	signoff sim signoff/hinread_column.toml column --corner ff --at temp=-20 --samples 0 --out build/runs/crossing_column_ff_cold
	signoff sim signoff/hinread_column.toml column --corner ff --at vdd=1.62 --samples 0 --out build/runs/crossing_column_ff_low
	signoff sim crossings/hinread_column_crossings.toml column --samples 0 -j 2 --out build/runs/crossing_column_passives --corner ss_lowrc,ff_highrc

timing:
	signoff sim $(CONFIG) timing --corner tt,ss,ff -j 3 --out build/runs/timing
