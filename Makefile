# sequencer gate netlist and its SPICE view

PDK_ROOT ?= /opt/pdk
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQUENCER := build/sequencer

.PHONY: sequencer test-scripts

sequencer: $(SEQUENCER)/sequencer.spice

$(SEQUENCER)/sequencer.v: rtl/sequencer.sv scripts/sequencer.tcl
	mkdir -p $(SEQUENCER)
	yosys -q -l $(SEQUENCER)/yosys.log -c scripts/sequencer.tcl

$(SEQUENCER)/sequencer.spice: $(SEQUENCER)/sequencer.v scripts/netlist_to_spice.py
	python3 scripts/netlist_to_spice.py $< --cells $(STDCELL_SPICE) --ports "CLK PD D RST DOUT VALID" -o $@

test-scripts:
	python3 -m pytest -q tests
