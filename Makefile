PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := build/signoff/bastrel.sim.dc/spec/dc

.PHONY: run test layout blocks signoff crossings check clean

run:
	signoff sim signoff/bastrel.toml dc --corner tt
	$(PYTHON) scripts/plot_run.py $(RUN)/tt_xin_0.0/waves.txt doc/modulator_tt.png

test:
	$(PYTHON) -m pytest -q tests

layout:
	PNG=$(PNG) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/integrator1.py
	$(PYTHON) layout/rules.py build/layout/caps1.gds
	$(PYTHON) layout/rules.py build/layout/ota1.gds

# block benches that no locked row uses, so signoff run skips them
blocks:
	signoff sim signoff/bastrel.toml clockgen sampler --corner tt,ss_cold,ff_hot --out build/blocks
	$(PYTHON) bench/expect.py build/blocks/spec/clockgen "order_errors<=0" "clear_errors<=0"
	$(PYTHON) bench/expect.py build/blocks/spec/sampler "vmin_mv>=-50"

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# short block benches at the corner crossings, outside CI
crossings: layout
	signoff sim bench/crossings.toml stab noise startup clockgen sampler \
	  --corner ss_hot_low,ss_cold_high,ff_hot_low,ff_cold_low,ss_fast_passives,ff_slow_passives --out build/crossings

check: test blocks signoff

clean:
	rm -rf build
