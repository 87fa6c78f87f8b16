#!/usr/bin/env python3
"""CPU and wall time of each bench run of a sign-off run, and their sums (printed by `make test`).

    python3 bench/cpu_report.py build/signoff/eurus_span [--ledger]

With --ledger it prints the README's ledger instead: a markdown table with one line a bench and one a
planted fault's rerun (the corners it ran at, their CPU minutes summed, the longest single run's wall
minutes), the sums, and the wall time of signoff's spec and faults stages from report.json.

Reads the run folders signoff leaves under spec/BENCH/WHERE/ (WHERE is the corner, and the corner with
its parameters for an `at` run), and those of each planted fault's rerun under faults/NAME/run/spec/. A command bench prints its own `cpu_s = N` (its process and every
child it waited for: ngspice, Verilator, the model) and `wall_s = N` (its wall time); a deck bench is one
single-threaded ngspice run whose log ends with "Total elapsed time (seconds) = N": its wall time, and its
CPU time within a few per cent. A run folder with neither, or a command bench without both lines, is an
error: the script exits 1 and says which, so no bench is left out of the sums. The wall sum is the time
the runs would take one after another; the whole run's wall time is less (signoff runs them side by side).
"""
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s\s*=\s*([0-9.eE+-]+)\s*$", re.M)
WALL_LINE = re.compile(r"^wall_s\s*=\s*([0-9.eE+-]+)\s*$", re.M)
NGSPICE_LINE = re.compile(r"Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)")


def run_time(folder):
    """CPU and wall seconds of one bench run folder, and how they were read (None, reason on a miss)."""
    cmd = folder / "command.log"
    if cmd.is_file():
        text = cmd.read_text(errors="replace")
        cpu, wall = CPU_LINE.findall(text), WALL_LINE.findall(text)
        if cpu and wall:
            return float(cpu[-1]), float(wall[-1]), "cpu_s, wall_s"
        return None, None, "command.log lacks a " + " and a ".join(
            n for n, hit in (("cpu_s", cpu), ("wall_s", wall)) if not hit) + " line"
    total, n = 0.0, 0
    for log in sorted(folder.glob("*.log")):
        for hit in NGSPICE_LINE.findall(log.read_text(errors="replace")):
            total += float(hit)
            n += 1
    if n:
        return total, total, f"ngspice ({n} run{'s' if n > 1 else ''})"
    return None, None, "no command.log and no ngspice log with its time"


def ledger(top, rows):
    """The README's ledger: one line a bench or fault rerun, the sums, and signoff's stage times."""
    import json
    groups = {}
    for b, w, secs, wall, _ in rows:
        g = groups.setdefault(b, {"where": [], "cpu": 0.0, "wall": 0.0})
        g["where"].append(w)
        g["cpu"] += secs
        g["wall"] = max(g["wall"], wall)
    print("| bench, or planted fault: its rerun | runs at | CPU min | longest run, wall min |")
    print("|---|---|---|---|")
    for b, g in groups.items():
        print(f"| {b} | {', '.join(g['where'])} | {g['cpu'] / 60:.1f} | {g['wall'] / 60:.1f} |")
    spec = sum(g["cpu"] for b, g in groups.items() if not b.startswith("fault ")) / 60
    faults = sum(g["cpu"] for b, g in groups.items() if b.startswith("fault ")) / 60
    print(f"| all benches / all fault reruns / whole | | {spec:.1f} / {faults:.1f} / {spec + faults:.1f} | |")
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
                secs, wall, how = run_time(where)
                if secs is None:
                    bad.append(f"{label}{bench.name}/{where.name}: {how}")
                else:
                    rows.append((label + bench.name, where.name, secs, wall, how))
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
    width = max(12, *(len(r[0]) for r in rows))
    print(f"{'bench':<{width}} {'where':<16} {'CPU min':>8} {'wall min':>8}  read from")
    for b, w, secs, wall, how in rows:
        print(f"{b:<{width}} {w:<16} {secs / 60:8.2f} {wall / 60:8.2f}  {how}")
    total = sum(r[2] for r in rows) / 60
    walls = sum(r[3] for r in rows) / 60
    print(f"{'all bench runs':<{width + 17}} {total:8.2f} {walls:8.2f}  (CPU minutes, budget 200; "
          f"wall minutes one after another)")
    for line in bad:
        print(f"cpu_report: no CPU or wall time for {line}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
