SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/kuttle_tick.toml

.PHONY: all rtrim check-generated test loop power trim-dc-seeds signoff pending clean

all: rtrim divider

include rtl/divider.mk

# GENERATED NETLISTS
rtrim: spice/kt_rtrim.spice

spice/kt_rtrim.spice: spice/gen_rtrim.py
	$(PYTHON) spice/gen_rtrim.py $@

check-generated:
	@mkdir -p build/check
	$(PYTHON) spice/gen_rtrim.py build/check/kt_rtrim.spice
	diff -u spice/kt_rtrim.spice build/check/kt_rtrim.spice

# TESTS
test: check-generated
	$(PYTHON) -m pytest -q tests

# LOOP AT TYPICAL
loop: all
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# POWER AT TYPICAL, TO THE END
# The power deck needs over an hour of one core, longer than sign-off gives it.
power: all
	$(PYTHON) benches/direct.py power build/power

# TRIM STEPS OVER 30 MISMATCH SEEDS, EVERY CORNER
trim-dc-seeds: all
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) trim_dc --samples 30 --out build/trim_dc_seeds > build/trim_dc_seeds.log
	cat build/trim_dc_seeds.log

# SIGN-OFF
signoff: all
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
