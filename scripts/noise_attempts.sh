#!/usr/bin/env bash
# noise bench on patched copies of the channel
# Each patch under doc/noise is applied to a copy of the committed tree, and the
# noise bench runs at the three corners, and at tt at -20 and 85 C, on the
# schematics, because two of the patches change biquad2's netlist, which its
# extraction would not see.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/noise_attempts
rm -rf "$out"
mkdir -p "$out"
echo "commit $(git rev-parse --short HEAD)"

for patch in none doc/noise/*.patch; do
    name=$(basename "$patch" .patch)
    tree="$out/$name/tree"
    mkdir -p "$tree"
    git archive HEAD | tar -x -C "$tree"
    if [ "$patch" != none ]; then
        echo "applying $patch"
        patch -s -p1 -d "$tree" <"$patch"
    fi
    echo "running the noise bench for $name"
    (cd "$tree" && signoff sim signoff/baton_tune.toml noise --corner tt,ss_cold,ff_hot --schematic --samples 0 \
        -j "${JOBS:-3}" --out ../run >../run.log 2>&1) || true
    (cd "$tree" && signoff sim signoff/baton_tune.toml noise --corner tt --at temp=-20,85 --schematic --samples 0 \
        -j "${JOBS:-3}" --out ../run_temp >../run_temp.log 2>&1) || true
    for run in run/spec/noise/tt run/spec/noise/ss_cold run/spec/noise/ff_hot \
               run_temp/spec/noise/tt_temp_-20.0 run_temp/spec/noise/tt_temp_85.0; do
        log="$out/$name/$run/run.log"
        [ -f "$log" ] || { echo "$name: no run in $run" >&2; exit 1; }
        figure=$(grep -E "^vn_uvrms = " "$log" | tail -n 1)
        [ -n "$figure" ] || { echo "$name: no figure in $run" >&2; exit 1; }
        echo "$name $(basename "$run"): $figure"
    done
done
