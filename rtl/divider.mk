DIVIDER_BUILD   := build/divider
DIVIDER_STDCELL := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell
DIVIDER_LIBERTY := $(DIVIDER_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
DIVIDER_KIT     := $(DIVIDER_STDCELL)/spice/sg13g2_stdcell.spice
DIVIDER_YOSYS   ?= yosys
DIVIDER_PYTHON  ?= python3
DIVIDER_IVERILOG ?= iverilog
DIVIDER_CELLS   := $(DIVIDER_STDCELL)/verilog/sg13g2_stdcell.v $(DIVIDER_STDCELL)/verilog/sg13g2_udp.v

.PHONY: divider
divider: $(DIVIDER_BUILD)/kt_divider.v $(DIVIDER_BUILD)/kt_divider.spice $(DIVIDER_BUILD)/kt_divider_cosim.vvp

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

# GATE-LEVEL CO-SIMULATION
# The wrapper goes first so that its timescale also covers the netlist, which has none.
# The kit's models draw "sorry" notes about ifnone paths; those paths are zero delay.
$(DIVIDER_BUILD)/kt_divider_cosim.vvp: rtl/kt_divider_cosim.v $(DIVIDER_BUILD)/kt_divider.v $(DIVIDER_CELLS)
	@command -v $(DIVIDER_IVERILOG) >/dev/null || { echo "divider: $(DIVIDER_IVERILOG) not found" >&2; exit 1; }
	rm -f $@
	$(DIVIDER_IVERILOG) -o $@.tmp -s kt_divider_cosim $^ > $(DIVIDER_BUILD)/iverilog.log 2>&1 \
	  || { grep -v ifnone $(DIVIDER_BUILD)/iverilog.log >&2; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@
