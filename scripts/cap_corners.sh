#!/usr/bin/env bash
# ac bench at the MIM corners alone
# signoff moves res and cap together on this kit, so the typical deck that it
# writes is run again with only the capacitor parameters swapped.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/cap_corners
mkdir -p "$out"

echo "running the ac bench at tt"
signoff sim signoff/baton_tune.toml ac --corner tt --samples 0 --out "$out/tt" >"$out/tt.log" 2>&1 || {
    cat "$out/tt.log" >&2
    exit 1
}
deck_dir=$(dirname "$(find "$out/tt" -name run.sp | head -n 1)")
grep -E "^(trim_code|gain_db|biquad2_)" "$deck_dir/run.log" | sed 's/^/tt: /'

for level in high low; do
    echo "running the ac bench at tt with cap $level"
    dir="$out/cap_$level"
    rm -rf "$dir"
    cp -r "$deck_dir" "$dir"
    sed -i "s|parameters_cap_nom.spice|parameters_cap_$level.spice|" "$dir/run.sp"
    grep -q "parameters_cap_$level.spice" "$dir/run.sp" || { echo "no cap parameters in the deck" >&2; exit 1; }
    (cd "$dir" && ngspice -b run.sp >run.log 2>&1) || { tail -n 20 "$dir/run.log" >&2; exit 1; }
    grep -E "^(trim_code|gain_db|biquad2_)" "$dir/run.log" | sed "s/^/cap $level: /"
done
