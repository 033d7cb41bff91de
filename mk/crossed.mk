# Block benches at crossed corners, outside the sign-off; results are recorded in the README

CROSSED_CORNERS := ss_cold_high,ff_hot_low,ss_rc_low,ff_rc_high,sf,fs
CROSSED_BENCHES ?= ring preset window gain pump leak

.PHONY: crossed
build/crossed.toml: signoff/zamtofstamp.toml scripts/crossed_config.py
	mkdir -p build
	$(PYTHON) scripts/crossed_config.py $< > $@

crossed: logic build/crossed.toml
	for bench in $(CROSSED_BENCHES); do \
	  signoff sim build/crossed.toml $$bench --corner $(CROSSED_CORNERS) --out build/crossed/$$bench \
	    > build/crossed/$$bench.log 2>&1 || echo "$$bench: failed, see build/crossed/$$bench.log"; \
	done
