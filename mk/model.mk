# Rejection model: its block simulations and its table against code at one corner

MODEL_DIR := build/model

.PHONY: model

# The bench simulates the parameters and the transistors; the table is the model's alone.
model: decoder layout
	rm -rf $(MODEL_DIR)/$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_DIR)/$(CORNER)
	$(PYTHON) -m model.rejection $(MODEL_DIR)/$(CORNER)/spec/model/$(CORNER)/parameters.json
