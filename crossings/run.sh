#!/usr/bin/env bash
# make crossings: each block's shortest bench once at the crossings of the specification's
# ranges (crossings/crossings.toml), then doc/crossings.md from what signoff printed
set -u
cd "$(dirname "$0")/.."

config=crossings/crossings.toml
out=build/crossings
corners="ss_cold_hi ff_hot_lo mss_pbcs_cold mss_pbcs_hot mff_pwcs_cold mff_pwcs_hot"
blocks="startup bias_loop window shifters heater lgate ret retpu dac_dnl kit_temp sens"
jobs=2

rm -rf "$out"
mkdir -p "$out"
date -u > "$out/date"
git rev-parse --short HEAD > "$out/commit"
git status --porcelain --untracked-files=no > "$out/dirty"

# one signoff sim; its output, exit status and CPU time (user and system of every child) kept
run() {
    local name=$1
    shift
    echo "$*" > "$out/$name.cmd"
    local TIMEFORMAT="%U %S %R"
    { time "$@" > "$out/$name.log" 2>&1; echo $? > "$out/$name.rc"; } 2> "$out/$name.time"
}

# per crossing, so that each verdict is that crossing's alone. comp's offset row is a 3-sigma
# statistic, which two samples cannot estimate: it runs its 20 samples. retpu and dac_dnl run 2.
for corner in $corners; do
    run "$corner" signoff sim $config $blocks --corner "$corner" --samples 2 -j $jobs \
        --out "$out/sim/$corner"
    run "${corner}_comp" signoff sim $config comp --corner "$corner" --samples 20 -j $jobs \
        --out "$out/sim/${corner}_comp"
done

# the sensing chain's trim search, nominal only: its rows are mismatch rows and are left out
run trim signoff sim $config trim --corner "${corners// /,}" --samples 0 -j $jobs \
    --out "$out/sim/trim"

tclsh crossings/report.tcl "$out" $config doc/crossings.md
