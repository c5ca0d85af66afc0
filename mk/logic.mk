# =============================================================================
# logic.mk   Readout co-simulation object, slice model and logic tests
# =============================================================================

IVERILOG ?= iverilog
VVP      ?= vvp
TCLSH    ?= tclsh

READOUT_RTL := rtl/readout.sv
COSIM_RTL   := rtl/readout_cosim.sv $(READOUT_RTL)
COSIM_OBJ   := build/cosim/readout_cosim
MODEL_RTL   := model/model_tb.sv model/pair_model.sv model/slice_model.sv $(READOUT_RTL)
MODEL_OBJ   := build/model/model_tb

.PHONY: cosim model-tb logic test-logic test-measure test-pair

# =============================================================================
# Co-simulation object
# =============================================================================

# Decks load it as $ROOT/build/cosim/readout_cosim through d_cosim (ivlng)
cosim: $(COSIM_OBJ)

$(COSIM_OBJ): $(COSIM_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $(COSIM_RTL)

# =============================================================================
# Slice model
# =============================================================================

# Run as $(VVP) -n $(MODEL_OBJ) +params_positive=FILE +params_negative=FILE
# +mode=agreement|transfer|tone +out=FILE, or with +params=FILE for both
model-tb: $(MODEL_OBJ)

$(MODEL_OBJ): $(MODEL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $(MODEL_RTL)

# =============================================================================
# Tests
# =============================================================================

logic:
	$(TCLSH) benches/logic.tcl -dir build/logic/bench

# The logic bench on the clean readout, its own failing cases and the model's
test-logic:
	$(TCLSH) tests/logic_test.tcl

test-measure:
	$(TCLSH) tests/measure_test.tcl
	$(TCLSH) tests/slice_codes_test.tcl
	$(TCLSH) tests/hold_test.tcl
	$(TCLSH) tests/counter_lock_test.tcl
	$(TCLSH) tests/model_test.tcl

# The pair bench's curves and correction, and the model pair in Icarus; the
# correction's records go through benches/sndr.py
test-pair:
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(TCLSH) tests/pair_test.tcl
