#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# crossed.sh  Shortest benches at the crossed corners
# ----------------------------------------------------------------------------
set -euo pipefail

config=benches/crossed.toml
out=${OUT:-build/crossed}
benches=${BENCHES:-"detector baseband startup trim listen"}
corners=${CORNERS:-"ss_hot ff_cold ff_hot_low ss_cold_rc_low ff_hot_rc_high sf_cold sf_hot fs_cold fs_hot"}
jobs=${JOBS:-2}
flags=${FLAGS:-}

# one bench at one corner, nominal only
run_one() {
    local bench=$1 corner=$2
    local dir=$out/$bench/$corner
    # signoff wants an --out folder that holds only its own files
    rm -rf "$dir" "$dir.log" "$dir.failed" && mkdir -p "$out/$bench"
    if signoff sim "$config" "$bench" --corner "$corner" --samples 0 $flags --out "$dir" > "$dir.log" 2>&1; then
        echo "$bench $corner ran"
    else
        echo "$bench $corner FAILED (exit $?), see $dir.log"
        touch "$dir.failed"
    fi
}
export -f run_one
export config out flags

# Runs stay at two at a time, because the machine is shared and every
# simulation already takes one core.
for bench in $benches; do
    for corner in $corners; do
        echo "$bench $corner"
    done
done | xargs -P "$jobs" -L 1 bash -c 'run_one "$0" "$1"'

# figures of every run
status=0
for bench in $benches; do
    for corner in $corners; do
        dir=$out/$bench/$corner
        if [[ -e $dir.failed ]]; then
            echo "$bench $corner: run failed"
            status=1
        else
            grep -h "^$bench $corner:" "$dir.log" || { echo "$bench $corner: no figures"; status=1; }
            grep -h "^Not a sign-off" "$dir.log" | sed "s/; runs in.*//; s/^/    /" || true
        fi
    done
done
exit $status
