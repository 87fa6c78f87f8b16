#!/usr/bin/env bash
# The logic bench of eurus-span: builds tests/logic/tb.sv with the RTL of rtl/ (Verilator --binary
# --timing, one build job: a signoff command bench gets one core), runs it on the case table
# tests/cases/logic_cases.txt, and prints the bench's figures; "failures = N" and "checks = N" are the
# last lines. Works in $SIGNOFF_DIR (build/logic when unset). Exits non-zero when a tool is missing, the build fails, the run fails or
# the figures are missing; "cpu_s = N" and "wall_s = N" are printed on every exit, a failing one too.
set -u
ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
OUT="${SIGNOFF_DIR:-$ROOT/build/logic}"
# CPU seconds of lint, build and run (children's user + system time, from the shell's `times`, written
# to a file: in a pipe or a $(...) it would count a subshell's) and wall seconds, once, at the end of the
# figures or at any exit before them
TIME_DONE=0
report_time() {
  [ "$TIME_DONE" = 1 ] && return
  TIME_DONE=1
  local tf="$OUT/times.txt"
  [ -d "$OUT" ] || tf="${TMPDIR:-/tmp}/logic_times.$$"
  times > "$tf"
  local cpu
  cpu=$(tail -1 "$tf" | awk '{ s = 0; for (i = 1; i <= 2; i++) { split($i, a, "m"); s += a[1] * 60 + a[2] } printf "%.1f", s }')
  [ "$tf" = "$OUT/times.txt" ] || rm -f "$tf"
  echo "cpu_s = $cpu"
  echo "wall_s = $SECONDS"
}
trap report_time EXIT
mkdir -p "$OUT" || { echo "error: cannot make $OUT" >&2; exit 1; }
command -v verilator >/dev/null || { echo "error: verilator is not on PATH" >&2; exit 1; }
RTL=(rx_logic capture deser prbs_gen prbs_chk seq regs pi_lines cdr)
SRC=()
for m in "${RTL[@]}"; do
  f="$ROOT/rtl/$m.sv"
  [ -f "$f" ] || { echo "error: missing $f" >&2; exit 1; }
  SRC+=("$f")
done
# lint first: every file and the top, -Wall, must be clean. The top's lint does not stand for the
# files': a module that rx_logic does not instantiate is linted only in its file's own pass.
for f in "${SRC[@]}"; do
  verilator --lint-only -Wall -I"$ROOT/rtl" "$f" > "$OUT/lint.log" 2>&1 || {
    cat "$OUT/lint.log"; echo "error: verilator lint failed on $f" >&2; exit 1; }
done
verilator --lint-only -Wall --top-module rx_logic "${SRC[@]}" > "$OUT/lint.log" 2>&1 || {
  cat "$OUT/lint.log"; echo "error: verilator lint failed on the top" >&2; exit 1; }
echo "lint: clean on ${#SRC[@]} files and the top (verilator --lint-only -Wall)"
# The build, one job. Most of the bench's CPU is the C++ compiler's, on the bench's procedure (tb.sv's
# cases and checks, compiled once and run once), and the rest is the run of the logic itself:
#  - VM_PARALLEL_BUILDS=0: the model's C++ in one file, compiled once, and no precompiled headers (with one
#    job they cost more than they save);
#  - OPT_FAST=-O1: the C++ of the model at -O1 (Verilator's default -Os compiles no faster and runs about
#    15 % slower; -O2 compiles half again as long; -O0 runs 4 to 5 times as long); the runtime library
#    stays at Verilator's -Os (at -O0 the run takes 4 times as long; -O2 compiles longer);
#  - --output-split-cfuncs 2000: the procedure's long functions cut into shorter ones, which gcc compiles
#    faster; -fno-inline-funcs-eager (Verilator 5.046's; the 5.032 in /usr/bin refuses it, and the build
#    fails): Verilator inlines the bench's functions where they pay, not at every call. Both change only
#    how the C++ is written.
# Verilator's own optimisation (-O2) and its X handling (--x-assign, --x-initial at their defaults) are as
# they were. Every setting here was tried on the unchanged tree and under each of the logic's planted
# faults with the same printed lines.
verilator --binary --timing -j 1 -Wno-fatal -Wno-lint -Wno-style -O2 -fno-inline-funcs-eager \
  --output-split-cfuncs 2000 -MAKEFLAGS "VM_PARALLEL_BUILDS=0 OPT_FAST=-O1" --top-module tb \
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
report_time
echo "$f"
echo "$c"
