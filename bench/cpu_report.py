#!/usr/bin/env python3
"""CPU and wall time of each bench run of a sign-off run, and their sums (printed by `make test`).

    python3 bench/cpu_report.py build/signoff/eurus_span [--ledger]

With --ledger it prints the README's ledger instead: a markdown table with one line a bench and one a
planted fault's rerun (the corners it ran at, the processes or threads it starts at once, their CPU
minutes summed, the longest single run's wall minutes), the sums, and the wall time of signoff's spec
and faults stages from report.json.

Reads the run folders signoff leaves under spec/BENCH/WHERE/ (WHERE is the corner, and the corner with
its parameters for an `at` run), and those of each planted fault's rerun under faults/NAME/run/spec/.
Each run's own CPU time (user and system), never its elapsed time, which grows with the machine's load:
a command bench prints its own `cpu_s = N` (its process and every child it waited for: ngspice,
Verilator, the model, OpenROAD's threads) and `wall_s = N` (its wall time); a deck bench is one
single-threaded ngspice run that prints its CPU time as the kernel counts it ("ngspice_cpu_ticks
(ngspice) USER SYSTEM", bench/ngspice_cpu.sp, which says why ngspice's own lines will not do) and its
elapsed time ("Total elapsed time (seconds) = N", its wall time). So the sums add up to the user and
system time of the whole run less what runs outside the benches (installs, netlists, own tests). A run
folder with neither, a deck run without both lines, or a command bench without both lines, is an error:
the script exits 1 and says which, so no bench is left out of the sums. The wall sum is the time the
runs would take one after another; the whole run's wall time is less (signoff runs them side by side).

What a bench starts at once (signoff gives each bench one core, OMP_NUM_THREADS=1, and runs benches
side by side up to the machine's cores): STARTS below for a command bench, the flow's NUM_CORES as its
log prints it; a deck bench is one ngspice. A command bench not in STARTS is an error, and so is a run
whose CPU time exceeds its wall time times that count (by more than 10 s and 5 %): it started more.
"""
import os
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.M)
WALL_LINE = re.compile(r"^wall_s\s*=\s*([0-9.eE+-]+)\s*$", re.M)
NGSPICE_LINE = re.compile(r"Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)")
TICKS_LINE = re.compile(r"^ngspice_cpu_ticks \(ngspice\) (\d+) (\d+)\s*$", re.M)
NUM_CORES_LINE = re.compile(r"\bNUM_CORES=(\d+)")
# command bench -> processes or threads it starts at once (None: the flow's NUM_CORES, read from its log)
STARTS = {
    "lane": 1, "model": 1, "afe_short": 1, "wire2x": 1,   # model/run.py: ngspice, Verilator at -j 1, the model's cases, one at a time
    "mismatch": 1,                                        # bench/mismatch.py: one worker, Verilator at -j 1
    "headroom": 1, "channel": 1,                          # one ngspice run at a time
    "reset": 1,                                           # tests/reset/run.py: Icarus, then its run
    "logic": 1,                                           # tests/logic/run.sh: verilator --binary -j 1
    "place": 1,                                           # flow/place.py: the stock flow at NUM_CORES = 1
    "flow": None,                                         # flow/flow.py: OpenROAD and Yosys at NUM_CORES
}


def run_time(folder):
    """CPU and wall seconds of one bench run folder, what it starts at once, and how they were read
    (None, None, None, reason on a miss)."""
    bench = folder.parent.name
    cmd = folder / "command.log"
    if cmd.is_file():
        text = cmd.read_text(errors="replace")
        cpu, wall = CPU_LINE.findall(text), WALL_LINE.findall(text)
        if not (cpu and wall):
            return None, None, None, "command.log lacks a " + " and a ".join(
                n for n, hit in (("cpu_s", cpu), ("wall_s", wall)) if not hit) + " line"
        if bench not in STARTS:
            return None, None, None, f"command bench {bench} is not in cpu_report.py's STARTS"
        starts = STARTS[bench]
        if starts is None:
            cores = NUM_CORES_LINE.findall(text)
            if not cores:
                return None, None, None, "command.log prints no NUM_CORES=N"
            starts = int(cores[-1])
        return float(cpu[-1]), float(wall[-1]), starts, "cpu_s, wall_s"
    cpu, wall, n = 0.0, 0.0, 0
    tick = os.sysconf("SC_CLK_TCK")
    for log in sorted(folder.glob("*.log")):
        text = log.read_text(errors="replace")
        ticks, elapsed = TICKS_LINE.findall(text), NGSPICE_LINE.findall(text)
        if not ticks and not elapsed:
            continue
        if len(ticks) != 1 or len(elapsed) != 1:
            return None, None, None, (f"{log.name} has {len(ticks)} ngspice_cpu_ticks line(s) and {len(elapsed)} "
                                      "'Total elapsed time' line(s), not one of each")
        cpu += (int(ticks[0][0]) + int(ticks[0][1])) / tick
        wall += float(elapsed[0])
        n += 1
    if n:
        return cpu, wall, 1, f"ngspice ({n} run{'s' if n > 1 else ''}): CPU ticks, elapsed time"
    return None, None, None, "no command.log and no ngspice log with its times"


