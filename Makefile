# hinread: generated netlists, tables, tests and sign-off
PYTHON ?= python3
CONFIG := signoff/hinread.toml

.PHONY: test pytest signoff pending netlists tables checkerboard settle plots corners

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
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
	for corner in tt ss ff sf fs; do signoff sim $(CONFIG) macro --corner $$corner; done
