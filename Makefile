# hinread: generated netlists, tables, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/hinread.toml
# A whole-macro ngspice run holds about 3 GB, so at most six run at once on a 24 GB machine.
JOBS ?= 6

.PHONY: test pytest signoff pending netlists tables checkerboard settle corners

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
