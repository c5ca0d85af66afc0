# =============================================================================
# datasheet.mk   Datasheet figures from a sign-off run folder
# =============================================================================

TCLSH         ?= tclsh
RUN           ?= build/signoff/phedgecount
RAMP_CORNER   ?= tt
SETTLE_CORNER ?= slow_hot
SPECTRUM      ?= $(RUN)/spec/model/slow_cold/spectrum.dat
FIGURE_DIR    ?= doc/figures

.PHONY: figure-tuning figure-ramp figure-settle figure-spectrum figure-floorplan

# =============================================================================
# Figures
# =============================================================================

# Every figure is drawn again from RUN, and a missing bench folder stops make.
datasheet: figure-tuning figure-ramp figure-settle figure-spectrum figure-floorplan layout-figure

figure-tuning:
	$(TCLSH) doc/figures/tuning.tcl $(RUN)/spec/tune $(FIGURE_DIR)/tuning.png

figure-ramp:
	$(TCLSH) doc/figures/ramp_codes.tcl $(RUN)/spec/ramp/$(RAMP_CORNER) $(FIGURE_DIR)/ramp_codes.png

figure-settle:
	$(TCLSH) doc/figures/settle_wave.tcl $(RUN)/spec/settle/$(SETTLE_CORNER) $(FIGURE_DIR)/settle_wave.png

# SPECTRUM is a file written by benches/sndr.py --spectrum. The default is
# the model bench's at slow_cold, the corner of the lowest SNDR.
figure-spectrum:
	$(TCLSH) doc/figures/spectrum.tcl $(SPECTRUM) $(FIGURE_DIR)/spectrum.png

# The floorplan is drawn from its own table of blocks and ports, not from a run.
figure-floorplan:
	$(TCLSH) doc/figures/floorplan.tcl $(FIGURE_DIR)/floorplan.png
