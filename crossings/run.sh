#!/usr/bin/env bash
# make crossings: each block's shortest bench once at the crossings of the specification's
# ranges (crossings/crossings.toml), then doc/crossings.md from what signoff printed
set -u
cd "$(dirname "$0")/.."

config=crossings/crossings.toml
out=build/crossings
corners="ss_cold_hi ff_hot_lo mss_pbcs_cold mss_pbcs_hot mff_pwcs_cold mff_pwcs_hot"
blocks="startup bias_loop window comp shifters heater lgate det ret kit_temp sens"
sampled="retpu dac_dnl"
jobs=4
whole_jobs=6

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

# per crossing, so that each verdict is that crossing's alone. Without --samples every bench runs
# nominal, comp's offset row its own 20 samples (a 3-sigma statistic, which two samples can't
# estimate) and det's threshold row its own 20 (every sample is judged; about 80 s of CPU a
# crossing); --samples 2 would also add two samples to every bench without a mismatch row, so
# retpu and dac_dnl, whose rows are all mismatch rows, run apart at 2 samples.
for corner in $corners; do
    run "$corner" signoff sim $config $blocks --corner "$corner" -j $jobs --out "$out/sim/$corner"
    run "${corner}_samples" signoff sim $config $sampled --corner "$corner" --samples 2 -j $jobs \
        --out "$out/sim/${corner}_samples"
done

# the sensing chain's trim search, nominal only: its rows are mismatch rows and are left out
run trim signoff sim $config trim --corner "${corners// /,}" --samples 0 -j $jobs \
    --out "$out/sim/trim"

# the whole circuit at every crossing in one run, side by side (dtrange runs two ngspice
# processes of its own): calib, r6 and dtrange, nominal. main is calib's job at tt, and the
# power rows are stated at tt and ff_hot, so neither runs here.
run whole signoff sim $config calib r6 dtrange --corner "${corners// /,}" -j $whole_jobs \
    --out "$out/sim/whole"

tclsh crossings/report.tcl "$out" $config doc/crossings.md
