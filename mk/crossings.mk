# =============================================================================
# crossings.mk   Crossing-corner runs of the slice, outside CI
# =============================================================================

TIME ?= /usr/bin/time

CROSSINGS_CONFIG  := signoff/crossings/crossings.toml
CROSSINGS_OUT     := build/crossings
CROSSINGS_SAMPLES ?= 3
CROSSINGS_SKIP    ?=

# The phase-0 amplifier flips some 15 ps before the crossing at fast_cold,
# against 60 ps at the slow corners, so the mc instants are centred there.
CROSSINGS_MC_FLIP ?= -15e-12

# Runs are named BENCH.CORNER; a third word .negative sets the input to -0.1 V.
CROSSINGS_RUNS := \
    settle.sf_cold settle.sf_hot settle.fs_cold settle.fs_hot \
    settle.slow_cold_bcs.negative \
    startup.sf_cold startup.fs_cold \
    tune.sf_cold tune.sf_hot tune.fs_cold tune.fs_hot \
    tune.slow_cold_bcs tune.slow_hot_bcs tune.fast_cold_wcs \
    count.sf_cold count.sf_hot count.fs_cold count.fs_hot \
    mc.fast_cold

CROSSINGS_LOGS := $(patsubst %,$(CROSSINGS_OUT)/%.log,$(filter-out $(CROSSINGS_SKIP),$(CROSSINGS_RUNS)))

.PHONY: crossings crossings-force test-crossings

# =============================================================================
# Runs
# =============================================================================

# Every run is logged and never fails its rule, so that one broken crossing
# leaves the others running (make -j 3 runs three at once). The summary
# judges them all afterwards.
crossings: $(CROSSINGS_LOGS)
	@$(TCLSH) signoff/crossings/summary.tcl $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) \
	    "$(CROSSINGS_RUNS)" "$(CROSSINGS_SKIP)"

$(CROSSINGS_OUT)/%.log: crossings-force cosim layout
	@mkdir -p $(CROSSINGS_OUT)
	@set -- $(subst ., ,$*); \
	options="-j 1"; \
	if [ "$$3" = negative ]; then options="$$options -D source=negative"; fi; \
	if [ "$$1" = mc ]; then options="$$options --samples $(CROSSINGS_SAMPLES) --at flip=$(CROSSINGS_MC_FLIP)"; fi; \
	command="$(SIGNOFF) sim $$options $(CROSSINGS_CONFIG) $$1 --corner $$2 --out $(CROSSINGS_OUT)/$*"; \
	echo "== $* started"; \
	{ echo "command: $$command"; echo "date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; } > $@; \
	$(TIME) -f "cpu_s = %U %S" $$command >> $@ 2>&1 || true; \
	echo "== $* done"

crossings-force:

# =============================================================================
# Tests
# =============================================================================

test-crossings:
	$(TCLSH) tests/crossings_summary_test.tcl

test: test-crossings
