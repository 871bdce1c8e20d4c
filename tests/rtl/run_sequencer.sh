#!/usr/bin/env bash
# Sequencer bench and reset test in Icarus, printing failures and unknown_outputs.
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    run_dir=$SIGNOFF_DIR
    kept="logs in $run_dir"
else
    run_dir=$(mktemp -d)
    kept="logs removed"
    trap 'rm -rf "$run_dir"' EXIT
fi
mkdir -p "$run_dir"

fail() {
    echo "run_sequencer: $*" >&2
    exit 1
}

# compile and run one bench, leaving its log in the run folder
run_bench() {
    local name=$1
    shift
    iverilog -g2012 -o "$run_dir/$name.vvp" "$@" >"$run_dir/$name.compile.log" 2>&1 \
        || { cat "$run_dir/$name.compile.log" >&2; fail "$name does not compile"; }
    vvp -n "$run_dir/$name.vvp" >"$run_dir/$name.log" 2>&1
    local status=$?
    grep '^FAIL' "$run_dir/$name.log" | head -n 40 >&2
    [ "$status" -ne 0 ] && { tail -n 5 "$run_dir/$name.log" >&2; fail "$name ended with status $status"; }
    return 0
}

# The figure must be the log's last line of the form name = number, and appear once.
figure() {
    local name=$1 figure=$2 lines
    lines=$(grep -E '^[A-Za-z_]+ = ' "$run_dir/$name.log")
    [ "$(grep -cE "^$figure = " <<<"$lines")" -eq 1 ] || fail "$name printed no single $figure line"
    tail -n 1 <<<"$lines" | grep -E "^$figure = [0-9]+\$" | sed 's/.* = //' \
        || fail "$name: $figure is not its last figure line"
}

run_bench tb_sequencer "$root/tests/rtl/tb_sequencer.sv" "$root/rtl/yarrin_sequencer.sv" "$root/model/yarrin_model.sv"
run_bench tb_sequencer_reset "$root/tests/rtl/tb_sequencer_reset.sv" "$root/rtl/yarrin_sequencer.sv"

failures=$(figure tb_sequencer failures) || exit 1
unknown=$(figure tb_sequencer_reset unknown_outputs) || exit 1
checks=$(grep -E '^checks = [0-9]+$' "$run_dir/tb_sequencer.log" | sed 's/.* = //')
[ -n "$checks" ] && [ "$checks" -gt 0 ] || fail "tb_sequencer made no checks"

echo "run_sequencer: $checks checks, $kept" >&2
echo "failures = $failures"
echo "unknown_outputs = $unknown"
