# zamtofstamp: build, simulate and sign off

PYTHON ?= python3
SIGNOFF_CONFIG := signoff/zamtofstamp.toml

.DEFAULT_GOAL := all
include $(sort $(wildcard mk/*.mk))

.PHONY: all sim test pytest signoff pending preset slow-start enable-phases ri-high-start clean

all: logic

# whole converter at typical, six intervals against their codes
sim: logic
	signoff sim $(SIGNOFF_CONFIG) convert --corner tt --out build/sim | tee build/sim.log
	$(PYTHON) scripts/show_codes.py build/sim

# vctrl held by the preset at each corner, where the convert bench starts at tt
preset:
	for corner in tt ss ff; do signoff sim $(SIGNOFF_CONFIG) preset --corner $$corner --out build/preset.$$corner; done

# the loop's extra starts at tt (mk/benches.mk)
slow-start: loop-slow-start
enable-phases: loop-enable-phases
ri-high-start: loop-ri-high-start

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# CI: build from source, unit tests, then the whole sign-off, one run a core
test: logic logic-test pytest pending
	signoff run $(SIGNOFF_CONFIG) -j $$(nproc) | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf build
