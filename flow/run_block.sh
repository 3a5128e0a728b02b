#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
block=${1:-row_block}
config=$root/flow/$block/config.mk
platform=$root/build/flow/platform
out=$root/build/block
work=$out/orfs
# nproc follows OMP_NUM_THREADS, which CI sets to 1 for ngspice, so the caller's core count comes first
cores=${JOBS:-$(nproc)}

"$root/flow/make_platform.sh" "$platform"

# FLOW
# Each run starts from the netlist, so that the seed alone decides the result
rm -rf "$work"
mkdir -p "$work"
status=0
TIMEFORMAT="%R %U %S"
{ time make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" PLATFORM_DIR="$platform" \
    WORK_HOME="$work" NUM_CORES="$cores" > "$work/flow.log" 2>&1; } 2> "$work/time.txt" || status=$?
read -r wall user system < "$work/time.txt"
awk -v w="$wall" -v u="$user" -v s="$system" -v n="$cores" \
    'BEGIN { printf "flow: %.1f s wall time, %.2f core-min, on %d cores\n", w, (u + s) / 60, n }'
if ((status)); then
    grep -E -m 5 '^\[ERROR|^Error' "$work/flow.log" >&2 || tail -n 30 "$work/flow.log" >&2
    echo "flow: failed with status $status; see ${work#$root/}/flow.log" >&2
    exit "$status"
fi

# RESULTS
results=$work/results/cisla/$block/base
for file in 6_final.odb 6_final.gds 6_final.def 6_final.v 6_final.sdc 6_final.spef; do
    cp "$results/$file" "$out/$file"
done

echo "flow: $block routed; results in ${out#$root/}"

# TIMING
if [[ -f $root/flow/$block/timing.tcl ]]; then
    (cd "$root" && sta -no_init -no_splash -exit "flow/$block/timing.tcl") > "$out/timing.rpt" 2>&1
    sed -n '/^corner /,$p' "$out/timing.rpt"
fi
