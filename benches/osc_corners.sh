#!/bin/sh
# The oscillator deck at the five corners and the four crossings, two runs at a time, with
# signoff sim on a configuration of its own in build/osc. Prints a Markdown table.
set -eu

out=build/osc
mkdir -p "$out"
config=$out/osc.toml

cat > "$config" <<'TOML'
kind = "models"
kit = "sky130"

[models]
no_liberty = "the refresh oscillator alone, outside the sign-off"

[library]
cells = ["bias_mirror"]
schematic = "cells/{cell}.spice"

[spice]
include = ["$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]

[[bench]]
name = "osc"
deck = "benches/osc.sp"
TOML

corner() {
    printf '\n[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\n' "$1" "$2" "$3" "$4" >> "$config"
    [ -z "${5:-}" ] || printf 'res = "%s"\ncap = "%s"\n' "$5" "$6" >> "$config"
}
corner tt tt 1.8 27
corner ss_cold ss 1.71 -40 high high
corner ss_hot ss 1.71 85 high high
corner ff_cold ff 1.89 -40 low low
corner ff_hot ff 1.89 85 low low
corner ss_cold_rclow ss 1.71 -40 low low
corner ff_hot_lowv ff 1.71 85 low low
corner tt_rhigh_clow tt 1.8 27 high low
corner tt_rlow_chigh tt 1.8 27 low high

names="tt ss_cold ss_hot ff_cold ff_hot ss_cold_rclow ff_hot_lowv tt_rhigh_clow tt_rlow_chigh"
set -- $names
while [ $# -gt 0 ]; do
    for name in $1 ${2:-}; do
        signoff sim "$config" osc --corner "$name" --samples 0 --out "$out/run/$name" > "$out/$name.log" 2>&1 &
    done
    wait
    shift; [ $# -gt 0 ] && shift
done

echo "| corner | period (us) | current (nA) | en low (nA) | first edge (us) | period within 2 % (us) | shortest low pulse (ns) | after the 1 us ramp (us) |"
echo "|---|---|---|---|---|---|---|---|"
status=0
for name in $names; do
    log=$out/run/$name/spec/osc/$name/run.log
    row=$(awk -v n="$name" '
        /^period_us = /{p=$3} /^idd_na = /{i=$3} /^idd_off_na = /{o=$3} /^start_us = /{s=$3}
        /^settle_us = /{t=$3} /^low_pulse_ns = /{w=$3} /^ramp_start_us = /{r=$3}
        END { if (r == "") exit 1
              printf "| %s | %.3f | %.1f | %.1f | %.3f | %.2f | %.2f | %.2f |\n", n, p, i, o, s, t, w, r }' "$log" 2>/dev/null) || {
        echo "| $name | no result, see $out/$name.log |"
        status=1
        continue
    }
    echo "$row"
done
exit $status
