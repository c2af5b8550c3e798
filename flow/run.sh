#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."

root=$PWD
work=$root/build/flow
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
results=$work/results/sky130hd/tutis_logic/base
reports=$work/reports/sky130hd/tutis_logic/base
logs=$work/logs/sky130hd/tutis_logic/base

# every run starts from the RTL
rm -rf "$work"
mkdir -p "$work/timing"

# synthesis to the final report, without the flow's own `make lvs`, which fails as installed
if ! "${orfs[@]}" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi

# each corner alone, on the routed netlist and its extracted parasitics
for corner in slow fast; do
    library=$("${orfs[@]}" -s "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
    if ! TIMING_LIB=$library TIMING_NETLIST=$results/6_final.v TIMING_SPEF=$results/6_final.spef \
        TIMING_SDC=$root/flow/tutis_logic.sdc \
        sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing/$corner.rpt" 2>&1; then
        tail -n 20 "$work/timing/$corner.rpt" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    fi
done

python3 "$root/flow/figures.py" \
    --route-log "$logs/5_2_route.log" \
    --drc-report "$reports/5_route_drc.rpt" \
    --antenna-report "$reports/drt_antennas.log" \
    --slow "$work/timing/slow.rpt" \
    --fast "$work/timing/fast.rpt"
