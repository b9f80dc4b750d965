#!/usr/bin/env bash
# Sequencer bench and reset test

set -euo pipefail
cd "$(dirname "$0")/.."

out=build/seq_bench
params=model/params/typical.params
rtl="rtl/seq.sv rtl/autorange.sv rtl/decim.sv rtl/ratio_logic.sv"
model="model/loop.sv model/modulator.sv"

# Inputs: gain, X and Y in mV, seed
cases=(
    "1 300 150 1"
    "4 240 210 2"
    "1 225 225 3"
    "1 50 400 4"
    "4 210 240 5"
)

say() { echo "seq_bench: $*" >&2; }
fail() { say "$*"; exit 1; }

# Read one name=value figure that a log holds exactly once
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name=[0-9]+$" "$log" || true)
    [ "$(printf '%s' "$lines" | grep -c .)" -eq 1 ] || fail "$log: no single $name line"
    echo "${lines#*=}"
}

command -v iverilog > /dev/null || fail "iverilog not found"
command -v vvp > /dev/null || fail "vvp not found"
for file in $rtl $model $params tests/seq_bench.sv tests/seq_reset.sv; do
    [ -f "$file" ] || fail "$file is missing"
done
rm -rf "$out"
mkdir -p "$out"

# Compile both benches
for bench in seq_bench seq_reset; do
    say "compiling $bench"
    # shellcheck disable=SC2086
    iverilog -g2012 -o "$out/$bench.vvp" $rtl $model "tests/$bench.sv" > "$out/$bench.compile.log" 2>&1 ||
        { cat "$out/$bench.compile.log" >&2; fail "$bench does not compile"; }
done

# Run the bench at each input
checks=0
failures=0
for index in "${!cases[@]}"; do
    read -r gain x_mv y_mv seed <<< "${cases[$index]}"
    log=$out/case$index.log
    say "running gain $gain, X $x_mv mV, Y $y_mv mV"
    vvp -n "$out/seq_bench.vvp" +params="$params" +gain="$gain" +x_mv="$x_mv" \
        +y_mv="$y_mv" +seed="$seed" > "$log" 2>&1 || { tail -n 20 "$log" >&2; fail "run $index stopped with an error"; }
    grep -E '^(FAIL|gain)' "$log" | sed 's/^/  /' >&2 || true
    count=$(figure checks "$log")
    checks=$((checks + count))
    count=$(figure failures "$log")
    failures=$((failures + count))
done

# Run the reset test
log=$out/reset.log
say "running the reset test"
vvp -n "$out/seq_reset.vvp" +params="$params" +gain=1 +x_mv=300 +y_mv=150 +seed=1 > "$log" 2>&1 ||
    { tail -n 20 "$log" >&2; fail "the reset test stopped with an error"; }
grep -E '^(unknown|[0-9]+ samples)' "$log" | sed 's/^/  /' >&2 || true
unknowns=$(figure reset_unknowns "$log")

echo "checks=$checks"
echo "failures=$failures"
echo "reset_unknowns=$unknowns"
