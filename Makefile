SIGNOFF ?= signoff
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/kuttle_tick.toml

.PHONY: all rtrim check-generated test loop power model noise trim-dc-seeds crossings flow signoff pending clean layout core-signoff check-rules picture

all: rtrim divider layout

include rtl/divider.mk

# GENERATED NETLISTS
rtrim: spice/kt_rtrim.spice

spice/kt_rtrim.spice: spice/gen_rtrim.py
	$(PYTHON) spice/gen_rtrim.py $@

check-generated:
	@mkdir -p build/check
	$(PYTHON) spice/gen_rtrim.py build/check/kt_rtrim.spice
	diff -u spice/kt_rtrim.spice build/check/kt_rtrim.spice

# LAYOUT OF KT_CORE
KLAYOUT ?= klayout
KIT_KLAYOUT := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/klayout
CORE_GDS := build/layout/kt_core.gds

layout: $(CORE_GDS)

$(CORE_GDS): layout/kt_core.py spice/kt_core.spice spice/kt_bias.spice spice/kt_rtrim.spice spice/kt_f2i.spice spice/kt_comparator.spice
	@mkdir -p $(dir $@)
	rm -f $@
	KLAYOUT_PATH=$(KIT_KLAYOUT) KT_GDS=$@ $(KLAYOUT) -zz -r layout/kt_core.py
	test -s $@

check-rules: $(CORE_GDS)
	$(PYTHON_EXE) layout/check_rules.py $(CORE_GDS)

picture: $(CORE_GDS)
	$(PYTHON_EXE) layout/picture.py $(CORE_GDS) doc/kt_core_layout.png

core-signoff: $(CORE_GDS)
	$(SIGNOFF) run signoff/kt_core.toml

# TESTS
test: all check-generated check-rules
	$(PYTHON) -m pytest -q tests

# LOOP AT TYPICAL
loop: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# POWER AT TYPICAL
power: all
	$(SIGNOFF) sim $(CONFIG) power --corner tt

# MODEL AGAINST THE TRANSISTORS AT TYPICAL
model: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# FREQUENCY NOISE ESTIMATE AT TYPICAL, FROM .NOISE
noise: all
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) noise --corner tt --out build/noise > build/noise.log 2>&1; \
	  status=$$?; cat build/noise.log; exit $$status

# TRIM STEPS OVER 30 MISMATCH SEEDS, EVERY CORNER
trim-dc-seeds: all
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) trim_dc --samples 30 --out build/trim_dc_seeds > build/trim_dc_seeds.log
	cat build/trim_dc_seeds.log

# BLOCK BENCHES AT THE CROSSINGS, OUTSIDE CI
CROSSINGS := ss_1v1_0c,ff_1v1_70c,ss_bcs_1v1_70c,ff_wcs_1v3_0c

crossings: all
	@mkdir -p build
	$(SIGNOFF) sim benches/crossings.toml core_dc blk_f2i blk_vco blk_nonoverlap blk_divider startup \
	  --corner $(CROSSINGS) --out build/crossings > build/crossings.log 2>&1; \
	  status=$$?; cat build/crossings.log; exit $$status

# DIVIDER FLOW, OUTSIDE SIGN-OFF
flow:
	$(PYTHON) flow/run.py

# SIGN-OFF
signoff: all
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
