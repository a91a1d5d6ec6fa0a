#!/usr/bin/env bash
# logic bench: counter testbench around the model and the reset test, both in Icarus
set -euo pipefail

root=$(pwd)

if [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "logic: SIGNOFF_DIR is not set" >&2
    exit 1
fi
for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "logic: $tool is not installed" >&2
        exit 1
    fi
done

cd "$SIGNOFF_DIR"

# compile and run one testbench
# vvp exits 0 when it runs out of events, so a log without the $finish line is a failed run.
simulate() {
    local top=$1
    shift
    if ! iverilog -g2012 -Wall -o "$top.vvp" -s "$top" "$@" > "${top}_compile.log" 2>&1; then
        echo "logic: $top does not compile, see $SIGNOFF_DIR/${top}_compile.log" >&2
        exit 1
    fi
    if ! vvp -n "$top.vvp" > "$top.log" 2>&1; then
        echo "logic: $top failed, see $SIGNOFF_DIR/$top.log" >&2
        exit 1
    fi
    if ! grep -q -E "^[^ ]*$top\.sv:[0-9]+: \\\$finish called" "$top.log"; then
        echo "logic: $top did not reach \$finish, see $SIGNOFF_DIR/$top.log" >&2
        exit 1
    fi
}

# one figure line, exactly once, with a whole number
figure() {
    local log=$1 name=$2 lines
    lines=$(grep -E "^$name( |=|$)" "$log" || true)
    if [ "$(grep -c -E "^$name = [0-9]+$" <<< "$lines")" != 1 ] || [ "$(grep -c . <<< "$lines")" != 1 ]; then
        echo "logic: no single whole-number '$name = N' line in $SIGNOFF_DIR/$log" >&2
        exit 1
    fi
    echo "$lines"
}

simulate counter_tb "$root/benches/logic/counter_tb.sv" "$root/rtl/tc_model.sv" "$root/rtl/tc_ring_counter.sv"
simulate reset_tb "$root/benches/logic/reset_tb.sv" "$root/rtl/tc_ring_counter.sv"

failures=$(figure counter_tb.log failures)
readings=$(figure counter_tb.log readings)
unknown_outputs=$(figure reset_tb.log unknown_outputs)
checks=$(figure reset_tb.log checks)

if [ "${readings#readings = }" -eq 0 ] || [ "${checks#checks = }" -eq 0 ]; then
    echo "logic: a testbench took no reading or made no check" >&2
    exit 1
fi

echo "$failures"
echo "$readings"
echo "$unknown_outputs"
echo "reset_checks = ${checks#checks = }"
