#!/usr/bin/env bash
# Own tests of the primitive library: one Magic run and one hand-calculation run per kit
set -u
cd "$(dirname "$0")/.."
mkdir -p build
passed=0
failed=0
for kit in "$@"; do
    result=$(mktemp)
    if ! KIT=$kit TEST_RESULT=$result magic -dnull -noconsole -norcfile tests/primitives.tcl > build/tests_$kit.txt 2>&1 || ! [ -s "$result" ]; then
        echo "$kit: the test run stopped before its end"
        tail -n 20 "build/tests_$kit.txt"
        failed=$((failed + 1))
    else
        grep -E '^(FAIL|[a-z0-9]+: [0-9]+ cases)' "build/tests_$kit.txt"
        read -r kit_passed kit_failed < "$result"
        passed=$((passed + kit_passed))
        failed=$((failed + kit_failed))
    fi
    rm -f "$result"

    # hand calculations need the kit's build
    tclsh tests/hand.tcl "$kit" > "build/hand_$kit.txt" 2>&1
    counts=$(grep -E '^RESULT [0-9]+ [0-9]+$' "build/hand_$kit.txt")
    if [ -z "$counts" ]; then
        echo "$kit: the hand calculations stopped before their end"
        tail -n 20 "build/hand_$kit.txt"
        failed=$((failed + 1))
    else
        grep -E '^(FAIL|[a-z0-9]+ hand calculations:)' "build/hand_$kit.txt"
        read -r _ kit_passed kit_failed <<< "$counts"
        passed=$((passed + kit_passed))
        failed=$((failed + kit_failed))
    fi
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
