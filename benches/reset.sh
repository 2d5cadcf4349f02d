#!/usr/bin/env bash
set -euo pipefail

work="$(realpath -m "${SIGNOFF_DIR:-build/reset}")"
mkdir -p "$work"
sources=(rtl/gj_sequencer.sv benches/sequencer/gj_tdc_model.sv benches/sequencer/reset_tb.sv)

if ! iverilog -g2012 -Wall -Wno-timescale -s reset_tb -o "$work/reset_tb.vvp" \
        "${sources[@]}" > "$work/build.log" 2>&1; then
    echo "reset: Icarus build failed, see $work/build.log" >&2
    exit 1
fi
if grep -q -i warning "$work/build.log"; then
    echo "reset: Icarus warns, see $work/build.log" >&2
    exit 1
fi

if ! vvp -n "$work/reset_tb.vvp" > "$work/run.log" 2>&1; then
    echo "reset: the test stopped with an error, see $work/run.log" >&2
    exit 1
fi

lines="$(grep -E '^unknown_outputs = ' "$work/run.log" || true)"
if ! [[ "$lines" =~ ^unknown_outputs\ =\ [0-9]+$ ]]; then
    echo "reset: no single unknown_outputs line in $work/run.log" >&2
    exit 1
fi
echo "$lines"
