# ============================================================================
# mk/cosim.mk    Icarus build of the sequencer for d_cosim
# ============================================================================

IVERILOG      ?= iverilog
NGSPICE_LIB   ?= /usr/local/lib/ngspice

COSIM_TOP     := piaq_cosim
COSIM_SOURCES := rtl/piaq_cosim.sv rtl/piaq_sequencer.sv
COSIM_VVP     := build/rtl/piaq_cosim.vvp

# ngspice's ivlng shim looks for ivlng.vpi in its own library folder, and
# libvvp there or on the loader path.
COSIM_SHIM    := $(NGSPICE_LIB)/ivlng.so $(NGSPICE_LIB)/ivlng.vpi

.PHONY: cosim cosim-shim

cosim: cosim-shim $(COSIM_VVP)

cosim-shim:
	@for file in $(COSIM_SHIM); do \
	    test -r $$file || { echo "cosim: $$file is missing, ngspice has no Icarus support" >&2; exit 1; }; \
	done
	@test -r $(NGSPICE_LIB)/libvvp.so || ldconfig -p | grep -q 'libvvp\.so' || \
	    { echo "cosim: libvvp.so is neither in $(NGSPICE_LIB) nor on the loader path" >&2; exit 1; }

$(COSIM_VVP): $(COSIM_SOURCES) mk/cosim.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $(COSIM_TOP) -o $@ $(COSIM_SOURCES)
