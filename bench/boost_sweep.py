#!/usr/bin/env python3
"""eurus-span design aid: the CTLE's 256 (R code, C code) pairs and the choice of the 16 boost settings.

    python3 bench/boost_sweep.py sweep --corner ss      (then tt, ff: one run folder each)
    python3 bench/boost_sweep.py select [--write]        (reads the three sweeps; --write rewrites
                                                          netlist/boost_table.txt)

sweep: the front end's AC block run of model/blocks.py (run_fe: rx_term, CTLE, LA and os_dac at code 32,
the pads driven by a floating source) over all 256 pairs, 16 pairs a deck, at one corner, on the cells of
build/cells (`make netlists`) with the header model/run.py writes for that corner. Writes
build/boost_<corner>_run/pairs.txt: R code, C code, DC gain, boost at 8 GHz (gain at 8 GHz over DC gain,
dB), the pad noise at the decision node (mV rms). About 16 x 45 CPU-s (11 CPU-min) a corner.

select: the 16 settings as a path through the pairs, setting 0 the weakest boost, by these rules:
  - every step raises the boost at ss, tt and ff, by more than 0.2 dB at each;
  - setting 0 has R code >= 13 (the highest DC gains, for the short channel) and its boost at ss is
    within the specification's 2 dB; setting 15 reaches at least 14 dB at ss (the specification asks
    12; 14 is the architecture's budget, DR5: channel 14.5 + pads 0.4 + LA 0.5 dB). Reachable since the
    CTLE's tails are out of triode (design review R4-1): the strongest pair gives 21.2 dB at ss, against
    13.8 dB when the tails, not the degeneration, set the boost;
  - the table holds REQUIRED, R 3 C 15 (see its comment), and the setting below it is at least GUARD_FF
    (1.4 dB) weaker at ff (see its comment);
  - among such paths, the smallest sum over the steps of (the largest of the three corners' steps)^4
    (even steps at every corner), then the highest sum of DC gains at ss.
It prints the table with each setting's boost at the three corners and, with --write, writes
netlist/boost_table.txt (a generated file: its header names this script).
"""
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # numpy's BLAS on one thread: a bench process takes one core
import argparse
import math
import sys
from pathlib import Path
from types import SimpleNamespace

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
import benchlib  # noqa: E402
from benchlib import ROOT, BenchError  # noqa: E402

CORNERS = ("ss", "tt", "ff")
MIN_STEP = 0.2          # dB, every step at every corner
MAX_B0_SS = 2.0         # dB, setting 0 at ss (the specification's weakest boost)
MIN_B15_SS = 14.0       # dB, setting 15 at ss: the specification asks 12; the architecture's budget
                        # (DR5) is 14, reachable with the tails out of triode (R4-1: the strongest pair
                        # gives 21.2 dB at ss)
MIN_R0 = 13             # setting 0's R code (high DC gain for the short channel)
REQUIRED = (3, 15)      # the long channel at ff: its timing margin is noise-limited there. With R and C both
                        # 20 % low the zeros sit 1.56 x higher, and on the 225 fF bank the pair R 3 C 15
                        # trains it with the most margin (model at ff: 0.198 UI holding R 3 C 15, 0.149
                        # holding R 2 C 15, 0.130 holding R 3 C 14, 0.058 holding no pair; docs/failures.md,
                        # "The margin at ff")
GUARD_FF = 1.4          # dB at ff, at least, from the setting below REQUIRED to REQUIRED: with every wire load
                        # doubled the eye scan at ff found 23 error-free codes at both R 3 C 13 (0.97 dB below)
                        # and R 3 C 15, and the tie rule (R6-3) kept the weaker, 0.150 UI against 0.198 at
                        # wire = 1 (wire2x_delta 0.048 UI); with R 3 C 12 below (1.52 dB) the delta is 0.008
                        # (docs/failures.md, "The margin at ff")


def sweep(corner):
    import blocks
    run_dir, header, netlist, vdd, corner = benchlib.env_setup(f"boost_{corner}", corner)
    pairs = [(r, c) for r in range(16) for c in range(16)]
    rows = []
    for k in range(16):
        group = pairs[16 * k:16 * k + 16]
        deck_dir = run_dir / f"deck{k:02d}"
        deck_dir.mkdir(exist_ok=True)
        (deck_dir / ".spiceinit").write_text((run_dir / ".spiceinit").read_text())
        ctx = SimpleNamespace(run_dir=deck_dir, header=header, netlist=netlist, vdd=vdd, corner=corner)
        # the 16-copy deck's operating point can meet a singular matrix on its first iteration (which
        # benchlib refuses); the same pairs in another order number the nodes otherwise: up to 4 orders
        for turn in range(4):
            order = group[turn * 5:] + group[:turn * 5]          # rotated by 5 a turn, odd turns reversed
            blocks.CODES = order[::-1] if turn % 2 else order
            try:
                res = blocks.run_fe(ctx)
                break
            except BenchError as err:
                if "ingular" not in str(err) or turn == 3:
                    raise
                print(f"# deck {k}: singular matrix at the operating point; the pairs in another order", flush=True)
        for s in range(16):
            r, c = blocks.CODES[s]
            rows.append((r, c, res["gdc"][s], res["b8"][s], res["noise"][s] * 1e3))
        print(f"# deck {k}: pairs {blocks.CODES[0]}..{blocks.CODES[-1]}", flush=True)
    out = run_dir / "pairs.txt"
    with open(out, "w") as f:
        f.write(f"# eurus-span CTLE pairs at {corner} (bench/boost_sweep.py sweep): rcode ccode gdc b8_db noise_mv\n")
        for row in rows:
            f.write("%d %d %.6f %.4f %.4f\n" % row)
    print(f"wrote {out}")


