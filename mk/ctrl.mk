# Control logic

CTRL_BUILD := build/ctrl

.PHONY: ctrl ctrl-test

ctrl: $(CTRL_BUILD)/pf_ctrl.spice

# Synthesize to the kit cells
$(CTRL_BUILD)/pf_ctrl.v: rtl/pf_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p $(CTRL_BUILD)
	@echo "yosys: synthesizing pf_ctrl, log in $(CTRL_BUILD)/synth.log"
	yosys -q -l $(CTRL_BUILD)/synth.log -c scripts/synth_ctrl.tcl

# Convert to a transistor-level subcircuit
$(CTRL_BUILD)/pf_ctrl.spice: $(CTRL_BUILD)/pf_ctrl.v scripts/ctrl_spice.py
	python3 scripts/ctrl_spice.py $< $@

ctrl-test:
	python3 -m pytest -v tests/test_ctrl_spice.py
