#!/usr/bin/env bash
# ==========================================================================
#  seq_bench.sh  --  Icarus run of the sequencer testbench
# ==========================================================================
set -euo pipefail

PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
IVERILOG="${IVERILOG:-iverilog}"
VVP="${VVP:-vvp}"
SC_HD_VERILOG="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

RUN_DIR="${SIGNOFF_DIR:-build/seq_bench}"
mkdir -p "$RUN_DIR"
SIM="$RUN_DIR/tb_hpf_seq.vvp"
COMPILE_LOG="$RUN_DIR/seq_bench_compile.log"
SIM_LOG="$RUN_DIR/seq_bench.log"

# --------------------------------------------------------------------------
#  Compile
# --------------------------------------------------------------------------
# The kit's timing models leave CLK_delayed undriven in Icarus, so the
# functional models are read, as libraries, as in the RTL build.
if ! "$IVERILOG" -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s tb_hpf_seq -o "$SIM" \
        rtl/tb_hpf_seq.sv rtl/hpf_seq.sv \
        -l "$SC_HD_VERILOG/primitives.v" -l "$SC_HD_VERILOG/sky130_fd_sc_hd.v" \
        >"$COMPILE_LOG" 2>&1; then
    cat "$COMPILE_LOG" >&2
    echo "seq_bench: compilation failed" >&2
    exit 1
fi

# --------------------------------------------------------------------------
#  Simulate
# --------------------------------------------------------------------------
if ! "$VVP" -n "$SIM" >"$SIM_LOG" 2>&1; then
    tail -n 40 "$SIM_LOG" >&2
    echo "seq_bench: simulation failed" >&2
    exit 1
fi

# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------
figures=()
for figure in failures reset_unknowns; do
    line="$(grep -E "^$figure = [0-9]+\$" "$SIM_LOG" | tail -n 1 || true)"
    if [[ -z "$line" ]]; then
        tail -n 40 "$SIM_LOG" >&2
        echo "seq_bench: no '$figure' line in $SIM_LOG" >&2
        exit 1
    fi
    figures+=("$line")
done

printf '%s\n' "${figures[@]}"
