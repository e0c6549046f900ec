# Recorded runs outside CI: the CM-tone transient, the crossings, the rejection over temperature, the tester's drive and the filter under one imbalance at a time

CMTONE_CORNERS := ss_1v62_m40 ff_1v98_125
CROSSING_CONFIG := build/crossings/itaki.toml
CROSSING_BENCHES := filter_ac filter_hd3 ota_trim ota_offset
# the threshold case at the temperature and supply points of the own width rows
OFFSET_POINTS := --corner tt_1v80_27,ss_1v62_m40,ff_1v98_125 --at temp=-40,125 --at vdd=1.62,1.98
TESTER_CORNER := tt_1v80_27
MISMATCH_CORNER := ss_1v62_m40

# Figure lines of a run folder's logs, since signoff sim shortens long lists.
FIGURE_LINES := grep -h -E '^ *[A-Za-z_][A-Za-z0-9_]* *= *[-+]?[0-9.]'

.PHONY: cmtone crossings overtemp tester filtermismatch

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
			for run in build/crossings/$$corner.$$bench/spec/$$bench/*/; do \
				echo "-- $$run" >> build/crossings/summary.txt; \
				$(FIGURE_LINES) $$run*.log >> build/crossings/summary.txt || status=1; \
			done; \
		done; \
	done; \
	echo "== ota_offset at the temperature and supply points" >> build/crossings/summary.txt; \
	signoff sim -j 4 --out build/crossings/offset_points $(CONFIG) ota_offset $(OFFSET_POINTS) \
		>> build/crossings/summary.txt 2>&1 || status=1; \
	for log in build/crossings/offset_points/spec/ota_offset/*/command.log; do \
		echo "-- $$log" >> build/crossings/summary.txt; \
		$(FIGURE_LINES) $$log >> build/crossings/summary.txt || status=1; \
	done; \
	cat build/crossings/summary.txt; exit $$status

# The model bench's transistor figures at nine temperature and supply points of each process,
# for the datasheet's rejection after one trim at 27 C and 1.8 V.
OVERTEMP_CORNERS := tt_1v80_27 ss_1v62_m40 ff_1v98_125

overtemp: decoder layout
	@rm -rf build/overtemp && mkdir -p build/overtemp
	@set -e; for corner in $(OVERTEMP_CORNERS); do \
		signoff sim -j 3 --out build/overtemp/$$corner $(CONFIG) model --corner $$corner \
			--at temp=-40,27,125 --at vdd=1.62,1.8,1.98 > build/overtemp/$$corner.log 2>&1 || \
			echo "overtemp: a row of the model bench missed at $$corner, see build/overtemp/$$corner.log"; \
		$(PYTHON) -m itaki.overtemp --corner $$corner build/overtemp/$$corner/spec/model/$${corner}_temp_* \
			> build/overtemp/$$corner.md; \
		cat build/overtemp/$$corner.md; echo; \
	done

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

# The extracted core at one corner with the kit's random mismatch off, so each one-sigma
# imbalance acts alone. About 40 minutes with two ngspice runs at once.
filtermismatch: decoder layout
	@rm -rf build/filtermismatch && mkdir -p build/filtermismatch
	@status=0; \
	signoff sim -j 1 --samples 0 --out build/filtermismatch/run $(CONFIG) filter_mismatch --corner $(MISMATCH_CORNER) \
		> build/filtermismatch/summary.txt 2>&1 || status=1; \
	cat build/filtermismatch/run/spec/filter_mismatch/$(MISMATCH_CORNER)/command.log >> build/filtermismatch/summary.txt || status=1; \
	cat build/filtermismatch/summary.txt; exit $$status
