PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim check test gds signoff headroom clean

sim:
	signoff sim signoff/majolica.toml top --corner tt

check: test gds signoff

test:
	$(PYTHON) -m pytest -q tests

gds: build/gds/ref_core.gds build/gds/follower.gds

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(PYTHON_EXE) $< $@

signoff:
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

# lowest supply that keeps vref and every iout within 1% of their 1.8 V values (outside CI)
headroom:
	signoff sim signoff/majolica.toml headroom --corner ss_cold
	signoff sim signoff/majolica.toml headroom --corner sf_cold

clean:
	rm -rf build
