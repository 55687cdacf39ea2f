#!/usr/bin/env bash
# Controller benches in Icarus
set -u

root="$(cd "$(dirname "$0")/.." && pwd)"
build="$root/build/rtl"
mkdir -p "$build"
cd "$root"

# Compile and run one bench, then keep its figure in the variable value
run_bench() {
    local bench="$1" figure="$2" line
    shift 2
    echo "compiling $bench" >&2
    if ! iverilog -g2012 -Wall -o "$build/$bench.vvp" -s "$bench" "${sources[@]}" >"$build/$bench.compile.log" 2>&1; then
        cat "$build/$bench.compile.log" >&2
        echo "error: $bench does not compile" >&2
        return 1
    fi
    echo "running $bench" >&2
    if ! vvp -n "$build/$bench.vvp" "$@" >"$build/$bench.log" 2>&1; then
        tail -n 20 "$build/$bench.log" >&2
        echo "error: $bench did not finish" >&2
        return 1
    fi
    grep -E '^(FAIL|unknown|pass|case|error|watchdog)' "$build/$bench.log" >&2
    line=$(grep -E "^$figure = [0-9]+$" "$build/$bench.log")
    if [ "$(printf '%s\n' "$line" | grep -c .)" != 1 ]; then
        echo "error: $bench printed no single $figure" >&2
        return 1
    fi
    value=${line##* = }
}

status=0
failures=0

# Scripted decisions; the bench also dumps the chip streams for scripts/chip_clock.py
sources=(rtl/tb_baton_ctrl.sv rtl/baton_ctrl.sv)
if run_bench tb_baton_ctrl failures \
    +chips="$build/baton_chips.txt" \
    +case_low=tests/cases/ctrl_model_chop0.txt \
    +case_high=tests/cases/ctrl_model_chop1.txt \
    +case_fine_low=tests/cases/ctrl_model_fine_chop0.txt \
    +case_fine_high=tests/cases/ctrl_model_fine_chop1.txt; then
    failures=$((failures + value))
else
    status=1
fi

# Calibrations around the channel model at the specification's nominal values
sources=(model/tb_model.sv model/baton_channel.sv rtl/baton_ctrl.sv)
if python3 model/model_nominal.py "$build/nominal.params" &&
    run_bench tb_model failures +params="$build/nominal.params" +mode=ctrl; then
    failures=$((failures + value))
else
    status=1
fi

# Every flop starts at X in Icarus because the RTL has no initial values, and
# the bench asserts reset after time 0 so that only the reset branch can clear them
sources=(rtl/tb_reset.sv rtl/baton_ctrl.sv)
if run_bench tb_reset x_after_reset; then
    echo "x_after_reset = $value"
else
    status=1
fi

[ $status = 0 ] && echo "failures = $failures"
exit $status
