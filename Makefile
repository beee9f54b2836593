# hinread: generated netlists, tables, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/hinread.toml
# A whole-macro ngspice run holds about 3 GB, so at most six run at once on a 24 GB machine.
JOBS ?= 6

.PHONY: test pytest signoff pending netlists tables checkerboard settle corners crossings timing

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	signoff run $(CONFIG) -j $(JOBS) | tee build/signoff.log
	grep -q '^SIGNOFF \(PASS\|OPEN\)' build/signoff.log
	! grep -q '^hinread:spec:function_typical' signoff/pending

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
	signoff sim crossings/hinread_column_crossings.toml column --samples 0 -j 2 --out build/runs/crossing_column_passives

timing:
	signoff sim $(CONFIG) timing --corner tt,ss,ff -j 3 --out build/runs/timing
