PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim check test gds signoff headroom ramps brownout stalled crossings clean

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

CORNERS := tt,ss_cold,sf_cold,ff_hot

# power-up at four ramp rates, and at a 1 ms slope that pauses 3 ms below the operating range (outside CI)
ramps:
	signoff sim -j 4 signoff/majolica.toml ramp_record --corner $(CORNERS) --at tramp=10u,100u,1m,10m
	signoff sim -j 4 signoff/majolica.toml ramp_record --corner $(CORNERS) --at tramp=1m --at tpause=3m --at vpause=0.6,0.9,1.2,1.5

# supply from its corner value to 0.6 V for 200 us and back (outside CI)
brownout:
	signoff sim -j 4 signoff/majolica.toml brownout --corner $(CORNERS)

# 100 us slope held at 1.2 V for 1 ms (outside CI)
stalled:
	signoff sim -j 4 signoff/majolica.toml ramp_record --corner $(CORNERS) --at tramp=100u --at vpause=1.2 --at tpause=1m

# each block's shortest bench at the crossings of the specification's ranges (outside CI)
crossings:
	signoff run -j 4 signoff/crossings/crossings.toml

clean:
	rm -rf build
