# =============================================================================
# Makefile   Simulation, sign-off and tests of the phedgecount slice
# =============================================================================

SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/phedgecount.toml
CORNERS := tt slow_hot slow_cold fast_cold

include mk/logic.mk
include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
include mk/datasheet.mk

.PHONY: sim-typ corners mc-core crossings test test-sndr signoff layout model-check logic pnr datasheet

# =============================================================================
# Simulation
# =============================================================================

# Every bench here holds the counter core, which is simulated from its drawn
# layout, so the layout is built first.
sim-typ: cosim layout
	$(SIGNOFF) sim $(CONFIG) ramp --corner tt

# Every corner is run and logged before the target fails on a missed row.
corners: cosim layout
	@mkdir -p build
	@for corner in $(CORNERS); do \
	    for bench in ramp tune; do \
	        echo "== $$bench at $$corner"; \
	        $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner; \
	    done; \
	done 2>&1 | tee build/corners.log; \
	! grep -q "missed\|not measured" build/corners.log

mc-core: cosim layout
	$(SIGNOFF) sim $(CONFIG) mc --samples 20

# =============================================================================
# Sign-off and tests
# =============================================================================

# Each configuration in signoff/, whole; the open items are printed after.
signoff: cosim layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: test-measure test-logic test-sndr test-pair signoff

# numpy's OpenBLAS starts a thread a core at import, and the tests need one.
test-sndr:
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 \
	    $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_sndr.py

# =============================================================================
# Model
# =============================================================================

# The model bench at tt: tune steps, .noise, the slice at three inputs, then
# the model and its SNDR (about 5 CPU minutes)
model-check: cosim layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt
