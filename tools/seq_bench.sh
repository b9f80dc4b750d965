#!/usr/bin/env bash
# Logic bench and reset test

set -euo pipefail
cd "$(dirname "$0")/.."

out=build/seq_bench
params=model/params/typical.params
model="model/loop.sv model/modulator.sv"

# Cases with auto_range off, in Icarus: gain, X and Y in mV, seed
cases=(
    "1 300 150 1"
    "4 240 210 2"
    "1 225 225 3"
    "1 50 400 4"
    "4 210 240 5"
)

# Cases with auto_range on: simulator, then the bench's and model's plusargs
# Run the long scenarios on Verilator's build of the same bench, because it runs the model more
# than 100 times faster than Icarus. Icarus runs the first step alone, so that the range logic
# also meets unknown bits there.
auto_cases=(
    "icarus +scenario=steps +steps=1 +gain=4 +x_mv=240 +y_mv=210 +dwell=1 +rate=0 +seed=6"
    "verilator +scenario=steps +steps=128 +gain=4 +x_mv=240 +y_mv=210 +dwell=1 +rate=0 +seed=6"
    "verilator +scenario=ramps +gain=1 +x_mv=225 +y_mv=225 +dwell=1 +rate=1 +seed=7"
    "verilator +scenario=ramps +gain=1 +x_mv=225 +y_mv=225 +dwell=4 +rate=0 +seed=8"
    "verilator +scenario=dwell +gain=1 +x_mv=240 +y_mv=210 +dwell=4 +rate=0 +seed=9"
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

for tool in iverilog vvp verilator g++; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -s rtl/logic.f ] || fail "rtl/logic.f is missing or empty"
rtl=$(sed -e '/^\/\//d' rtl/logic.f)
for file in $rtl $model $params tests/seq_bench.sv tests/seq_reset.sv; do
    [ -f "$file" ] || fail "$file is missing"
done
rm -rf "$out"
mkdir -p "$out"

# Compile both benches in Icarus
for bench in seq_bench seq_reset; do
    say "compiling $bench in Icarus"
    # shellcheck disable=SC2086
    iverilog -g2012 -o "$out/$bench.vvp" $rtl $model "tests/$bench.sv" > "$out/$bench.compile.log" 2>&1 ||
        { cat "$out/$bench.compile.log" >&2; fail "$bench does not compile"; }
done

# Build the bench in Verilator, on one thread with portable code
say "building seq_bench in Verilator"
# shellcheck disable=SC2086
verilator --binary --timing -O3 --unroll-count 8 -Wall -Wno-DECLFILENAME -Wno-BLKSEQ \
    -Wno-PROCASSINIT -Wno-SYNCASYNCNET --no-sched-zero-delay --timescale 1ns/1ps \
    --top-module seq_bench --build-jobs 1 -MAKEFLAGS OPT_FAST=-O1 -Mdir "$out/obj" \
    -o seq_bench $rtl $model tests/seq_bench.sv > "$out/verilator.log" 2>&1 ||
    { grep -E '%(Error|Warning)' "$out/verilator.log" >&2 || tail -n 20 "$out/verilator.log" >&2; fail "seq_bench does not build in Verilator"; }

checks=0
failures=0
drop_latest=-1

# Add one run's checks and failures
tally() {
    local log=$1 count
    count=$(figure checks "$log")
    checks=$((checks + count))
    count=$(figure failures "$log")
    failures=$((failures + count))
}

# Run the bench at each input with auto_range off
for index in "${!cases[@]}"; do
    read -r gain x_mv y_mv seed <<< "${cases[$index]}"
    log=$out/case$index.log
    say "running gain $gain, X $x_mv mV, Y $y_mv mV"
    vvp -n "$out/seq_bench.vvp" +params="$params" +gain="$gain" +x_mv="$x_mv" \
        +y_mv="$y_mv" +seed="$seed" > "$log" 2>&1 || { tail -n 20 "$log" >&2; fail "run $index stopped with an error"; }
    grep -E '^(FAIL|gain|words)' "$log" | sed 's/^/  /' >&2 || true
    tally "$log"
done

# Run the scenarios with auto_range on
for index in "${!auto_cases[@]}"; do
    read -r simulator args <<< "${auto_cases[$index]}"
    log=$out/auto$index.log
    say "running $args on $simulator"
    # shellcheck disable=SC2086
    if [ "$simulator" = icarus ]; then
        vvp -n "$out/seq_bench.vvp" +params="$params" +auto=1 $args > "$log" 2>&1 ||
            { tail -n 20 "$log" >&2; fail "auto run $index stopped with an error"; }
    else
        "$out/obj/seq_bench" +params="$params" +auto=1 $args > "$log" 2>&1 ||
            { tail -n 20 "$log" >&2; fail "auto run $index stopped with an error"; }
    fi
    grep -E '^(FAIL|steps|ramps|dwell|words)' "$log" | sed 's/^/  /' >&2 || true
    tally "$log"
    if grep -q '^drop_periods=' "$log"; then
        count=$(figure drop_periods "$log")
        [ "$count" -gt "$drop_latest" ] && drop_latest=$count
    fi
done
[ "$drop_latest" -ge 0 ] || fail "no scenario timed a drop"


# Run the reset test
log=$out/reset.log
say "running the reset test"
vvp -n "$out/seq_reset.vvp" +params="$params" +gain=1 +x_mv=300 +y_mv=150 +seed=1 > "$log" 2>&1 ||
    { tail -n 20 "$log" >&2; fail "the reset test stopped with an error"; }
grep -E '^(unknown|  model|[0-9]+ samples)' "$log" | sed 's/^/  /' >&2 || true
unknowns=$(figure reset_unknowns "$log")

echo "checks=$checks"
echo "failures=$failures"
echo "reset_unknowns=$unknowns"
echo "drop_periods_max=$drop_latest"
