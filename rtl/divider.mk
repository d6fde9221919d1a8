DIVIDER_BUILD   := build/divider
DIVIDER_STDCELL := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell
DIVIDER_LIBERTY := $(DIVIDER_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
DIVIDER_KIT     := $(DIVIDER_STDCELL)/spice/sg13g2_stdcell.spice
DIVIDER_YOSYS   ?= yosys
DIVIDER_PYTHON  ?= python3

.PHONY: divider
divider: $(DIVIDER_BUILD)/kt_divider.v $(DIVIDER_BUILD)/kt_divider.spice

# SYNTHESIS
$(DIVIDER_BUILD)/kt_divider.v $(DIVIDER_BUILD)/kt_divider.json &: rtl/kt_divider.sv rtl/synth.tcl $(DIVIDER_LIBERTY)
	@command -v $(DIVIDER_YOSYS) >/dev/null || { echo "divider: $(DIVIDER_YOSYS) not found" >&2; exit 1; }
	@mkdir -p $(DIVIDER_BUILD)
	rm -f $(DIVIDER_BUILD)/kt_divider.v $(DIVIDER_BUILD)/kt_divider.json
	DIVIDER_LIBERTY=$(DIVIDER_LIBERTY) DIVIDER_OUT=$(DIVIDER_BUILD) \
	  $(DIVIDER_YOSYS) -q -l $(DIVIDER_BUILD)/yosys.log -c rtl/synth.tcl

# SPICE NETLIST
$(DIVIDER_BUILD)/kt_divider.spice: $(DIVIDER_BUILD)/kt_divider.json rtl/yosys2spice.py $(DIVIDER_KIT)
	@command -v $(DIVIDER_PYTHON) >/dev/null || { echo "divider: $(DIVIDER_PYTHON) not found" >&2; exit 1; }
	$(DIVIDER_PYTHON) rtl/yosys2spice.py $< $(DIVIDER_KIT) $@
