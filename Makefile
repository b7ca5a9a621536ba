# kavnotch_sdm build and checks

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SEQUENCER := build/sequencer
CONFIG := signoff/kavnotch.toml

.PHONY: all sequencer check test signoff settle-cm clean

all: sequencer

sequencer: $(SEQUENCER)/sequencer.spice

$(SEQUENCER)/sequencer.v: rtl/sequencer.sv scripts/sequencer.tcl
	mkdir -p $(SEQUENCER)
	yosys -q -l $(SEQUENCER)/yosys.log -c scripts/sequencer.tcl

$(SEQUENCER)/sequencer.spice: $(SEQUENCER)/sequencer.v scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< --cells $(STDCELL_SPICE) --ports "CLK PD D RST DOUT VALID" -o $@

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
