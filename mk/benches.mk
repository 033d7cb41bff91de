# Loop-level benches at tt, one at a time, and the loop's extra starts

SIGNOFF_CONFIG ?= signoff/zamtofstamp.toml
BENCH_CORES ?= 2

.PHONY: benches-tt loop-held loop-slow-start loop-enable-phases loop-ri-high-start taps-samples testmode-pad-low

# each of the six loop-level benches once at tt, the loop at 27 C, leak at its row's 125 C, taps without mismatch
benches-tt: logic
	mkdir -p build/tt
	signoff sim $(SIGNOFF_CONFIG) leak --corner tt -j 1 --out build/tt/leak | tee build/tt/leak.log
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt --at temp=27 -j 1 --out build/tt/loop | tee build/tt/loop.log
	for bench in testmode supply_step convert; do \
	  signoff sim $(SIGNOFF_CONFIG) $$bench --corner tt -j 1 --out build/tt/$$bench | tee build/tt/$$bench.log || exit 1; \
	done
	signoff sim $(SIGNOFF_CONFIG) taps --corner tt --samples 0 -j 1 --out build/tt/taps | tee build/tt/taps.log

# the taps row's 20 mismatch samples at tt, two runs at a time
taps-samples: logic
	signoff sim $(SIGNOFF_CONFIG) taps --corner tt -j $(BENCH_CORES) --out build/taps_samples | tee build/taps_samples.log

# testmode at the three corners with the pad starting at vss, the rail that the sign-off run does not enter from
testmode-pad-low: logic
	signoff sim $(SIGNOFF_CONFIG) testmode --corner tt,ss,ff --at padrail=0 -j $(BENCH_CORES) --out build/testmode_pad_low | tee build/testmode_pad_low.log

# loop at the six pairs from vctrl held at the ring's lock voltage until enable, 14 reference cycles each,
# two runs at a time; loop_memory then fits the first lap after each injection and the vctrl step against
# the error (build/loop_held/table.txt)
LOOP_HELD_PAIRS := tt:-40:0.737 tt:125:0.696 ss:-40:0.805 ss:125:0.785 ff:-40:0.728 ff:125:0.675

loop-held: logic
	mkdir -p build/loop_held
	printf '%s\n' $(LOOP_HELD_PAIRS) | xargs -P $(BENCH_CORES) -I{} sh -c 'set -e; \
	  corner=$$(echo $$1 | cut -d: -f1); temp=$$(echo $$1 | cut -d: -f2); vinit=$$(echo $$1 | cut -d: -f3); \
	  signoff sim $(SIGNOFF_CONFIG) loop --corner $$corner --at temp=$$temp --at held=1 --at vinit=$$vinit \
	    --at enable1=82.5n --at tstop=782.5n -j 1 --out build/loop_held/$${corner}_$$temp \
	    > build/loop_held/$${corner}_$$temp.log 2>&1' sh {}
	for pair in $(LOOP_HELD_PAIRS); do \
	  corner=$$(echo $$pair | cut -d: -f1); temp=$$(echo $$pair | cut -d: -f2); \
	  vdd=$$(case $$corner in ss) echo 1.62;; ff) echo 1.98;; *) echo 1.8;; esac); \
	  for run in build/loop_held/$${corner}_$$temp/spec/loop/*/; do \
	    figures=$$(SIGNOFF_DIR=$$run SIGNOFF_VDD=$$vdd $(PYTHON) scripts/loop_memory.py) || exit 1; \
	    echo "$$corner $$temp: $$(echo "$$figures" | grep -v '^note' | tr '\n' ' ')"; \
	  done; \
	done > build/loop_held/table.txt
	cat build/loop_held/table.txt

# loop at tt from a line slowed to vctrl = 0.7 V, enabled at 60 ns without waiting for the preset
loop-slow-start: logic
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt --at temp=27 --at enable1=60n --at vinit=0.7 --out build/slow_start | tee build/slow_start.log

# loop at tt with a second start at four phases of the reference (42.5, 30, 17.5 and 5 ns before an edge)
loop-enable-phases: logic
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt --at temp=27 --at tstop=2791.5n --at enable2=1795n,1807.5n,1820n,1832.5n -j $(BENCH_CORES) --out build/enable_phases | tee build/enable_phases.log

# loop at tt with ri powered up high on a fast supply, and with the first disable while ri is high after the
# injection at the reference edge of 1587.5 ns
loop-ri-high-start: logic
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt --at temp=27 --at tstop=2791.5n --at rihigh=1 --at tramp=1n --out build/ri_high_start | tee build/ri_high_start.log
	signoff sim $(SIGNOFF_CONFIG) loop --corner tt --at temp=27 --at tstop=2791.5n --at disable=1588.6n --out build/disable_after_injection | tee build/disable_after_injection.log
