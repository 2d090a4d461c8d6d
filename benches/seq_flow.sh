#!/usr/bin/env bash
# ==========================================================================
#  seq_flow.sh  --  time the routed sequencer at two corners
# ==========================================================================
set -euo pipefail

ROOT=$(pwd)
CONFIG=$ROOT/flow/hpf_seq
FLOW=$ROOT/build/flow/hpf_seq
RESULTS=$FLOW/results/sky130hd/hpf_seq/base
REPORTS=$FLOW/reports/sky130hd/hpf_seq/base
LOGS=$FLOW/logs/sky130hd/hpf_seq/base
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
SLOW_LIB=$LIB_DIR/sky130_fd_sc_hd__ss_100C_1v60.lib
FAST_LIB=$LIB_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib
WORK=${SIGNOFF_DIR:-$ROOT/build/seq_flow}

fail() {
    echo "seq_flow: $*" >&2
    exit 1
}

# --------------------------------------------------------------------------
#  Flow results
# --------------------------------------------------------------------------
# The flow runs in make (mk/rtl.mk), which copies its sources beside the
# results, so a layout routed from other sources is refused.
for file in 6_final.odb 6_final.spef; do
    [ -s "$RESULTS/$file" ] || fail "no $file from the flow, run make"
done
for source in rtl/hpf_seq.sv flow/hpf_seq/config.mk flow/hpf_seq/constraint.sdc; do
    cmp -s "$ROOT/$source" "$FLOW/sources/$(basename "$source")" \
        || fail "the sequencer was routed from another $source, run make"
done

mkdir -p "$WORK"
cd "$WORK"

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
drc_log=$LOGS/5_2_route.log
[ -f "$drc_report" ] || fail "no detailed routing report"
[ -f "$drc_log" ] || fail "no detailed routing log"
drc_listed=$(grep -c '^violation type' "$drc_report" || true)
drc_logged=$(sed -n 's/.*DRT-0199.*Number of violations = \([0-9]*\).*/\1/p' \
    "$drc_log" | tail -n 1)
[ -n "$drc_logged" ] || fail "no violation count in the detailed routing log"
[ "$drc_listed" -eq "$drc_logged" ] \
    || fail "routing report lists $drc_listed violations, the log $drc_logged"

# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------
echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "violations = $((drc_listed + antennas))"
