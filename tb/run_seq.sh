#!/bin/sh
set -eu

dir=${SIGNOFF_DIR:-build/seq}
mkdir -p "$dir"
log="$dir/seq.log"

iverilog -g2012 -o "$dir/wake_seq_tb.vvp" rtl/wake_seq.sv tb/wake_seq_tb.sv
if ! vvp -n "$dir/wake_seq_tb.vvp" > "$log" 2>&1; then
    sed 's/^/seq: /' "$log"
    echo "seq: ERROR: the simulation stopped" >&2
    exit 1
fi

grep '^seq: ' "$log" || true
if ! grep -q '^seq: done$' "$log" || [ "$(grep -c '^failures = [0-9][0-9]*$' "$log")" != 1 ]; then
    echo "seq: ERROR: the bench did not finish or printed no failure count" >&2
    exit 1
fi
grep '^failures = ' "$log"
