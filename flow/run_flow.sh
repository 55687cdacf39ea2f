#!/usr/bin/env bash
# Controller through the stock OpenROAD flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export TMPDIR=/tmp
export PYTHONDONTWRITEBYTECODE=1

work="${BATON_FLOW_WORK:-$root/build/flow/work}"
out="${1:-${SIGNOFF_DIR:-$root/build/flow}}"
config="$root/flow/config.mk"

fail() {
    echo "error: $*" >&2
    exit 1
}

# Run the flow from the work folder, so that nothing lands in the kit's tree
flow_make() {
    make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
        DESIGN_CONFIG="$config" WORK_HOME="$work" "$@"
}

# Print one variable of the flow as the configuration sets it
flow_variable() {
    local line
    line="$(flow_make "print-$1" | grep "^$1: ")" || fail "the flow does not set $1"
    echo "${line#"$1: "}"
}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work" "$out"

# Run each stage up to the final report and the GDS
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage" >&2
    if ! flow_make "$stage" >>"$work/flow.log" 2>&1; then
        tail -n 30 "$work/flow.log" >&2
        fail "the flow stopped in $stage, see $work/flow.log"
    fi
done

logs="$(flow_variable LOG_DIR)"
reports="$(flow_variable REPORTS_DIR)"
results="$(flow_variable RESULTS_DIR)"
for file in "$logs/5_2_route.json" "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds"; do
    [ -s "$file" ] || fail "the flow wrote no $file"
done

# Keep the router's report, which is empty when the route is clean
[ -f "$reports/5_route_drc.rpt" ] || fail "the flow wrote no $reports/5_route_drc.rpt"
cp "$reports/5_route_drc.rpt" "$out/route_drc.rpt"

# Time the routed design at each corner with only that corner loaded
corners="$(flow_variable CORNERS)"
timing=()
for corner in $corners; do
    echo "flow: timing at $corner" >&2
    library="$(flow_variable "${corner^^}_LIB_FILES")"
    [ -f "$library" ] || fail "no single Liberty file for $corner: $library"
    if ! BATON_TIMING_LIB="$library" \
         BATON_TIMING_ODB="$results/6_final.odb" \
         BATON_TIMING_SPEF="$results/6_final.spef" \
         BATON_TIMING_SDC="$root/flow/baton_ctrl.sdc" \
         openroad -no_init -threads 2 -exit flow/flow_timing.tcl >"$out/timing_$corner.rpt" 2>&1; then
        tail -n 20 "$out/timing_$corner.rpt" >&2
        fail "timing at $corner did not finish, see $out/timing_$corner.rpt"
    fi
    timing+=(--timing "$corner=$out/timing_$corner.rpt")
done

# Read the figures
python3 flow/flow_figures.py --route-metrics "$logs/5_2_route.json" \
    --drc-report "$reports/5_route_drc.rpt" "${timing[@]}" || fail "the figures could not be read"
