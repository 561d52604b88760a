PYTHON ?= python3
YOSYS ?= yosys
PDK_ROOT ?= /opt/pdk

LOGIC_DIR := build/logic
LOGIC_RTL := rtl/sleep_seq.sv rtl/sram_ctrl.sv
LOGIC_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_PORTS := CLK RST_N CE WE A[0:3] D[0:15] SLEEP A_Q[0:3] D_Q[0:15] WE_Q GO SLP SLP_N READY

.PHONY: logic
logic: $(LOGIC_DIR)/sram_ctrl.spice

# GATE NETLIST
# abc writes its scratch files under TMPDIR, which must exist and be writable.
$(LOGIC_DIR)/sram_ctrl.v: $(LOGIC_RTL) tools/synth.tcl $(LOGIC_LIBERTY)
	mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_DIR)/synth.log -p "tcl tools/synth.tcl $(LOGIC_LIBERTY) $@.partial $(LOGIC_RTL)"
	mv $@.partial $@

# SPICE NETLIST
$(LOGIC_DIR)/kit_stubs.v: tools/kit_stubs.py $(LOGIC_KIT_SPICE)
	mkdir -p $(@D)
	$(PYTHON) tools/kit_stubs.py $(LOGIC_KIT_SPICE) -o $@

$(LOGIC_DIR)/sram_ctrl.spice: $(LOGIC_DIR)/sram_ctrl.v $(LOGIC_DIR)/kit_stubs.v tools/gate_spice.tcl
	$(YOSYS) -q -l $(LOGIC_DIR)/spice.log -p "tcl tools/gate_spice.tcl $(LOGIC_DIR)/kit_stubs.v $< sram_ctrl $@.partial $(LOGIC_PORTS)"
	mv $@.partial $@
