PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup sim check test gds implants model signoff wires headroom ramps brownout stalled crossings curves noise headroom_ret trim_records crossings_ret curves_ret clean

sim: setup gds
	signoff sim signoff/majolica.toml top --corner tt

check: setup test gds implants model signoff

test: setup
	$(PYTHON) -m pytest -q tests

# what the benches, tests, layouts and model need besides signoff, installed where missing
setup:
	@command -v iverilog >/dev/null || (apt-get update -q && apt-get install -y -q iverilog)
	@$(PYTHON) -c "import pytest, matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest matplotlib
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || \
		$(PYTHON_EXE) -m pip install --quiet --no-cache-dir --disable-pip-version-check klayout

BLOCKS := ref_core startup follower vtoi dist_mirror

MACROS := majolica_bias majolica_bias_open

# the retention variant's blocks, drawn one a script in layout/retention/
RET_BLOCKS := ref_core_ret startup_ret follower_ret vtoi_ret dist_mirror_ret

VTOIS := vtoi vtoi_ret

gds: $(BLOCKS:%=build/gds/%.gds) $(RET_BLOCKS:%=build/gds/%.gds) $(VTOIS:%=build/law/%.spice) $(MACROS:%=build/law/%.spice) $(MACROS:%=build/lef/%.lef)

build/gds/%.gds: layout/%.py layout/sky130.py
	@mkdir -p build/gds
	$(PYTHON_EXE) $< $@

build/gds/%_ret.gds: layout/retention/%_ret.py layout/sky130.py
	@mkdir -p build/gds
	$(PYTHON_EXE) $< $@

# the macro and its open-loop top, drawn together from the five blocks
build/gds/majolica_bias.gds build/gds/majolica_bias_open.gds &: layout/majolica_bias.py layout/sky130.py $(BLOCKS:%=build/gds/%.gds)
	$(PYTHON_EXE) layout/majolica_bias.py build/gds/majolica_bias.gds build/gds/majolica_bias_open.gds

build/lef/%.lef: build/gds/%.gds cells/%.sp layout/majolica_bias_lef.py
	$(PYTHON_EXE) layout/majolica_bias_lef.py $< cells/$*.sp $@

# both designs' extracted V-to-Is and the macro with the resistor's temperature law put back on every segment
$(VTOIS:%=build/law/%.spice): build/law/%.spice: build/gds/%.gds layout/law.py
	signoff extract signoff/law/$*.toml $* --to build/law/raw
	$(PYTHON) layout/law.py $* build/law/raw/$*.spice $@

$(MACROS:%=build/law/%.spice): build/law/%.spice: build/gds/%.gds layout/law.py
	signoff extract signoff/law/majolica_bias.toml $* --to build/law/raw
	$(PYTHON) layout/law.py $* build/law/raw/$*.spice $@

# the implant enclosure rules n/psd.5a and n/psd.5b, which the kit's KLayout deck has not, on every drawn layout
implants: gds
	$(PYTHON_EXE) layout/implant_enclosure.py $(BLOCKS:%=build/gds/%.gds) $(RET_BLOCKS:%=build/gds/%.gds) $(MACROS:%=build/gds/%.gds)

# real-number model and its testbench, compiled in Icarus
model: setup build/model/majolica_bias_tb.vvp build/model/majolica_bias_ret_tb.vvp

build/model/%_tb.vvp: model/%.sv model/%_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $^

signoff:
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

# each top net's wiring in the extracted macro, less its blocks' own, beside its estimate (outside CI)
wires: gds
	@for block in $(BLOCKS); do signoff extract signoff/$$block.toml $$block --to build/blocks >/dev/null || exit 1; done
	$(PYTHON) layout/wire_caps.py build/law/raw/majolica_bias.spice cells/majolica_bias.sp benches/wires.inc \
		$(BLOCKS:%=build/blocks/%.spice)

# lowest supply that keeps vref and every iout within 1% of their 1.8 V values (outside CI)
headroom: gds
	signoff sim signoff/majolica.toml headroom --corner ss_cold
	signoff sim signoff/majolica.toml headroom --corner sf_cold

