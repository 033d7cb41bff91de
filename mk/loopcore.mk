# Loop core: the gain and window benches at the six corner and temperature pairs, two runs at a time

LOOPCORE_PAIRS := tt:-40 tt:125 ss:-40 ss:125 ff:-40 ff:125
LOOPCORE_SIM := signoff sim signoff/zamtofstamp.toml
PYTHON ?= python3

.PHONY: gain-table window-table balance-table

# lock voltage, K_T, pump currents and loop gain per cycle (build/gain/table.md)
gain-table:
	mkdir -p build/gain
	printf '%s\n' $(LOOPCORE_PAIRS) | xargs -P 2 -I{} sh -c 'corner=$${1%:*}; temp=$${1#*:}; \
	  $(LOOPCORE_SIM) gain --corner $$corner --at temp=$$temp --out build/gain/$${corner}_$$temp \
	  > build/gain/$${corner}_$$temp.log 2>&1' sh {}
	$(PYTHON) scripts/loopcore_table.py gain build/gain | tee build/gain/table.md

# every reference edge injected or flagged late, with the line at its lock speed and 1 ns slow and fast over
# 16 laps, from the lock voltage and K_T of the gain runs (build/window/table.md)
window-table: gain-table
	mkdir -p build/window
	for pair in $(LOOPCORE_PAIRS); do for speed in lock:0 slow:1 fast:-1; do echo $$pair:$$speed; done; done \
	  | xargs -P 2 -I{} sh -c 'set -e; corner=$$(echo $$1 | cut -d: -f1); temp=$$(echo $$1 | cut -d: -f2); \
	  speed=$$(echo $$1 | cut -d: -f3); slow=$$(echo $$1 | cut -d: -f4); \
	  settings=$$($(PYTHON) scripts/loopcore_table.py settings build/gain $$corner $$temp $$slow); \
	  $(LOOPCORE_SIM) window --corner $$corner --at temp=$$temp $$settings \
	  --out build/window/$${corner}_$${temp}_$$speed > build/window/$${corner}_$${temp}_$$speed.log 2>&1' sh {}
	$(PYTHON) scripts/loopcore_table.py window build/window | tee build/window/table.md

# delay of fb after ri at which the detector and pump pump no net charge, at the lock voltage of the gain runs
# (build/balance/table.txt)
balance-table: gain-table
	mkdir -p build/balance
	printf '%s\n' $(LOOPCORE_PAIRS) | xargs -P 2 -I{} sh -c 'set -e; corner=$${1%:*}; temp=$${1#*:}; \
	  vlock=$$($(PYTHON) scripts/loopcore_table.py settings build/gain $$corner $$temp 0 | sed -n "s/.*--at vlock=\([^ ]*\).*/\1/p"); \
	  test -n "$$vlock"; \
	  $(LOOPCORE_SIM) balance --corner $$corner --at temp=$$temp --at vlock=$$vlock \
	  --out build/balance/$${corner}_$$temp > build/balance/$${corner}_$$temp.log 2>&1' sh {}
	grep -H "balance_ps\|pump_slope_ua" build/balance/*.log | tee build/balance/table.txt
