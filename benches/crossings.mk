# Crossing runs, outside CI
CROSSINGS_CONFIG  := benches/crossings.toml
CROSSINGS_OUT     := $(BUILD)/crossings
CROSSINGS_CORNERS := tt slow_cold fast_hot ss_m40_1v62 ff_125_1v62 sf_m40_1v62 sf_m40_1v98 sf_125_1v62 sf_125_1v98 \
                     fs_m40_1v62 fs_m40_1v98 fs_125_1v62 fs_125_1v98 ff_rc_high ss_rc_low
CROSSINGS_BENCHES := vcoout startup stability conversion
CROSSINGS_RUNS    := $(foreach bench,$(CROSSINGS_BENCHES),$(foreach corner,$(CROSSINGS_CORNERS),$(CROSSINGS_OUT)/$(bench)__$(corner).log))
SYSTEM_CORNERS    ?= $(filter-out tt slow_cold fast_hot,$(CROSSINGS_CORNERS))
CROSSINGS_SYSTEM  := $(foreach corner,$(SYSTEM_CORNERS),$(CROSSINGS_OUT)/system__$(corner).log)

.PHONY: crossings crossings-system

# Block benches at every crossing (make -j2 crossings)
crossings: netlist
	@$(MAKE) -k --no-print-directory $(CROSSINGS_RUNS); status=$$?; \
	  cat $(CROSSINGS_RUNS) 2>/dev/null | grep -E '^[a-z]+ [a-z0-9_]+: ' | tee $(CROSSINGS_OUT)/summary.txt; exit $$status

# Whole circuit at every crossing (about 5 minutes each)
crossings-system: netlist cosim
	@$(MAKE) -k --no-print-directory $(CROSSINGS_SYSTEM); status=$$?; \
	  cat $(CROSSINGS_SYSTEM) 2>/dev/null | grep -E '^system [a-z0-9_]+: ' | tee $(CROSSINGS_OUT)/summary_system.txt; exit $$status

# One bench at one crossing; a failed run keeps its log and fails the target
$(CROSSINGS_OUT)/%.log:
	@mkdir -p $(CROSSINGS_OUT)
	@bench=$$(echo $* | sed 's/__.*//'); corner=$$(echo $* | sed 's/.*__//'); \
	  echo "crossing: $$bench at $$corner"; \
	  signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --out $(CROSSINGS_OUT)/$* > $@.part 2>&1; \
	  status=$$?; mv $@.part $@; exit $$status
