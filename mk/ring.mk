# Free ring of line elements at the six corner and temperature pairs and at tt 27 C, in one table

PYTHON ?= python3
SIGNOFF_CONFIG ?= signoff/zamtofstamp.toml

.PHONY: ring
ring:
	rm -rf build/ring
	for corner in tt ss ff; do \
		signoff sim $(SIGNOFF_CONFIG) ring --corner $$corner --at temp=-40,125 --out build/ring/$$corner || exit 1; \
	done
	signoff sim $(SIGNOFF_CONFIG) ring --corner tt --out build/ring/tt27
	$(PYTHON) scripts/ring_table.py build/ring | tee build/ring/table.md
