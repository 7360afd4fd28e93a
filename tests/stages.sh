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
    python3 rules/from_deck.py --check &&
        make --no-print-directory all &&
        signoff extract signoff/ectel.toml
}

routed() {
    echo "no routed block yet: ectel:routed stands in signoff/pending"
}

run_signoff() {
    mkdir -p build
    signoff run signoff/ectel.toml | tee build/signoff.txt
    tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'
}

own() {
    make --no-print-directory tapcap &&
        python3 -m pytest -q tests &&
        python3 layout/abut.py build/gds/ectel_buf_1.gds build/gds/ectel_tapiso_1.gds --out build/abut
}

stage "build, extract" build || status=1
if [ $status -eq 0 ]; then
    stage "routed block" routed || status=1
    stage "signoff run" run_signoff || status=1
    stage "own tests and reports" own || status=1
fi

echo "== signoff/pending"
cat signoff/pending
exit $status
