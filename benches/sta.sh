#!/usr/bin/env bash
# sta bench: this corner's ring period from ngspice, then the routed counter timed at that period
set -euo pipefail

root=$(pwd)
results=$root/build/flow/results/sky130hd/tc_ring_counter/base
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

for name in SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
    if [ -z "${!name:-}" ]; then
        echo "sta: $name is not set" >&2
        exit 1
    fi
done
for file in 6_final.v 6_final.spef; do
    if [ ! -s "$results/$file" ]; then
        echo "sta: $results/$file is missing; run make flow first" >&2
        exit 1
    fi
done

# Liberty for the corner
# The kit has no 125 C view, so ss_hot takes whichever 1.60 V ss view is slower for this netlist.
case "$SIGNOFF_CORNER" in
    tt)      expected="tt 1.8 27";    candidates="tt_025C_1v80" ;;
    ss_hot)  expected="ss 1.62 125";  candidates="ss_100C_1v60 ss_n40C_1v60" ;;
    ss_cold) expected="ss 1.62 -40";  candidates="ss_n40C_1v60" ;;
    ff_cold) expected="ff 1.98 -40";  candidates="ff_n40C_1v95" ;;
    *) echo "sta: no Liberty for corner $SIGNOFF_CORNER" >&2; exit 1 ;;
esac
read -r process vdd temp <<< "$expected"
if [ "$SIGNOFF_PROCESS" != "$process" ] \
    || ! awk -v a="$SIGNOFF_VDD" -v b="$vdd" -v c="$SIGNOFF_TEMP" -v d="$temp" 'BEGIN { exit !(a == b && c == d) }'; then
    echo "sta: $SIGNOFF_CORNER runs at $SIGNOFF_PROCESS $SIGNOFF_VDD V $SIGNOFF_TEMP C, and its Liberty is for $expected" >&2
    exit 1
fi

cd "$SIGNOFF_DIR"

# ring period
sed -e "s|\$SIGNOFF_HEADER|$SIGNOFF_HEADER|" -e "s|\$SIGNOFF_NETLIST|$SIGNOFF_NETLIST|" \
    "$root/benches/ring_period.sp" > ring_period.sp
if ! ngspice -b ring_period.sp > ring_period.log 2>&1; then
    echo "sta: ngspice failed, see $SIGNOFF_DIR/ring_period.log" >&2
    exit 1
fi
if grep -q -i -E "^(error|fatal)" ring_period.log; then
    echo "sta: ngspice reported an error, see $SIGNOFF_DIR/ring_period.log" >&2
    exit 1
fi
period=$(python3 "$root/scripts/sta_figures.py" period ring_period.log) || {
    echo "sta: no steady ring period, see $SIGNOFF_DIR/ring_period.log" >&2
    exit 1
}

# static timing
runs=()
for library in $candidates; do
    if ! STA_LIBERTY=$liberty_dir/sky130_fd_sc_hd__$library.lib STA_NETLIST=$results/6_final.v \
        STA_SPEF=$results/6_final.spef STA_SDC=$root/flow/constraint.sdc RING_PERIOD_NS=$period \
        sta -no_init -no_splash -exit "$root/benches/sta.tcl" > "sta_$library.log" 2>&1; then
        echo "sta: OpenSTA failed with $library, see $SIGNOFF_DIR/sta_$library.log" >&2
        exit 1
    fi
    mkdir -p "reports_$library"
    mv setup.rpt hold.rpt pulse_width.rpt clocks.rpt annotation.rpt "reports_$library/"
    runs+=("$library=sta_$library.log")
done

# With two candidates the slower view, the one with less setup slack at this period, stands in.
python3 "$root/scripts/sta_figures.py" report --corner "$SIGNOFF_CORNER" --period "$period" "${runs[@]}"