def overran(secs, wall, starts):
    """A run whose CPU time exceeds its wall time times what it starts at once: it started more."""
    return secs > starts * wall * 1.05 + 10.0


def ledger(top, rows):
    """The README's ledger: one line a bench or fault rerun, the sums, and signoff's stage times."""
    import json
    groups = {}
    for b, w, secs, wall, starts, _ in rows:
        g = groups.setdefault(b, {"where": [], "cpu": 0.0, "wall": 0.0, "starts": set()})
        g["where"].append(w)
        g["cpu"] += secs
        g["wall"] = max(g["wall"], wall)
        g["starts"].add(starts)
    print("| bench, or planted fault: its rerun | runs at | processes or threads at once | CPU min | "
          "longest run, wall min |")
    print("|---|---|---|---|---|")
    for b, g in groups.items():
        print(f"| {b} | {', '.join(g['where'])} | {', '.join(str(n) for n in sorted(g['starts']))} | "
              f"{g['cpu'] / 60:.1f} | {g['wall'] / 60:.1f} |")
    spec = sum(g["cpu"] for b, g in groups.items() if not b.startswith("fault ")) / 60
    faults = sum(g["cpu"] for b, g in groups.items() if b.startswith("fault ")) / 60
    print(f"| all benches / all fault reruns / whole | | | {spec:.1f} / {faults:.1f} / {spec + faults:.1f} | |")
    checks = json.loads((top / "report.json").read_text())["checks"]
    stages = [(k, checks[k]["seconds"]) for k in ("spec", "faults")]
    print("\nsignoff's stages, wall: " + ", ".join(f"{k} {v / 60:.1f} min" for k, v in stages)
          + f", together {sum(v for _, v in stages) / 60:.1f} min")


def main(argv):
    as_ledger = "--ledger" in argv[2:]
    argv = [a for a in argv if a != "--ledger"]
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    top = Path(argv[1])
    spec = top / "spec"
    if not spec.is_dir():
        print(f"cpu_report: {spec} is missing", file=sys.stderr)
        return 1
    rows, bad = [], []
    runs = [("", spec)] + [(f"fault {f.name}: ", f / "run" / "spec")
                           for f in sorted((top / "faults").glob("*")) if (f / "run" / "spec").is_dir()]
    for label, folder in runs:
        for bench in sorted(p for p in folder.iterdir() if p.is_dir()):
            for where in sorted(p for p in bench.iterdir() if p.is_dir()):
                secs, wall, starts, how = run_time(where)
                if secs is None:
                    bad.append(f"{label}{bench.name}/{where.name}: {how}")
                elif overran(secs, wall, starts):
                    bad.append(f"{label}{bench.name}/{where.name}: {secs:.0f} CPU-s in {wall:.0f} s of wall, "
                               f"more than the {starts} process(es) or thread(s) at once it is counted at")
                else:
                    rows.append((label + bench.name, where.name, secs, wall, starts, how))
    if not rows and not bad:
        print(f"cpu_report: no bench run folder under {spec}", file=sys.stderr)
        return 1
    if as_ledger:
        if bad:
            for line in bad:
                print(f"cpu_report: no CPU or wall time for {line}", file=sys.stderr)
            return 1
        ledger(top, rows)
        return 0
    width = max([12] + [len(r[0]) for r in rows])
    print(f"{'bench':<{width}} {'where':<16} {'at once':>7} {'CPU min':>8} {'wall min':>8}  read from")
    for b, w, secs, wall, starts, how in rows:
        print(f"{b:<{width}} {w:<16} {starts:7d} {secs / 60:8.2f} {wall / 60:8.2f}  {how}")
    total = sum(r[2] for r in rows) / 60
    walls = sum(r[3] for r in rows) / 60
    print(f"{'all bench runs':<{width + 25}} {total:8.2f} {walls:8.2f}  (CPU minutes, budget 200; "
          f"wall minutes one after another)")
    for line in bad:
        print(f"cpu_report: no CPU or wall time for {line}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
