# =============================================================================
# logic.mk   Readout co-simulation object and logic tests
# =============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp
TCLSH    ?= tclsh

READOUT_RTL := rtl/readout.sv
COSIM_RTL   := rtl/readout_cosim.sv $(READOUT_RTL)
COSIM_OBJ   := build/cosim/readout_cosim
LOGIC_TB    := build/logic/readout_tb

.PHONY: cosim test-logic test-measure

# =============================================================================
# Co-simulation object
# =============================================================================

# Decks load it as $ROOT/build/cosim/readout_cosim through d_cosim (ivlng)
cosim: $(COSIM_OBJ)

$(COSIM_OBJ): $(COSIM_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(COSIM_RTL)

# =============================================================================
# Tests
# =============================================================================

$(LOGIC_TB): tests/readout_tb.sv $(READOUT_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ tests/readout_tb.sv $(READOUT_RTL)

test-logic: $(LOGIC_TB)
	$(VVP) -n $(LOGIC_TB)

test-measure:
	$(TCLSH) tests/measure_test.tcl
	$(TCLSH) tests/slice_codes_test.tcl
	$(TCLSH) tests/counter_lock_test.tcl
