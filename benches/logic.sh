#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# logic.sh -- Icarus benches of the logic: failures, unknown outputs
# ------------------------------------------------------------------------------------------------
# Builds and runs the Icarus benches in tests/logic and prints
#     failures = N          sum over tb_phase_counter (phase counter), tb_cal_sequencer
#                           (calibration sequencer and aroquad_logic, product N_SETTLE and N_START)
#                           and tb_sar_cases (the sequencer's trials and codes against those of
#                           aroquad/sar.py for the same decisions, from the case file that
#                           aroquad/sar_cases.py writes into the run folder first)
#     unknown_outputs = N   tb_reset (aroquad_cosim and aroquad_logic, calibrating and loading)
# Exits non-zero if a tool is missing, the case file can't be written, a build or run fails, or a
# bench prints no count. tb_sar_cases counts a missing or garbled case file as a failure.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# tools
for tool in iverilog vvp python3; do
    command -v "$tool" >/dev/null || { echo "logic.sh: $tool not found" >&2; exit 2; }
done

rtl=("$root/rtl/phase_counter.sv" "$root/rtl/cal_sequencer.sv" "$root/rtl/aroquad_logic.sv"
     "$root/rtl/aroquad_cosim.sv")

# one bench: build, run, read its count into $value; arguments after the figure go to vvp
run_bench() {
    local top=$1 figure=$2 log="$work/$1.log"
    shift 2
    iverilog -g2012 -Wall -o "$work/$top.vvp" -s "$top" "$root/tests/logic/$top.sv" "${rtl[@]}" \
        > "$work/$top.build.log" 2>&1 || { cat "$work/$top.build.log" >&2; echo "logic.sh: $top does not build" >&2; exit 3; }
    vvp -n "$work/$top.vvp" "$@" > "$log" 2>&1 || { tail -20 "$log" >&2; echo "logic.sh: $top crashed" >&2; exit 4; }
    grep -E '^(FAIL|UNKNOWN)' "$log" | head -50 >&2 || true
    value=$(grep -E "^$figure = [0-9]+\$" "$log" | tail -1 | awk '{print $3}')
    [[ -n $value && $(grep -cE "^$figure = " "$log") -eq 1 ]] \
        || { tail -20 "$log" >&2; echo "logic.sh: $top printed no single '$figure = N'" >&2; exit 5; }
    echo "$top: $figure $value" >&2
}

run_bench tb_phase_counter failures
counter_failures=$value
run_bench tb_cal_sequencer failures
sequencer_failures=$value
# the search's own choices: a fresh case file from aroquad/sar.py, never one left by an earlier run
cases="$work/sar_cases.txt"
rm -f "$cases"
PYTHONPATH=$root${PYTHONPATH:+:$PYTHONPATH} python3 -m aroquad.sar_cases "$cases" >&2 \
    || { echo "logic.sh: aroquad/sar_cases.py wrote no case file" >&2; exit 6; }
run_bench tb_sar_cases     failures "+cases=$cases"
sar_failures=$value
run_bench tb_reset         unknown_outputs
unknown=$value

echo "failures = $((counter_failures + sequencer_failures + sar_failures))"
echo "unknown_outputs = $unknown"