CORNERS := tt,ss_cold,sf_cold,ff_hot

# power-up at four ramp rates, and at a 1 ms slope that pauses 3 ms below the operating range (outside CI)
ramps: gds
	signoff sim -j 4 signoff/majolica.toml ramp_record --corner $(CORNERS) --at tramp=10u,100u,1m,10m
	signoff sim -j 4 signoff/majolica.toml ramp_record --corner $(CORNERS) --at tramp=1m --at tpause=3m --at vpause=0.6,0.9,1.2,1.5

# supply from its corner value to 0.6 V for 200 us and back (outside CI)
brownout: gds
	signoff sim -j 4 signoff/majolica.toml brownout --corner $(CORNERS)

# 100 us slope held at 1.2 V for 1 ms (outside CI)
stalled: gds
	signoff sim -j 4 signoff/majolica.toml ramp_record --corner $(CORNERS) --at tramp=100u --at vpause=1.2 --at tpause=1m

# each block's shortest bench at the crossings of the specification's ranges (outside CI)
crossings: gds
	signoff run -j 4 signoff/crossings/crossings.toml

# datasheet curves from the extracted core and follower, drawn into doc/*.png (outside CI)
CURVES_SIM := signoff sim -j 2 signoff/majolica.toml

curves: gds
	$(CURVES_SIM) tc --corner $(CORNERS) --out build/curves/tc
	$(CURVES_SIM) line --corner $(CORNERS) --out build/curves/line
	$(CURVES_SIM) psrr --corner $(CORNERS) --out build/curves/psrr
	$(CURVES_SIM) ramp_record --corner $(CORNERS) --at tramp=100u --out build/curves/ramp_record
	$(CURVES_SIM) compliance --corner $(CORNERS) --out build/curves/compliance
	$(CURVES_SIM) mismatch --corner tt --samples 30 --out build/curves/mismatch
	$(PYTHON) doc/curves.py build/curves doc

# output noise estimate at tt from .noise, on the extracted core and follower (outside CI)
noise: gds
	signoff sim signoff/noise/noise.toml noise --corner tt --out build/noise

RET_CORNERS := tt,ss_cold,sf_cold,fs_cold,ff_hot,fs_hot

# retention variant: each block's shortest bench at the crossings of its ranges (outside CI)
crossings_ret: gds
	signoff run -j 4 signoff/crossings/crossings_ret.toml

# retention variant: lowest supply that keeps vref and every iout within 1% of their 1.2 V values (outside CI)
headroom_ret: gds
	signoff sim -j 3 signoff/retention.toml headroom --corner ss_cold,sf_cold,fs_cold

# retention variant: the major carry and both full-scale steps while running, and a power-up
# with the trim pins undriven (outside CI)
trim_records: gds
	signoff sim -j 6 signoff/retention.toml code_step --corner $(RET_CORNERS)
	signoff sim -j 6 signoff/retention.toml code_step --corner $(RET_CORNERS) --at from=0 --at to=31
	signoff sim -j 6 signoff/retention.toml code_step --corner $(RET_CORNERS) --at from=31 --at to=0
	signoff sim -j 6 signoff/retention.toml float --corner $(RET_CORNERS)

# retention variant: datasheet curves from the extracted blocks, drawn into doc/ret_*.png (outside CI)
# trim runs its nominal draw only, because its mismatch row would add 30 searched samples at every corner
CURVES_RET_SIM := signoff sim -j 1 signoff/retention.toml

curves_ret: gds
	$(CURVES_RET_SIM) tc --corner $(RET_CORNERS) --out build/curves_ret/tc
	$(CURVES_RET_SIM) line --corner $(RET_CORNERS) --out build/curves_ret/line
	$(CURVES_RET_SIM) psrr --corner $(RET_CORNERS) --out build/curves_ret/psrr
	$(CURVES_RET_SIM) trim --corner $(RET_CORNERS) --samples 0 --out build/curves_ret/trim
	$(PYTHON) doc/curves_ret.py build/curves_ret doc

clean:
	rm -rf build