def read_pairs(corner):
    path = ROOT / "build" / f"boost_{corner}_run" / "pairs.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing: run `python3 bench/boost_sweep.py sweep --corner {corner}` first")
    d = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        r, c, g, b, n = line.split()
        d[(int(r), int(c))] = (float(g), float(b), float(n))
    if len(d) != 256:
        raise BenchError(f"{path} holds {len(d)} pairs, not 256")
    return d


def select():
    data = {k: read_pairs(k) for k in CORNERS}
    pairs = sorted(data["ss"], key=lambda p: data["ss"][p][1])
    b = {p: tuple(data[k][p][1] for k in CORNERS) for p in pairs}
    g = {p: data["ss"][p][0] for p in pairs}

    def step_ok(p, q):
        if q == REQUIRED and b[q][2] - b[p][2] < GUARD_FF:
            return False
        return all(b[q][i] - b[p][i] > MIN_STEP for i in range(3))

    def step_cost(p, q):
        return max(b[q][i] - b[p][i] for i in range(3)) ** 4

    starts = [p for p in pairs if p[0] >= MIN_R0 and b[p][0] <= MAX_B0_SS]
    ends = {p for p in pairs if b[p][0] >= MIN_B15_SS}
    if not starts or not ends:
        raise BenchError("no pair meets the rule for setting 0 or setting 15")
    # best[n][(q, f)] = (cost, -gain sum, path) of a path of n + 1 settings ending at q; f: the path
    # holds REQUIRED
    best = [{(p, p == REQUIRED): (0.0, -g[p], [p]) for p in starts}]
    for n in range(1, 16):
        layer = {}
        for (p, f), (cost, ng, path) in best[-1].items():
            for q in pairs:
                if not step_ok(p, q):
                    continue
                cand = (cost + step_cost(p, q), ng - g[q], path + [q])
                key = (q, f or q == REQUIRED)
                if key not in layer or cand[:2] < layer[key][:2]:
                    layer[key] = cand
        best.append(layer)
    finals = [v for (q, f), v in best[15].items() if q in ends and f]
    if not finals:
        raise BenchError("no path of 16 settings meets the rules")
    cost, ng, path = min(finals, key=lambda v: v[:2])
    return path, b, g, cost


def write_table(path, b, g, cost):
    lines = ["# eurus-span CTLE boost table: 16 settings -> (R code, C code), the same codes in both ctle_stage.",
             "# setting 0 weakest boost (highest DC gain), 15 strongest. Codes are binary, r0/c0 the LSB.",
             "# R code: 0 = base 900 ohm degeneration only (strongest), 15 = all four R bits on (about 80 ohm, weakest).",
             "# C code: 0 = no switched C, 15 = 225 fF between the sources.",
             "# GENERATED by `python3 bench/boost_sweep.py select --write` from the sweeps",
             "# `python3 bench/boost_sweep.py sweep --corner ss|tt|ff` (the front end's AC block run of",
             "# model/blocks.py over all 256 pairs, cells as built from cells/*.sch). Rules (the script's",
             f"# docstring): every step > {MIN_STEP} dB at ss, tt and ff; setting 0 R code >= {MIN_R0} and boost <= "
             f"{MAX_B0_SS} dB at ss;",
             f"# setting 15 >= {MIN_B15_SS} dB at ss; holds R {REQUIRED[0]} C {REQUIRED[1]} (the long channel at ff), the setting below it >= {GUARD_FF} dB weaker at ff;",
             "# least sum of (largest corner step)^4, then highest DC gain.",
             "# Boost at 8 GHz over DC gain, dB, ss / tt / ff, and DC gain at ss (dB):"]
    for s, p in enumerate(path):
        lines.append(f"#   {s:2d}: R {p[0]:2d} C {p[1]:2d}  {b[p][0]:6.2f} / {b[p][1]:6.2f} / {b[p][2]:6.2f}"
                     f"   ({20 * math.log10(g[p]):+.1f})")
    steps = [max(b[q][i] - b[p][i] for p, q in zip(path, path[1:])) for i in range(3)]
    lines.append(f"# Largest step: {steps[0]:.2f} dB (ss), {steps[1]:.2f} dB (tt), {steps[2]:.2f} dB (ff); cost {cost:.3f}")
    lines.append("# setting rcode ccode")
    lines += [f"{s} {p[0]} {p[1]}" for s, p in enumerate(path)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("mode", choices=["sweep", "select"])
    ap.add_argument("--corner", default="tt", choices=sorted(benchlib.CORNERS))
    ap.add_argument("--write", action="store_true", help="select: rewrite netlist/boost_table.txt")
    a = ap.parse_args(argv)
    try:
        if a.mode == "sweep":
            sweep(a.corner)
        else:
            path, b, g, cost = select()
            text = write_table(path, b, g, cost)
            print(text, end="")
            if a.write:
                (ROOT / "netlist" / "boost_table.txt").write_text(text)
                print("wrote netlist/boost_table.txt")
    except BenchError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
