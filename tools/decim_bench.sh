#!/usr/bin/env bash
# Decimator bench

set -euo pipefail
cd "$(dirname "$0")/.."

out=build/decim_bench
bench=tests/decim_bench.sv
log=$out/decim_bench.log

say() { echo "decim_bench: $*" >&2; }
fail() { say "$*"; exit 1; }

# Read one name=value figure that the log holds exactly once
figure() {
    local name=$1 lines
    lines=$(grep -E "^$name=[0-9]+$" "$log" || true)
    [ "$(printf '%s' "$lines" | grep -c .)" -eq 1 ] || fail "$log: no single $name line"
    echo "${lines#*=}"
}

# Check the tools and sources
command -v iverilog > /dev/null || fail "iverilog not found"
command -v vvp > /dev/null || fail "vvp not found"
[ -s rtl/logic.f ] || fail "rtl/logic.f is missing or empty"
rtl=$(sed -e '/^\/\//d' rtl/logic.f)
for file in $rtl $bench; do
    [ -f "$file" ] || fail "$file is missing"
done
rm -rf "$out"
mkdir -p "$out"

# Compile the decimator, the top and the bench
say "compiling"
# shellcheck disable=SC2086
iverilog -g2012 -o "$out/decim_bench.vvp" $rtl "$bench" > "$out/compile.log" 2>&1 ||
    { cat "$out/compile.log" >&2; fail "the bench does not compile"; }

# Run it, passing its progress on as it comes
say "running"
start=$SECONDS
if ! vvp -n "$out/decim_bench.vvp" 2>&1 | tee "$log" | sed -u -e '/^\(checks\|failures\)=/d' -e 's/^/  /' >&2; then
    fail "the bench stopped with an error (log in $log)"
fi
say "ran in $((SECONDS - start)) s"

checks=$(figure checks)
failures=$(figure failures)
echo "decim_checks=$checks"
echo "decim_failures=$failures"
