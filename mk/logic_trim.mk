# Trim decoder, trim search and filter sizing

PYTHON ?= python3
FC ?= 5e6
FTONE ?= 30e6
DECODER_SPICE := build/rtl/trim_decoder.spice
NETLIST ?= $(filter-out $(DECODER_SPICE),$(wildcard spice/*.spice)) $(DECODER_SPICE)

.PHONY: decoder size trim test-python

decoder: $(DECODER_SPICE)

$(DECODER_SPICE): rtl/trim_decoder.sv itaki/synth_decoder.py
	$(PYTHON) -m itaki.synth_decoder --output $@

size:
	$(PYTHON) -m itaki.sizing --fc $(FC)

# The decoder is built first whenever the netlist list names it.
trim: $(filter $(DECODER_SPICE),$(NETLIST))
	$(PYTHON) -m itaki.trim --netlist $(NETLIST) --ftone $(FTONE)

test-python:
	$(PYTHON) -m pytest tests -q
