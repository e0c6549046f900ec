# Recorded runs outside CI: the CM-tone transient, the crossings and the filter under one imbalance at a time

CMTONE_CORNERS := ss_1v62_m40 ff_1v98_125
CROSSING_CONFIG := build/crossings/itaki.toml
CROSSING_BENCHES := filter_ac filter_hd3 ota_trim
MISMATCH_CORNER := ss_1v62_m40

# Figure lines of a run folder's logs, since signoff sim shortens long lists.
FIGURE_LINES := grep -h -E '^ *[A-Za-z_][A-Za-z0-9_]* *= *[-+]?[0-9.]'

.PHONY: cmtone crossings filtermismatch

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

# The extracted core at one corner with the kit's random mismatch off, so each one-sigma
# imbalance acts alone. About 40 minutes with two ngspice runs at once.
filtermismatch: decoder layout
	@rm -rf build/filtermismatch && mkdir -p build/filtermismatch
	@status=0; \
	signoff sim -j 1 --samples 0 --out build/filtermismatch/run $(CONFIG) filter_mismatch --corner $(MISMATCH_CORNER) \
		> build/filtermismatch/summary.txt 2>&1 || status=1; \
	cat build/filtermismatch/run/spec/filter_mismatch/$(MISMATCH_CORNER)/command.log >> build/filtermismatch/summary.txt || status=1; \
	cat build/filtermismatch/summary.txt; exit $$status
