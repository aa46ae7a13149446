# Sequencer and always-on logic: synthesis and SPICE netlists

LOGIC_BUILD := build/logic
LOGIC_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY := $(LOGIC_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS := $(LOGIC_KIT)/spice/sky130_fd_sc_hd.spice
LOGIC_CONVERT = python3 escli/vlog2spice.py --cells $(LOGIC_CELLS) --liberty $(LOGIC_LIBERTY) --wire-load 2f

LOGIC_PORTS := CLK HOLD WIN_DONE DECIDED ABOVE_HI ABOVE_LO TON_DONE TMAX_DONE SAMPLE STROBE FIRE ARMED
AON_PORTS := CLK PD HOLD SAMPLE_RAW STROBE_RAW FIRE_RAW ARMED_RAW WIN_DONE SAMPLE STROBE FIRE ARMED

.PHONY: logic
logic: cells/escli_logic.spice cells/escli_aon.spice

$(LOGIC_BUILD)/%.v: rtl/%.sv tools/synth_logic.sh $(LOGIC_LIBERTY)
	tools/synth_logic.sh $< $* $@

cells/escli_logic.spice: $(LOGIC_BUILD)/escli_sequencer.v escli/vlog2spice.py $(LOGIC_CELLS)
	$(LOGIC_CONVERT) $< --top escli_sequencer --name escli_logic --supply VDDL \
	  --ports "$(LOGIC_PORTS)" --source-label "$< (rtl/escli_sequencer.sv)" -o $@

cells/escli_aon.spice: $(LOGIC_BUILD)/escli_aon.v escli/vlog2spice.py $(LOGIC_CELLS)
	$(LOGIC_CONVERT) $< --top escli_aon --name escli_aon --supply VDD \
	  --ports "$(AON_PORTS)" --source-label "$< (rtl/escli_aon.sv)" -o $@
