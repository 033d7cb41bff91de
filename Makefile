# zamtofstamp: build, simulate and sign off

PYTHON ?= python3
SIGNOFF_CONFIG := signoff/zamtofstamp.toml

include mk/logic.mk
include mk/flow.mk

.PHONY: all sim test pytest signoff pending preset slow-start enable-phases ri-high-start clean

all: logic

# whole converter at typical, six intervals against their codes
sim: logic
	signoff sim $(SIGNOFF_CONFIG) convert --corner tt --out build/sim | tee build/sim.log
	$(PYTHON) scripts/show_codes.py build/sim

# vctrl held by the preset at each corner, the start value of the convert bench
preset:
	for corner in tt ss ff; do signoff sim $(SIGNOFF_CONFIG) preset --corner $$corner --out build/preset.$$corner; done

# loop at tt from a line slowed to vctrl = 0.7 V, enabled at once without the preset
slow-start: logic
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt --at temp=27 --at enable1=60n --at vinit=0.7 --out build/slow_start | tee build/slow_start.log

# loop at tt with its second start at three more phases of the reference
enable-phases: logic
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt --at temp=27 --at enable2=679.5n,692n,704.5n --out build/enable_phases | tee build/enable_phases.log

# loop at tt with the ri flip-flop powered up high on a fast supply, and with the first disable while ri is high
# after an injection (ri rises 1.2 ns after the reference edge at 537 ns and stays high about 1.1 ns)
ri-high-start: logic
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt --at temp=27 --at rihigh=1 --at tramp=1n --out build/ri_high_start | tee build/ri_high_start.log
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt --at temp=27 --at disable=538.6n --out build/disable_after_injection | tee build/disable_after_injection.log

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# CI: build from source, unit tests, then the whole sign-off, with two runs more than cores so
# that the whole-converter runs start beside the six loop runs
test: logic logic-test pytest pending
	signoff run $(SIGNOFF_CONFIG) -j $$(( $$(nproc) + 2 )) | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf build
