# Trim decoder logic benches

.PHONY: logic

logic:
	signoff sim signoff/itaki.toml logic --corner tt_1v80_27
