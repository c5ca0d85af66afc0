# =============================================================================
# layout.mk   Counter core layout, its figure and measurement tests
# =============================================================================

MAGIC   ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LAYOUT_GDS := build/layout/counter_core.gds

.PHONY: layout layout-figure test-count

# =============================================================================
# Layout
# =============================================================================

# Magic exits 0 after an error in its script, so the output is removed first
# and a missing GDS fails the rule. The build takes about a second, so it
# always runs.
layout:
	@rm -rf build/layout
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/counter_core.tcl \
	    > build/layout/magic.log 2>&1 < /dev/null
	@grep -q "^counter_core .* um" build/layout/magic.log && test -s $(LAYOUT_GDS) \
	    || { grep -i "error" build/layout/magic.log; false; }
	@grep "^counter_core .* um" build/layout/magic.log

layout-figure: layout
	$(KLAYOUT) -zz -r doc/figures/layout.py -rd gds=$(LAYOUT_GDS) -rd png=doc/figures/layout.png

# =============================================================================
# Tests
# =============================================================================

test-count:
	$(TCLSH) tests/count_test.tcl

test: test-count
