# Datasheet tables and plots

TABLE_CONFIGS := signoff/itaki.toml signoff/ota.toml
PLOT_RUNS := build/plots
PLOT_CORNERS := tt_1v80_27 ss_1v62_m40 ff_1v98_125
PLOT_SIMS := $(foreach corner,$(PLOT_CORNERS),response_$(corner) filter_noise_$(corner)) \
	rejection_sweep_tt_1v80_27 model_tt_1v80_27

.PHONY: tables plots $(addprefix plot-sim-,$(PLOT_SIMS))

# into the marked block of the datasheet, from the last signoff run of each configuration;
# refused when an input has changed since
tables:
	$(PYTHON) -m itaki.tables $(TABLE_CONFIGS) --output doc/datasheet.md

# The drawn core is taken as make layout left it. Drawing it again would change its hash
# under the last sign-off run and rewrite doc/ota_layout.png.
plots: decoder
	@test -f build/layout/ota.gds || { echo "make plots: no build/layout/ota.gds (make layout draws it)" >&2; exit 1; }
	rm -rf $(PLOT_RUNS) && mkdir -p $(PLOT_RUNS)
	$(MAKE) --no-print-directory -k -j 2 $(addprefix plot-sim-,$(PLOT_SIMS)) || touch $(PLOT_RUNS)/failed
	$(PYTHON) -m itaki.plots --runs $(PLOT_RUNS) --output doc/plots --config $(CONFIG)
	@test ! -e $(PLOT_RUNS)/failed || { echo "make plots: a simulation failed" >&2; exit 1; }

# one signoff sim for each bench and corner, in build/plots/BENCH_CORNER
define plot_sim
plot-sim-$(1)_$(2):
	signoff sim -j 1 --out $(PLOT_RUNS)/$(1)_$(2) $(CONFIG) $(1) --corner $(2)
endef

$(foreach corner,$(PLOT_CORNERS),$(eval $(call plot_sim,response,$(corner))))
$(foreach corner,$(PLOT_CORNERS),$(eval $(call plot_sim,filter_noise,$(corner))))
$(eval $(call plot_sim,rejection_sweep,tt_1v80_27))
$(eval $(call plot_sim,model,tt_1v80_27))
