# Recorded runs outside CI: the CM-tone transient, the crossings and the tester's drive

CMTONE_CORNERS := ss_1v62_m40 ff_1v98_125
CROSSING_CONFIG := build/crossings/itaki.toml
CROSSING_BENCHES := filter_ac filter_hd3 ota_trim
TESTER_CORNER := tt_1v80_27

# Figure lines of a run folder's logs, since signoff sim shortens long lists.
FIGURE_LINES := grep -h -E '^ *[A-Za-z_][A-Za-z0-9_]* *= *[-+]?[0-9.]'

.PHONY: cmtone crossings tester

# The schematic OTA, because the margin is read off the tail device by name, which extraction renumbers.
cmtone: decoder
	@rm -rf build/cmtone && mkdir -p build/cmtone
	@status=0; \
	for corner in $(CMTONE_CORNERS); do \
		echo "== cm_tone at $$corner" >> build/cmtone/summary.txt; \
		signoff sim -j 1 --schematic --out build/cmtone/$$corner $(CONFIG) cm_tone --corner $$corner \
			>> build/cmtone/summary.txt 2>&1 || status=1; \
		$(FIGURE_LINES) build/cmtone/$$corner/spec/cm_tone/*/run.log >> build/cmtone/summary.txt || status=1; \
	done; \
	cat build/cmtone/summary.txt; exit $$status

# Each bench at the corners the locked file leaves out. signoff sim takes corners only from a
# configuration, so we write a copy of ours with the crossing corners added.
crossings: decoder
	@rm -rf build/crossings && mkdir -p build/crossings
	@status=0; \
	corners=$$($(PYTHON) -m itaki.crossings $(CONFIG) $(CROSSING_CONFIG)) || exit 1; \
	for corner in $$corners; do \
		for bench in $(CROSSING_BENCHES); do \
			echo "== $$bench at $$corner" >> build/crossings/summary.txt; \
			signoff sim -j 1 --out build/crossings/$$corner.$$bench $(CROSSING_CONFIG) $$bench --corner $$corner \
				>> build/crossings/summary.txt 2>&1 || status=1; \
			$(FIGURE_LINES) build/crossings/$$corner.$$bench/spec/$$bench/*/*.log >> build/crossings/summary.txt || status=1; \
		done; \
	done; \
	cat build/crossings/summary.txt; exit $$status

# The trim search on the whole filter with the extracted OTA, under an imbalanced drive with and
# without the lead exchange. The bench prints its table on stderr, which only its own log keeps.
tester: decoder layout
	@rm -rf build/tester && mkdir -p build/tester
	@status=0; \
	signoff sim -j 1 --out build/tester/run $(CONFIG) tester --corner $(TESTER_CORNER) \
		> build/tester/summary.txt 2>&1 || status=1; \
	cat build/tester/run/spec/tester/$(TESTER_CORNER)/command.log >> build/tester/summary.txt || status=1; \
	grep -q '^skew_residual = ' build/tester/summary.txt || status=1; \
	cat build/tester/summary.txt; exit $$status
