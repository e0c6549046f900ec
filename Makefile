# itaki-filter: builds, benches and tests

PYTHON ?= python3
CONFIG := signoff/itaki.toml
CORNER ?= tt_1v80_27
BENCHES := ota_trim model filter_trim filter_ac filter_hd3 filter_noise supply fbb function cmfb_loop vb_loop startup ota_offset

include mk/logic_trim.mk
include mk/records.mk
include mk/layout.mk
include mk/model.mk
include mk/datasheet.mk
include mk/logic.mk
include mk/flow.mk

.PHONY: all bench test signoff layout mc tables model

all: decoder

# every bench at one corner, while designing
bench: decoder layout
	@set -e; for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER); \
	done

# unit tests, the decoder and the drawn core from source, then the whole sign-off of both configurations
test: test-python decoder layout
	signoff run signoff/ota.toml
	signoff run $(CONFIG)

signoff: decoder layout
	signoff run signoff/ota.toml
	signoff run $(CONFIG)
