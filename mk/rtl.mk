# ============================================================================
# rtl.mk  Routed sequencer and its transistor netlist
# ============================================================================

PDK_ROOT      ?= /opt/pdk
FLOW_HOME     ?= /opt/orfs/flow
SC_HD_SPICE   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice

SEQ_CONFIG    := flow/hpf_seq
SEQ_SOURCES   := rtl/hpf_seq.sv $(SEQ_CONFIG)/config.mk $(SEQ_CONFIG)/constraint.sdc
SEQ_FLOW      := build/flow/hpf_seq
SEQ_RESULTS   := $(SEQ_FLOW)/results/sky130hd/hpf_seq/base
SEQ_ROUTED    := $(SEQ_RESULTS)/6_final.def $(SEQ_RESULTS)/6_final.spef
SEQ_NETLIST   := build/spice/hpf_seq.spice

.PHONY: rtl
rtl: $(SEQ_NETLIST)

# ----------------------------------------------------------------------------
# ORFS flow
# ----------------------------------------------------------------------------
# ORFS skips every step whose output exists, so each run starts from an empty
# folder. Yosys's abc hangs under a long TMPDIR, and Yosys and KLayout write
# under HOME, so the run gets the short system TMPDIR and a HOME of its own.
# ORFS's steps depend on each other's outputs without saying so, so the
# flow runs one step at a time even under make -j.
# The sources are copied beside the results for benches/seq_flow.sh, which
# refuses results older than the sources.
$(SEQ_ROUTED) &: $(SEQ_SOURCES)
	rm -rf $(SEQ_FLOW) && mkdir -p $(SEQ_FLOW)/home $(SEQ_FLOW)/sources
	cd $(SEQ_FLOW) && HOME=$(abspath $(SEQ_FLOW))/home TMPDIR=/tmp \
	  $(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath $(SEQ_CONFIG))/config.mk \
	  WORK_HOME=$(abspath $(SEQ_FLOW)) FLOW_VARIANT=base > flow.log 2>&1 \
	  || { tail -n 40 flow.log; echo "$(SEQ_FLOW): flow failed, see flow.log"; exit 1; }
	@for file in $(SEQ_ROUTED) $(SEQ_RESULTS)/6_final.odb; do \
	  test -s $$file || { echo "$$file: not written"; exit 1; }; done
	cp $(SEQ_SOURCES) $(SEQ_FLOW)/sources/

# ----------------------------------------------------------------------------
# Transistor netlist
# ----------------------------------------------------------------------------
$(SEQ_NETLIST): mk/seq_netlist.py $(SEQ_ROUTED) $(SC_HD_SPICE)/sky130_fd_sc_hd.spice
	@mkdir -p $(@D)
	python3 mk/seq_netlist.py $(SEQ_ROUTED) $(SC_HD_SPICE) $@
