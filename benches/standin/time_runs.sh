#!/usr/bin/env bash
# Usage, from the project's root: benches/standin/time_runs.sh [RUN ...]
set -u

ROOT=$(cd "$(dirname "$0")/../.." && pwd)
HERE=$ROOT/benches/standin
OUT=${STANDIN_OUT:-$ROOT/build/standin}
export CELLS=${CELLS:-$ROOT/cells}
KIT=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice

declare -A DECK=([static]=dac8_standin.sp [op]=dac8_standin_op.sp [mismatch]=dac8_standin_mismatch.sp
                 [dynamic]=dac8_standin_dynamic.sp [dynamic_fine]=dac8_standin_dynamic.sp)
declare -A DEFINE=([dynamic_fine]="-D max_step=5p")
declare -A FIGURE=([static]=line_error_lsb [op]=full_scale_ma [mismatch]=line_error_lsb
                   [dynamic]=worst_sample_error_lsb [dynamic_fine]=worst_sample_error_lsb)

# Each run also comes with KLU (RUN_klu), and with KLU and the shunt (RUN_klu_rshunt).
for run in static op mismatch dynamic; do
    DECK[${run}_klu]=${DECK[$run]}
    DECK[${run}_klu_rshunt]=${DECK[$run]}
    DEFINE[${run}_klu]="-D use_klu"
    DEFINE[${run}_klu_rshunt]="-D use_klu -D use_rshunt"
    FIGURE[${run}_klu]=${FIGURE[$run]}
    FIGURE[${run}_klu_rshunt]=${FIGURE[$run]}
done

if [ $# -gt 0 ]; then RUNS=("$@"); else RUNS=(static_klu_rshunt op_klu_rshunt mismatch_klu_rshunt dynamic_klu_rshunt); fi

# CHECKS
for run in "${RUNS[@]}"; do
    [ -n "${DECK[$run]:-}" ] || { echo "time_runs: no run named $run" >&2; exit 2; }
done
[ -f "$KIT/.spiceinit" ] || { echo "time_runs: $KIT/.spiceinit not found" >&2; exit 2; }
[ -f "$ROOT/build/netlists/sizes.spice" ] || { echo "time_runs: run make netlists first" >&2; exit 2; }
for cell in unit_cell cell_2u cell_4u row_decoder column_decoder local_gate dummy_decoder; do
    [ -f "$CELLS/$cell.spice" ] || { echo "time_runs: $CELLS/$cell.spice not found" >&2; exit 2; }
done
python3 "$HERE/standin.py" >/dev/null || exit 2

# RUNS
mkdir -p "$OUT"
SUMMARY=$OUT/summary.txt
{
    echo "cells: $CELLS"
    echo "ngspice: $(ngspice -v 2>&1 | grep -o 'ngspice-[0-9.]*' | head -1), cores: $(nproc), $(grep -m1 'model name' /proc/cpuinfo | cut -d: -f2 | sed 's/^ *//')"
    printf "%-20s %-7s %10s %10s %12s  %s\n" run result elapsed_s memory_mb load_before figure
} > "$SUMMARY"

failed=0
for run in "${RUNS[@]}"; do
    folder=$OUT/$run
    rm -rf "$folder"
    mkdir -p "$folder"

    # The kit's start-up file sits beside the deck, and ngspice reads it from there.
    cp "$KIT/.spiceinit" "$HERE/${DECK[$run]}" "$folder/"
    load=$(cut -d' ' -f1 /proc/loadavg)
    (cd "$folder" && env PDK=ihp-sg13g2 ROOT="$ROOT" OMP_NUM_THREADS=1 \
        /usr/bin/time -v -o time.txt ngspice -b ${DEFINE[$run]:-} "${DECK[$run]}" > ngspice.log 2>&1)
    status=$?

    elapsed=$(awk -F': ' '/Elapsed \(wall clock\)/ {n = split($2, t, ":"); s = 0; for (i = 1; i <= n; i++) s = s*60 + t[i]; print s}' "$folder/time.txt")
    memory=$(awk -F': ' '/Maximum resident set size/ {printf "%.0f", $2/1024}' "$folder/time.txt")
    figure=$(grep -m1 -E "^${FIGURE[$run]} = " "$folder/ngspice.log" | awk '{print $3}')

    # A run fails on an exit code, an error line of ngspice or a missing figure.
    reason=""
    error=$(grep -m1 -E "^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|ignored!?\s*$" "$folder/ngspice.log")
    if [ $status -ne 0 ]; then
        reason="exit code $status"
    elif [ -n "$error" ]; then
        reason="$error"
    elif [ -z "$figure" ]; then
        reason="no ${FIGURE[$run]} printed"
    elif [[ "${DEFINE[$run]:-}" == *use_klu* ]] && ! grep -q "Using KLU" "$folder/ngspice.log"; then
        reason="ngspice did not take KLU"
    fi

    if [ -z "$reason" ]; then
        printf "%-20s %-7s %10s %10s %12s  %s = %s\n" "$run" pass "$elapsed" "$memory" "$load" "${FIGURE[$run]}" "$figure" >> "$SUMMARY"
    else
        printf "%-20s %-7s %10s %10s %12s  %s\n" "$run" FAILED "${elapsed:--}" "${memory:--}" "$load" "$reason" >> "$SUMMARY"
        failed=1
    fi
done

cat "$SUMMARY"
exit $failed
