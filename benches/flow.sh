#!/usr/bin/env bash
# flow bench: design-rule violations of the routed counter in build/flow/
set -euo pipefail

root=$(pwd)
results=$root/build/flow/results/sky130hd/tc_ring_counter/base
metrics=$root/build/flow/logs/sky130hd/tc_ring_counter/base/5_2_route.json
work=${SIGNOFF_DIR:-$root/build/flow/check}
mkdir -p "$work"

for file in "$results/6_final.odb" "$metrics"; do
    if [ ! -s "$file" ]; then
        echo "flow: $file is missing; run make flow first" >&2
        exit 1
    fi
done

# the router's own count after its last iteration
routed=$(python3 "$root/scripts/sta_figures.py" route "$metrics")

# The final database also carries the fill cells, so it is checked again as it stands.
cat > "$work/route_check.tcl" <<EOF
read_db $results/6_final.odb
drt::check_drc -output_file $work/route_drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
if {\$category eq "NULL"} {
    error "check_drc left no DRC markers category"
}
puts "final_markers [\$category getMarkerCount]"
EOF
if ! openroad -exit -no_init -no_splash -threads 1 "$work/route_check.tcl" > "$work/route_check.log" 2>&1; then
    echo "flow: openroad failed on the final database, see $work/route_check.log" >&2
    exit 1
fi
final=$(awk '$1 == "final_markers" { print $2 }' "$work/route_check.log")
if ! [[ "$final" =~ ^[0-9]+$ ]]; then
    echo "flow: no marker count in $work/route_check.log" >&2
    exit 1
fi

echo "Detailed route left $routed violations, and check_drc finds $final in 6_final.odb."
echo "route_violations = $(( routed > final ? routed : final ))"
