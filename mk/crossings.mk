CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS := ss_low_cold ff_low_hot ss_bcs_cold ff_wcs_hot
CROSSING_BENCHES := comparator_offset comparator_noise bootstrap_idle bootstrap_startup cdac_step delay_cell_timing adc_timing adc_dc
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=build/crossings/$(bench).%.log))

.PHONY: crossings

# once, outside CI: each block's shortest bench at the crossings of the ranges
# make -j2 crossings keeps two simulations running
crossings: $(CROSSING_LOGS)
	python3 tools/crossings_table.py --config signoff/quanta_sentry.toml --logs build/crossings \
	  --corners $(CROSSINGS) --benches $(CROSSING_BENCHES) > build/crossings/table.rst

# the noise row is set at 125 C, so every crossing runs it there
build/crossings/comparator_noise.%.log: | all build/crossings
	signoff sim -j 1 --out build/crossings/runs/comparator_noise.$* $(CROSSINGS_CONFIG) comparator_noise \
	  --corner $* --at temp=125 > $@.tmp 2>&1; mv $@.tmp $@

build/crossings/%.log: | all build/crossings
	signoff sim -j 1 --out build/crossings/runs/$* $(CROSSINGS_CONFIG) $(word 1,$(subst ., ,$*)) \
	  --corner $(word 2,$(subst ., ,$*)) > $@.tmp 2>&1; mv $@.tmp $@

build/crossings:
	mkdir -p $@
