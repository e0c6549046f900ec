# Rejection model: its block simulations and its table against code at one corner

MODEL_DIR := build/model

.PHONY: model

# The bench simulates the parameters and the transistors; the table is the model's alone.
model: decoder layout
	rm -rf $(MODEL_DIR)/$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_DIR)/$(CORNER)
	$(PYTHON) -m model.rejection $(MODEL_DIR)/$(CORNER)/spec/model/$(CORNER)/parameters.json

# The in-phase knob in place on the extracted core, every pair of codes at 1 to 100 MHz, after
# the model bench at the same corner. KNOB_OPTIONS takes itaki.knob's options for the checks of
# doc/inphase_trim.md (--short-rc, --cc-scale, --bt-res).
KNOB_DIR := build/knob
KNOB_CASE ?= p
KNOB_OPTIONS ?=

.PHONY: knob

knob: model
	$(PYTHON) -m itaki.knob $(MODEL_DIR)/$(CORNER)/spec/model/$(CORNER) --corner $(CORNER) --case $(KNOB_CASE) \
		$(KNOB_OPTIONS) --out $(KNOB_DIR)/$(CORNER)_$(KNOB_CASE)
	$(PYTHON) -m itaki.knob $(MODEL_DIR)/$(CORNER)/spec/model/$(CORNER) --corner $(CORNER) --case $(KNOB_CASE) \
		--report --out $(KNOB_DIR)/$(CORNER)_$(KNOB_CASE)
