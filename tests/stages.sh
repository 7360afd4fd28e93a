#!/usr/bin/env bash
# the test command of the README: every stage in order, each timed
set -uo pipefail
cd "$(dirname "$0")/.."
status=0

stage() {
    local name=$1
    shift
    local start=$SECONDS
    echo "== stage: $name"
    "$@"
    local code=$?
    echo "== stage: $name took $((SECONDS - start)) s (exit $code)"
    return $code
}

build() {
    python3 rules/from_deck.py --check && make --no-print-directory all extract lib
}

routed() {
    make --no-print-directory block
}

run_signoff() {
    make --no-print-directory signoff
}

own() {
    make --no-print-directory -j "$(nproc)" --output-sync=target tapcap quiet firstwave fight cone pytest abut
}

stage "build, extract, characterise" build || status=1
if [ $status -eq 0 ]; then
    stage "routed block" routed || status=1
    stage "signoff run" run_signoff || status=1
    stage "own tests and reports" own || status=1
fi

echo "== signoff/pending"
cat signoff/pending
exit $status
