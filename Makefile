PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := build/signoff/bastrel.sim.dc/spec/dc

.PHONY: run test layout signoff crossings check clean

run:
	signoff sim signoff/bastrel.toml dc --corner tt
	$(PYTHON) scripts/plot_run.py $(RUN)/tt_xin_0.0/waves.txt doc/modulator_tt.png

test:
	$(PYTHON) -m pytest -q tests

layout:
	PNG=$(PNG) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/integrator1.py
	$(PYTHON) layout/rules.py build/layout/caps1.gds

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: test signoff

clean:
	rm -rf build
