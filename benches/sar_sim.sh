#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# sar_sim.sh  Build and run one Icarus bench of howl_sar
# ----------------------------------------------------------------------------
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 BENCH FIGURE" >&2
    exit 2
fi
bench=$1
figure=$2

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# Built from the sources every run, so a patched copy is what runs.
out=${SIGNOFF_DIR:-build/sar}/$bench
rm -rf "$out"
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/$bench.vvp" "tests/sar/$bench.sv" rtl/howl_sar.sv \
    > "$out/iverilog.log" 2>&1 || { cat "$out/iverilog.log" >&2; exit 1; }

status=0
vvp -n "$out/$bench.vvp" > "$out/vvp.log" 2>&1 || status=$?
cat "$out/vvp.log"
if [ "$status" -ne 0 ]; then
    echo "vvp failed ($status)" >&2
    exit 1
fi

# exactly one figure line, or the run did not finish its checks
count=$(grep -cE "^$figure = [0-9]+$" "$out/vvp.log" || true)
if [ "$count" -ne 1 ]; then
    echo "$count lines of $figure in the output, expected one" >&2
    exit 1
fi
