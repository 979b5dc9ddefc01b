#!/usr/bin/env bash
# Run signoff on the given configurations two at a time, print each report,
# and fail unless every last line is SIGNOFF PASS or SIGNOFF OPEN
set -u
cd "$(dirname "$0")/.."
mkdir -p build/reports
configs=("$@")
status=0
for ((first = 0; first < ${#configs[@]}; first += 2)); do
    pids=()
    for config in "${configs[@]:first:2}"; do
        name=$(basename "$config" .toml)
        signoff run "$config" > "build/reports/$name.txt" 2>&1 &
        pids+=($!)
    done
    for pid in "${pids[@]}"; do
        wait "$pid" || status=1
    done
done
for config in "${configs[@]}"; do
    name=$(basename "$config" .toml)
    cat "build/reports/$name.txt"
    echo
    tail -n 1 "build/reports/$name.txt" | grep -qE '^SIGNOFF (PASS|OPEN)' || status=1
done
exit $status
