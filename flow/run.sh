#!/bin/sh
set -eu

fail() {
    echo "flow: ERROR: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

root=$(pwd)
base=${SIGNOFF_DIR:-build/flow}
mkdir -p "$base"
work=$(cd "$base" && pwd)/orfs
results=$work/results/sky130hd/wake_seq/base
logs=$work/logs/sky130hd/wake_seq/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
rm -rf "$work"
mkdir -p "$work"

# ORFS, run from the work folder so that nothing lands in $FLOW_HOME
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish > flow.log 2>&1); then
    tail -n 30 "$work/flow.log" | sed 's/^/flow: /'
    fail "ORFS stopped"
fi
echo "flow: ORFS wall time $(( $(date +%s) - start )) s"

# routing violations after the last detailed-routing pass
[ -f "$work/reports/sky130hd/wake_seq/base/5_route_drc.rpt" ] || fail "no routing DRC report"
violations=$(grep 'Number of violations = ' "$logs/5_2_route.log" | tail -n 1 | sed 's/.*= \([0-9][0-9]*\)\.$/\1/')
case $violations in
    ''|*[!0-9]*) fail "no violation count in the detailed-routing log" ;;
esac
echo "route_violations = $violations"

# slack at each corner, one corner loaded at a time
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    log=$work/sta_$corner.log
    CORNER_LIB=$lib RESULTS=$results sta -no_init -no_splash -exit flow/sta.tcl > "$log" 2>&1 \
        || fail "OpenSTA stopped at the $corner corner"
    unchecked=$(sed -n '/^unchecked:$/,/^end unchecked$/p' "$log" | wc -l)
    [ "$unchecked" = 2 ] || fail "check_setup reports unconstrained paths at the $corner corner ($log)"
    grep -q 'slack (' "$log" || fail "no timed path at the $corner corner"
    setup=$(sed -n 's/^setup_ns \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
    hold=$(sed -n 's/^hold_ns \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$log")
    electrical=$(sed -n 's/^electrical //p' "$log")
    [ -n "$setup" ] && [ -n "$hold" ] && [ -n "$electrical" ] || fail "no slack read at the $corner corner"
    echo "flow: $corner: slew and capacitance violations $electrical"
    echo "setup_${corner}_ns = $setup"
    echo "hold_${corner}_ns = $hold"
done

# the routed netlist in the RTL's bench
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s wake_seq_tb -o "$work/gate_tb.vvp" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v" tb/wake_seq_tb.sv \
    > "$work/gate_build.log" 2>&1 || fail "the routed netlist does not compile"
vvp -n "$work/gate_tb.vvp" > "$work/gate.log" 2>&1 || fail "the gate-level bench stopped"
grep -q '^seq: done$' "$work/gate.log" || fail "the gate-level bench did not finish"
gate=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/gate.log")
[ -n "$gate" ] || fail "no failure count from the gate-level bench"

cells=$(grep -c '^ *sky130_fd_sc_hd__' "$results/6_final.v" || true)
echo "flow: $cells cells in the routed netlist, taps and fill aside"
echo "gate_failures = $gate"
