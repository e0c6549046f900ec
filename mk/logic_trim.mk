# Trim decoder, trim search and filter sizing

PYTHON ?= python3
FC ?= 5e6
FTONE ?= 30e6
FINPHASE ?= 1e6
DECODER_SPICE := build/rtl/trim_decoder.spice
WIDTH_VEHICLE := build/trim/width_p.spice
CONFIG ?= signoff/itaki.toml
# The balanced schematic filter reads only solver noise, so the default is the width test vehicle.
NETLIST ?= $(WIDTH_VEHICLE) $(DECODER_SPICE)
VDD ?= 1.62
MC_SAMPLES := 40
MC_CORNER := $(if $(filter 1.62,$(VDD)),ss_1v62_m40)
MC_DIR := build/mc

.PHONY: decoder size trim test-python mc

decoder: $(DECODER_SPICE)

$(DECODER_SPICE): rtl/trim_decoder.sv itaki/synth_decoder.py
	$(PYTHON) -m itaki.synth_decoder --output $@

size:
	$(PYTHON) -m itaki.sizing --fc $(FC)

$(WIDTH_VEHICLE): $(wildcard spice/*.spice) $(CONFIG) signoff/itaki.limits.toml itaki/width_vehicle.py itaki/netlist.py
	$(PYTHON) -m itaki.width_vehicle --config $(CONFIG) --output $@

# The decoder and the vehicle are built first whenever the netlist list names them.
trim: $(filter $(DECODER_SPICE) $(WIDTH_VEHICLE),$(NETLIST))
	$(PYTHON) -m itaki.trim --netlist $(NETLIST) --finphase $(FINPHASE) --ftone $(FTONE)

test-python:
	$(PYTHON) -m pytest tests -q

# Mismatch samples of filter_trim, two at a time. Each seed's netlist goes to
# build/mc/seedNN.spice, and make trim NETLIST=build/mc/seedNN.spice runs it
# again with its own corner and seed. The summary is written even when a row
# fails, and the exit status is then signoff's.
mc: decoder
	@test -n "$(MC_CORNER)" || { echo "make mc: VDD=$(VDD) has no corner (1.62 gives ss_1v62_m40)" >&2; exit 1; }
	rm -rf $(MC_DIR)/signoff $(MC_DIR)/summary.txt $(MC_DIR)/seed*.spice
	signoff sim $(CONFIG) filter_trim --corner $(MC_CORNER) --samples $(MC_SAMPLES) -j 2 --out $(MC_DIR)/signoff; \
	status=$$?; \
	$(PYTHON) -m itaki.mc --runs $(MC_DIR)/signoff --corner $(MC_CORNER) --samples $(MC_SAMPLES) --out $(MC_DIR) || exit 1; \
	exit $$status

