# Free ring of line elements at the six corner and temperature pairs and at tt 27 C, in one table; a pair
# whose run fails still gets its row, and the target fails at the end

PYTHON ?= python3
SIGNOFF_CONFIG ?= signoff/zamtofstamp.toml

.PHONY: ring
ring:
	rm -rf build/ring
	status=0; \
	for corner in tt ss ff; do \
		signoff sim $(SIGNOFF_CONFIG) ring --corner $$corner --at temp=-40,125 --out build/ring/$$corner || status=1; \
	done; \
	signoff sim $(SIGNOFF_CONFIG) ring --corner tt --out build/ring/tt27 || status=1; \
	$(PYTHON) scripts/ring_table.py build/ring > build/ring/table.md || status=1; \
	cat build/ring/table.md; \
	exit $$status
