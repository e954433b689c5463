#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?the flow needs FLOW_HOME}" "${PDK_ROOT:?the flow needs PDK_ROOT}"
for tool in yosys openroad sta; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

work=$PWD/build/flow
results=$work/results/sky130hd/olatap_seq/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
python=${PYTHON:-python3}

# stock flow
rm -rf "$work"
mkdir -p "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi

# each corner alone on the routed netlist and the flow's parasitics
for corner in slow:ss_n40C_1v60 fast:ff_100C_1v95 typical:tt_025C_1v80; do
    name=${corner%%:*}
    mkdir -p "$work/sta/$name"
    SEQUENCER_CORNER=$name RESULTS=$results OUT=$work/sta/$name SDC=$PWD/flow/olatap_seq.sdc \
        LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib \
        sta -no_init -exit flow/sta.tcl > "$work/sta/$name/sta.log" 2>&1 \
        || { cat "$work/sta/$name/sta.log" >&2; exit 1; }
done

RESULTS=$results openroad -no_init -exit flow/check.tcl > "$work/check.log" 2>&1 \
    || { cat "$work/check.log" >&2; exit 1; }

"$python" -m olatap.flow "$work"
