#!/usr/bin/env bash
# The logic bench of eurus-span: builds tests/logic/tb.sv with the RTL of rtl/ (Verilator --binary
# --timing, 2 build jobs), runs it on the case table tests/cases/logic_cases.txt, and prints the
# bench's figures; "failures = N" and "checks = N" are the last lines. Works in $SIGNOFF_DIR
# (build/logic when unset). Exits non-zero when a tool is missing, the build fails, the run fails or
# the figures are missing.
set -u
ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
OUT="${SIGNOFF_DIR:-$ROOT/build/logic}"
mkdir -p "$OUT" || { echo "error: cannot make $OUT" >&2; exit 1; }
command -v verilator >/dev/null || { echo "error: verilator is not on PATH" >&2; exit 1; }
RTL=(rx_logic capture deser prbs_gen prbs_chk seq regs)
SRC=()
for m in "${RTL[@]}"; do
  f="$ROOT/rtl/$m.sv"
  [ -f "$f" ] || { echo "error: missing $f" >&2; exit 1; }
  SRC+=("$f")
done
# lint first: every file and the top, -Wall, must be clean
for f in "${SRC[@]}"; do
  verilator --lint-only -Wall -I"$ROOT/rtl" "$f" > "$OUT/lint.log" 2>&1 || {
    cat "$OUT/lint.log"; echo "error: verilator lint failed on $f" >&2; exit 1; }
done
verilator --lint-only -Wall --top-module rx_logic "${SRC[@]}" > "$OUT/lint.log" 2>&1 || {
  cat "$OUT/lint.log"; echo "error: verilator lint failed on the top" >&2; exit 1; }
echo "lint: clean on ${#SRC[@]} files and the top (verilator --lint-only -Wall)"
verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style -O2 --top-module tb \
  --Mdir "$OUT/obj" -o tb_logic "$ROOT/tests/logic/tb.sv" "${SRC[@]}" > "$OUT/build.log" 2>&1 || {
  tail -40 "$OUT/build.log"; echo "error: verilator build failed" >&2; exit 1; }
# the case table (seeds, channels, settings of each case) the bench reads
CASES="$ROOT/tests/cases/logic_cases.txt"
[ -f "$CASES" ] || { echo "error: missing $CASES" >&2; exit 1; }
"$OUT/obj/tb_logic" +cases="$CASES" > "$OUT/run.log" 2>&1
rc=$?
if [ $rc -ne 0 ]; then tail -40 "$OUT/run.log"; echo "error: the bench exited with $rc" >&2; exit 1; fi
grep -v '^\(failures\|checks\) = ' "$OUT/run.log" | grep -v '^- ' 
f=$(grep -E '^failures = [0-9]+$' "$OUT/run.log" | tail -1)
c=$(grep -E '^checks = [0-9]+$' "$OUT/run.log" | tail -1)
if [ -z "$f" ] || [ -z "$c" ]; then echo "error: the bench printed no failures/checks line" >&2; exit 1; fi
# CPU seconds of lint, build and run (children's user + system time, from the shell's `times`)
times > "$OUT/times.txt"
cpu=$(tail -1 "$OUT/times.txt" | awk '{ s = 0; for (i = 1; i <= 2; i++) { split($i, a, "m"); s += a[1] * 60 + a[2] } printf "%.1f", s }')
echo "cpu_s = $cpu"
echo "wall_s = $SECONDS"
echo "$f"
echo "$c"
