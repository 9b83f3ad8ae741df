#!/bin/sh
# ---------------------------------------------------------------------------
# run_sequencer_bench.sh  sequencer bench and its checker self-test
# ---------------------------------------------------------------------------
set -u

bench=${1:?the compiled bench is needed}
folder=$(dirname "$bench")

# Bench
if ! vvp -n "$bench" > "$folder/sequencer.log" 2>&1; then
    cat "$folder/sequencer.log" >&2
    echo "sequencer bench: the simulation did not finish" >&2
    exit 1
fi
count=$(grep -c -E '^(failures|unknown_outputs) = [0-9]+$' "$folder/sequencer.log")
if [ "$count" -ne 2 ]; then
    cat "$folder/sequencer.log" >&2
    echo "sequencer bench: $count figure lines instead of 2" >&2
    exit 1
fi

# Checker self-test
# The bench is run again against a reference whose BIAS phase is one cycle
# short. A checker that reports no failure then is broken.
if ! vvp -n "$bench" +wrong_reference > "$folder/self_test.log" 2>&1; then
    cat "$folder/self_test.log" >&2
    echo "sequencer bench: the checker self-test did not finish" >&2
    exit 1
fi
caught=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$folder/self_test.log")
if [ -z "$caught" ] || [ "$caught" -eq 0 ]; then
    echo "sequencer bench: the checker missed a wrong reference" >&2
    exit 1
fi

cat "$folder/sequencer.log"
