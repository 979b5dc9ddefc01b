#!/usr/bin/env bash
# Own tests of the primitive library and the amplifier: Magic runs and one hand-calculation run per kit
set -u
cd "$(dirname "$0")/.."
mkdir -p build
passed=0
failed=0
# One Magic test script on one kit: its log, its line of counts, and the
# counts added to the totals
magic_tests() {
    local kit=$1 script=$2 log=$3 label=$4 result
    result=$(mktemp)
    if ! KIT=$kit TEST_RESULT=$result magic -dnull -noconsole -norcfile "$script" > "$log" 2>&1 || ! [ -s "$result" ]; then
        echo "$kit: the $label test run stopped before its end"
        tail -n 20 "$log"
        failed=$((failed + 1))
    else
        grep -E '^(FAIL|[a-z0-9]+( amplifier| bias)?: [0-9]+ cases)' "$log"
        read -r kit_passed kit_failed < "$result"
        passed=$((passed + kit_passed))
        failed=$((failed + kit_failed))
    fi
    rm -f "$result"
}

for kit in "$@"; do
    magic_tests "$kit" tests/primitives.tcl "build/tests_$kit.txt" primitive
    magic_tests "$kit" tests/tia.tcl "build/tests_tia_$kit.txt" amplifier
    magic_tests "$kit" tests/bias.tcl "build/tests_bias_$kit.txt" bias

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
# A failing case listed in signoff/pending as misses:tests:CASE is a known
# miss and does not fail the run. A listed case that passes on every kit
# fails the run, but only when every kit was run, because a miss may belong
# to one kit alone.
listed=$(grep -oE '^misses:tests:[A-Za-z0-9_]+' signoff/pending | sed 's/^misses:tests://' | sort -u)
logs=()
for kit in "$@"; do
    logs+=("build/tests_$kit.txt" "build/tests_tia_$kit.txt" "build/tests_bias_$kit.txt" "build/hand_$kit.txt")
done
failing=$(cat "${logs[@]}" 2>/dev/null | grep -oE '^FAIL [A-Za-z0-9_]+' | sed 's/^FAIL //')
misses=0
for name in $listed; do
    count=$(grep -cx "$name" <<< "$failing")
    if [ "$count" -gt 0 ]; then
        echo "MISS $name (listed in signoff/pending), failing on $count of the kits run"
        misses=$((misses + count))
    elif [[ " $* " == *" sky130 "* && " $* " == *" sg13g2 "* ]]; then
        echo "LISTED MISS PASSES $name: drop its row from signoff/pending"
        failed=$((failed + 1))
    else
        echo "listed miss $name passes on $*"
    fi
done
failed=$((failed - misses))
echo "$passed passed, $failed failed, $misses listed misses"
[ "$failed" -eq 0 ]
