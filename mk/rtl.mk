# ============================================================================
# rtl.mk  Icarus build of the sequencer for d_cosim
# ============================================================================

PDK_ROOT      ?= /opt/pdk
IVERILOG      ?= iverilog
SC_HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

RTL_BUILD     := build/rtl
SEQ_VVP       := $(RTL_BUILD)/hpf_seq

# The kit's timing models take CLK_delayed from $setuphold, which Icarus leaves
# undriven, so the functional models are compiled. The kit files are read as
# libraries, so only the clock gate and its latch primitive are elaborated.
SEQ_IVFLAGS   := -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s hpf_seq

.PHONY: rtl
rtl: $(SEQ_VVP)

$(SEQ_VVP): rtl/hpf_seq.sv $(SC_HD_VERILOG)/primitives.v $(SC_HD_VERILOG)/sky130_fd_sc_hd.v
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(SEQ_IVFLAGS) -o $@ rtl/hpf_seq.sv \
	    -l $(SC_HD_VERILOG)/primitives.v -l $(SC_HD_VERILOG)/sky130_fd_sc_hd.v
