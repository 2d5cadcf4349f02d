#!/usr/bin/env bash
set -euo pipefail

work="$(realpath -m "${SIGNOFF_DIR:-build/sequencer}")"
mkdir -p "$work"
sources=(rtl/gj_sequencer.sv benches/sequencer/gj_tdc_model.sv benches/sequencer/sequencer_tb.sv)

if ! verilator --binary --timing --timescale 1ns/1ps --no-sched-zero-delay \
        --x-assign unique --x-initial unique -j 2 \
        --top-module sequencer_tb --Mdir "$work/obj" -o sequencer_tb \
        "${sources[@]}" > "$work/build.log" 2>&1; then
    echo "sequencer: Verilator build failed, see $work/build.log" >&2
    exit 1
fi

if ! "$work/obj/sequencer_tb" +verilator+rand+reset+2 +verilator+seed+7 > "$work/run.log" 2>&1; then
    echo "sequencer: the bench stopped with an error, see $work/run.log" >&2
    exit 1
fi

lines="$(grep -E '^failures = ' "$work/run.log" || true)"
if ! [[ "$lines" =~ ^failures\ =\ [0-9]+$ ]]; then
    echo "sequencer: no single failures line in $work/run.log" >&2
    exit 1
fi
echo "$lines"
