# ============================================================================
# config.mk  ORFS design configuration of the sequencer
# ============================================================================

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
PDK_ROOT            ?= /opt/pdk
PROJECT_ROOT        := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
SKY130_HD_LIB       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME         = hpf_seq
export DESIGN_NICKNAME     = hpf_seq
export PLATFORM            = sky130hd

export SYNTH_HDL_FRONTEND  = slang
export VERILOG_FILES       = $(PROJECT_ROOT)/rtl/hpf_seq.sv
export SDC_FILE            = $(PROJECT_ROOT)/flow/hpf_seq/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES      = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN   = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core is sized for several straps of the stock power grid (27 um
# pitch on met4 and met5), not for the 350 um2 of cells.
export DIE_AREA            = 0 0 60 60
export CORE_AREA           = 5.52 5.44 54.28 54.4
export PLACE_DENSITY       = 0.4

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
export NUM_CORES          ?= 2
export OR_SEED             = 1
