#!/usr/bin/env bash
set -euo pipefail

bench_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
rtl=${1:-rtl/rxfe_ctrl.sv}
params=${2:-model/params_tt.txt}
model=${3:-model/rxfe_model.sv}

fail() {
    echo "ctrl_bench: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[[ -f $rtl ]] || fail "no RTL file $rtl"
[[ -f $model ]] || fail "no model file $model"
[[ -f $params ]] || fail "no parameter file $params"
params=$(cd "$(dirname "$params")" && pwd)/$(basename "$params")

if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

# compile
if ! iverilog -g2012 -o "$work/ctrl_bench.vvp" "$rtl" "$model" "$bench_dir/ctrl_bench.sv" \
        >"$work/ctrl_bench_compile.log" 2>&1; then
    cat "$work/ctrl_bench_compile.log" >&2
    fail "compilation failed"
fi

# simulate
if ! vvp -n "$work/ctrl_bench.vvp" "+model_params=$params" >"$work/ctrl_bench.log" 2>&1; then
    cat "$work/ctrl_bench.log" >&2
    fail "simulation failed"
fi
if grep -qiE '^(fatal|error)' "$work/ctrl_bench.log"; then
    cat "$work/ctrl_bench.log" >&2
    fail "simulation reported an error"
fi

# results, each exactly once
grep '^fail:' "$work/ctrl_bench.log" >&2 || true
for name in failures checks code_lp i_lp_ma code_hl i_hl_ma; do
    mentions=$(grep -c "$name" "$work/ctrl_bench.log" || true)
    results=$(grep -cE "^$name = -?[0-9.]+$" "$work/ctrl_bench.log" || true)
    if [[ $mentions -ne 1 || $results -ne 1 ]]; then
        cat "$work/ctrl_bench.log" >&2
        fail "expected one $name line, found $results of $mentions mentions"
    fi
done
grep -E '^(failures|checks|code_lp|i_lp_ma|code_hl|i_hl_ma) = ' "$work/ctrl_bench.log"
