#!/usr/bin/env bash
# ==========================================================================
#  seq_flow.sh  --  route the sequencer and time it at two corners
# ==========================================================================
set -euo pipefail

ROOT=$(pwd)
CONFIG=$ROOT/flow/hpf_seq
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
SLOW_LIB=$LIB_DIR/sky130_fd_sc_hd__ss_100C_1v60.lib
FAST_LIB=$LIB_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib
NUM_CORES=${NUM_CORES:-2}
WORK=${SIGNOFF_DIR:-$ROOT/build/flow}/hpf_seq
export FLOW_HOME PDK_ROOT NUM_CORES

# Yosys's abc hangs under a long TMPDIR, so the short system one is used.
export TMPDIR=/tmp

fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

# --------------------------------------------------------------------------
#  Flow
# --------------------------------------------------------------------------
# ORFS skips steps whose outputs exist, so every run starts from an empty
# folder to avoid timing an old layout.
rm -rf "$WORK"
mkdir -p "$WORK/home"
cd "$WORK"
WORK=$(pwd)
RESULTS=$WORK/results/sky130hd/hpf_seq/base
REPORTS=$WORK/reports/sky130hd/hpf_seq/base
LOGS=$WORK/logs/sky130hd/hpf_seq/base

# Yosys and KLayout write their history and settings under HOME, which may
# be empty or shared, so they get a private one inside the run folder.
export HOME=$WORK/home

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$CONFIG/config.mk" \
        WORK_HOME="$WORK" FLOW_VARIANT=base NUM_CORES="$NUM_CORES" \
        > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    fail "flow failed, see $WORK/flow.log"
fi

for file in 6_final.odb 6_final.spef; do
    [ -s "$RESULTS/$file" ] || fail "flow left no $file"
done

# --------------------------------------------------------------------------
#  Timing
# --------------------------------------------------------------------------
run_openroad() {
    local script=$1 log=$2
    openroad -no_init -no_splash -exit "$CONFIG/$script" > "$log" 2>&1 \
        || fail "$script failed, see $WORK/$log"
}

export STA_ODB=$RESULTS/6_final.odb
export STA_SPEF=$RESULTS/6_final.spef
export STA_SDC=$CONFIG/constraint.sdc

STA_LIBERTY=$SLOW_LIB STA_CHECK=max STA_FIGURES=$WORK/setup.txt \
    run_openroad sta_corner.tcl sta_setup_slow.log
STA_LIBERTY=$FAST_LIB STA_CHECK=min STA_FIGURES=$WORK/hold.txt \
    run_openroad sta_corner.tcl sta_hold_fast.log
STA_FIGURES=$WORK/antennas.txt \
    run_openroad antennas.tcl antennas.log

read_number() {
    local file=$1 value
    [ -s "$file" ] || fail "no figure in $file"
    value=$(tr -d '[:space:]' < "$file")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "unreadable figure '$value' in $file"
    echo "$value"
}

setup_slack=$(read_number "$WORK/setup.txt")
hold_slack=$(read_number "$WORK/hold.txt")
antennas=$(read_number "$WORK/antennas.txt")

# --------------------------------------------------------------------------
#  Routing violations
# --------------------------------------------------------------------------
# The router leaves an empty report when it is clean, so its last iteration
# count in the log must agree with the report before either is trusted.
drc_report=$REPORTS/5_route_drc.rpt
[ -f "$drc_report" ] || fail "no detailed routing report"
drc_listed=$(grep -c '^violation type' "$drc_report" || true)
drc_logged=$(sed -n 's/.*DRT-0199.*Number of violations = \([0-9]*\).*/\1/p' \
    "$LOGS/5_2_route.log" | tail -n 1)
[ -n "$drc_logged" ] || fail "no violation count in the detailed routing log"
[ "$drc_listed" -eq "$drc_logged" ] \
    || fail "routing report lists $drc_listed violations, the log $drc_logged"

# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------
echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "violations = $((drc_listed + antennas))"
