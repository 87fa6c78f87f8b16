#!/usr/bin/env python3
"""eurus-span design aid (not in CI): the block benches and the model at the four crossed corners, once.

    python3 bench/crossed.py [-j 3] [--no-locked] [--benches B,B] [--report-only] [--doc docs/crossed-corners.md]

The locked corners pair slow devices with hot, low supply and high R and C (ss), and fast devices with
cold, high supply and low R and C (ff). The specification's ranges (0.7 V +-5 %, 0-105 C, on-die R and C
+-20 %) also hold the crossings, which no locked corner reaches:
  X1  ss devices at 0 C                          signoff sim ... --corner ss --at temp=0
  X2  ff devices at 105 C and 0.665 V            signoff sim ... --corner ff --at temp=105 --at vdd=0.665
  X3  ss devices with R and C at -20 %           (a derived corner x3: ss with rscale = cscale = 0.8)
  X4  ff devices with R and C at +20 %           (a derived corner x4: ff with rscale = cscale = 1.2)
`--at` takes one NAME=VALUES each (a comma inside makes a sweep, so temp=105,vdd=0.665 would be wrong).
signoff refuses `--at rscale=... --at cscale=...` for every deck here: its check that a condition reaches
the deck reads the deck and the levels it includes, not the leaf cells, where every {R*rscale} and
{C*cscale} is. So X3 and X4 run as corners of a derived configuration, build/h_xc2/crossed.toml, which
includes signoff/eurus_span.toml unchanged (every row and limit as locked) and adds the corners x3, x4:
the locked ss and ff corners with only rscale and cscale changed. The model bench runs X3 and X4 the
same way, so that every bench sees one corner definition.

Each of the six deck benches (rx_ac, la, slice, div, clkgen, pi) and the command benches headroom (`python3
bench/headroom.py`: every tail and input pair of the CTLE, the LA and the clock path at their operating points;
design review R6-1, R6-4) and model (`python3 model/run.py model`: block runs of every leaf at the point, then
the real-number model and the logic) runs once at each crossing, and, for comparison, at the locked ss and ff corners: one
`signoff sim` a bench and a point, -j 1 each, its own --out build/h_xc2/BENCH_POINT. rx_ac and model also
run their wire = 2 stretch rows (return_loss_wire2x, timing_margin_wire2x) at each point, as signoff does.
Runs share a budget of -j cores (at most 3), one a run: every bench starts one process at a time (the
model's block runs, its build and its cases too). A model run that refuses (the command exits non-zero,
e.g. on a failed model assertion) is a result: the doc reports it as "did not run: <its error line>".
The script checks that each run carries the point's values (for a deck: run.sp's models file, .temp,
.param vdd / rscale / cscale / wire, and ngspice's own TEMP line in run.log; for model: the same in the
header.spice signoff wrote, every block deck including that header, ngspice's TEMP line in every block
run's log, and the vdd the block runs were told), reads the figures each run printed (run.log, post.log,
command.log), judges them against the rows of signoff/eurus_span.limits.toml (the specification's) and
signoff/eurus_span.toml (the project's), and writes the doc. CPU time: each signoff process's own and its
children's (os.wait4).
"""
import argparse
import datetime
import hashlib
import math
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/eurus_span.toml"
LIMITS = "signoff/eurus_span.limits.toml"
RUNS = Path("build/h_xc2")
DERIVED = RUNS / "crossed.toml"

BENCHES = ["rx_ac", "la", "slice", "div", "clkgen", "pi", "headroom", "model"]
COMMAND = {"model", "headroom"}   # command benches: no deck; signoff writes header.spice and keeps the stdout in command.log
CORES = {}                    # cores a run takes beyond one, by bench: none (each bench starts one process at a time)
ORDER = ["model", "pi", "slice", "rx_ac", "clkgen", "headroom", "la", "div"]   # the longest first, so the pool ends together
# name: (base corner, changes as signoff's --at, changes as a derived corner, words)
POINTS = {
    "x1": ("ss", {"temp": 0}, None, "ss devices at 0 C (slow and cold)"),
    "x2": ("ff", {"temp": 105, "vdd": 0.665}, None, "ff devices at 105 C and 0.665 V (fast and hot at low supply)"),
    "x3": ("ss", None, {"rscale": 0.8, "cscale": 0.8}, "ss devices with on-die R and C at -20 %"),
    "x4": ("ff", None, {"rscale": 1.2, "cscale": 1.2}, "ff devices with on-die R and C at +20 %"),
    "ss": ("ss", None, None, "the locked slow corner, for comparison"),
    "ff": ("ff", None, None, "the locked fast corner, for comparison"),
}
CROSSINGS = ["x1", "x2", "x3", "x4"]
SKIPPED = [
    ("pi_step", "deck, 30-minute budget: its leaves (pi, c2mos, tspc_div2) are run by pi, clkgen and div"),
    ("lane", "command bench, 60-minute budget a corner (the model's training, then the whole transistor lane): "
     "every leaf it holds is run here by a deck bench, and its training by model"),
    ("afe_short, wire2x", "command benches, 40-minute budget a corner: their leaves are run here by the deck "
     "benches, and the model's training and its margin at wire = 2 by model"),
    ("mismatch", "command bench, 40-minute budget (100 seeded samples); its rows stand at tt only"),
    ("channel, logic", "no silicon corner bears on them (no_corners)"),
]
# figures printed without a row, shown beside the rows (limit "-")
EXTRA = {
    "rx_ac": ["cin_extra_ff"],
    "la": ["la_loss_8g_db", "la_out_cm_v", "dac_lsb_mv", "dac_zero_mv"],
    "slice": ["d_capture_setup_ps", "d_capture_hold_ps"],
    "div": ["div8_ok", "div10_tcq_ps", "div10_duty_pct"],
    "clkgen": ["ck_period_ps", "ck4_period_ps", "ck2_period_ps", "ck4_after_ck_ps"],
    "pi": ["pi_dnl_steps", "pi_out_swing_mvppd"],
    "headroom": ["headroom_ctle_mv", "headroom_la_mv", "headroom_ckrx_mv", "headroom_pi_mv", "headroom_lim_mv",
                 "headroom_clock_mv"],
    "model": ["long_setting", "long_pi_code", "long_dac_code", "short_setting", "short_pi_code", "short_dac_code"],
}
# The likely cause of a bench's misses at a point, where the runs show it (written after reading the runs
# of 2026-12-21, on the bias of the issue "Bias and headroom", and of 2026-12-22 on the rebuilt clock path
# of the issue "The clock path rebuilt"; the doc prints a line only where that bench
# misses or did not run at that point). Each {POINT:BENCH.FIGURE} is that figure as this run printed it
# (wire = 1); {POINT:bathtub.ber_min}, {POINT:bathtub.thr_mv}, {POINT:case_a.NAME}, {POINT:assert.first} and
# {POINT:fe.gdc_at_OTHER} are read from the model's folder at that point (rnm/bathtub_long.txt,
# rnm/case_a.txt, the first failed assertion, the front end's DC gain in blocks.log at the long-channel
# setting OTHER's model trained to).
CAUSES = {
    ("x2", "model"): "the long channel's margin is noise-limited at ff devices (docs/failures.md, \"Bias and "
                     "headroom\"); hot at low supply the LA's gain is {x2:la.la_gain_db} dB and refers the samplers' "
                     "offset to the LA input as {x2:bathtub.thr_mv} mV; the best BER of the bathtub at the trained "
                     "codes is {x2:bathtub.ber_min}, its 1e-12 opening {x2:model.timing_margin_ui} UI (training ends "
                     "done on both channels, and {x2:case_a.post_err_words} of the {x2:case_a.post_words} words after "
                     "it are in error). With the samplers at la_out's lowered output common mode (docs/failures.md, "
                     "\"Offset after trim at ss\") the margin here fell from 0.1632 UI; not analysed further.",
    ("x3", "la"): "the tail currents go as 1/R, so I x R holds (swing {x3:la.la_swing_mvppd} mVppd), but gm x R "
                  "does not: with R 20 % low the currents are 1.25 times, gm grows by less in moderate inversion, "
                  "and the gain of the three stages is {x3:la.la_gain_db} dB.",
    ("x3", "pi"): "the PI's I x R holds and the limiter restores {x3:pi.pi_swing_mvppd} mVppd, but the INL is "
                  "{x3:pi.pi_inl_steps} steps: with on-die R 20 % low the clock receivers and the PI's pairs run at "
                  "1.25 times their current and lower gm x R, so the pairs switch less and the law bends the way it "
                  "does at ss, further; X3 is judged after the resistor calibration (R6-4, R7-4).",
    ("x3", "model"): "the model ran at this point (it did not before the clock path was rebuilt): training ends done "
                     "with the longest error-free run {x3:case_a.best_run} codes, and with the LA's gain at "
                     "{x3:la.la_gain_db} dB the samplers' offset stands at {x3:bathtub.thr_mv} mV at the LA input; "
                     "the 1e-12 opening is {x3:model.timing_margin_ui} UI. X3 waits for the resistor calibration (R6-4).",
    ("x1", "headroom"): "the clock path's transient deck found no operating point at ss devices at 0 C (\"timestep too "
                        "small\" at the bias cell's OTA tail node, the error above); the committed cells converge at "
                        "tt, ss and ff; not mended in this issue.",
    ("x2", "pi"): "hot fast devices at 0.665 V: the INL, {x2:pi.pi_inl_steps} steps, just over the limit; the unit "
                  "weights were fitted over tt, ss, ff and X4 (docs/failures.md, \"The clock path rebuilt\"); not "
                  "refitted for X2.",
    ("x2", "headroom"): "the limiter's worst pair, fully switched, keeps {x2:headroom.headroom_lim_mv} mV at ff devices "
                        "at 105 C and 0.665 V (at ff {ff:headroom.headroom_lim_mv} mV); not analysed in this issue.",
    ("x3", "headroom"): "with on-die R 20 % low the worst device keeps {x3:headroom.headroom_min_mv} mV (the CTLE "
                        "{x3:headroom.headroom_ctle_mv}, the LA {x3:headroom.headroom_la_mv}, the clock path "
                        "{x3:headroom.headroom_clock_mv}); judged after the resistor calibration (R6-4).",
    ("x4", "headroom"): "the limiter's worst pair keeps {x4:headroom.headroom_lim_mv} mV at ff devices with on-die R "
                        "20 % high (at ff {ff:headroom.headroom_lim_mv} mV); not analysed in this issue.",
}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NGSPICE_TIME = re.compile(r"Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)")


def load_rows():
    """Every [[spec]] row of the two files: (source, row)."""
    rows = []
    for path, source in ((LIMITS, "spec"), (CONFIG, "project")):
        for row in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            rows.append((source, row))
    return rows


def locked_corners():
    return {c["name"]: c for c in tomllib.loads((ROOT / LIMITS).read_text())["corner"]}


def write_derived():
    """build/h_xc2/crossed.toml: the project's configuration unchanged, plus the corners x3 and x4."""
    corners = locked_corners()
    lines = ["# Written by bench/crossed.py (a design aid): the project's configuration unchanged, plus the",
             "# crossed corners x3 and x4 (the locked ss and ff with only rscale and cscale changed).",
             f'include = "{CONFIG}"']
    for name, (base, _, params, words) in POINTS.items():
        if params is None:
            continue
        c = corners[base]
        merged = dict(c.get("params", {})) | params
        lines += ["", f"# {words}", "[[corner]]", f'name = "{name}"', f'process = "{c["process"]}"',
                  f"vdd = {c['vdd']}", f"temp = {c['temp']}",
                  "params = {" + ", ".join(f"{k} = {v}" for k, v in merged.items()) + "}"]
    (ROOT / DERIVED).write_text("\n".join(lines) + "\n")


def expected(point):
    """The corner a run at this point must see: process, vdd, temp, rscale, cscale, wire."""
    base, at, params, _ = POINTS[point]
    c = locked_corners()[base]
    want = {"process": c["process"], "vdd": c["vdd"], "temp": c["temp"]} | dict(c.get("params", {}))
    return want | (at or {}) | (params or {})


def command(bench, point, cores=1):
    base, at, params, _ = POINTS[point]
    config, corner = (str(DERIVED), point) if params else (CONFIG, base)
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "-j", str(cores), "--out", str(RUNS / f"{bench}_{point}")]
    for name, value in (at or {}).items():
        cmd += ["--at", f"{name}={value}"]
    return cmd


def run_one(bench, point):
    """One signoff sim; its stdout to build/h_xc2/logs/. Returns (rc, CPU seconds, wall seconds)."""
    log = ROOT / RUNS / "logs" / f"{bench}_{point}.txt"
    log.parent.mkdir(parents=True, exist_ok=True)
    cmd = command(bench, point)
    start = time.time()
    with open(log, "w") as out:
        out.write("$ " + " ".join(cmd) + "\n")
        out.flush()
        proc = subprocess.Popen(cmd, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, usage.ru_utime + usage.ru_stime, time.time() - start


def run_all(jobs, budget):
    """Run the jobs in order, each when its cores fit in the budget (CORES, one a run by default)."""
    cond = threading.Condition()
    state = {"free": budget, "running": 0}
    runinfo = {}

    def work(bench, point, need):
        try:
            result = run_one(bench, point)
        except Exception as err:            # a crash of this script's runner, not of the bench: report it
            result = (None, 0.0, 0.0)
            print(f"{bench} {point}: runner failed: {err}", flush=True)
        with cond:
            runinfo[(bench, point)] = result
            state["free"] += need
            state["running"] -= 1
            print(f"{bench:7s} {point}: rc {result[0]}, {result[1]:.1f} CPU-s, {result[2]:.0f} s", flush=True)
            cond.notify_all()

    pending = list(jobs)
    with cond:
        while pending or state["running"]:
            for job in list(pending):
                need = min(CORES.get(job[0], 1), budget)
                if need <= state["free"]:
                    pending.remove(job)
                    state["free"] -= need
                    state["running"] += 1
                    threading.Thread(target=work, args=(*job, need), daemon=True).start()
            cond.wait()
    return runinfo


def read_values(folder):
    """{name: [values]} of the 'name = number' lines of run.log, post.log and command.log in one run folder."""
    found = {}
    for name in ("run.log", "post.log", "command.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").split("\n"):
                if m := VALUE.match(line):
                    found.setdefault(m[1].lower(), []).append(float(m[2]))
    return found


def read(path):
    return path.read_text(errors="replace") if path.is_file() else ""


def check_header(folder, want):
    """Does the run carry the point's values? Returns (mismatches, notes): no mismatch means it does."""
    bad, notes = [], []
    if (folder / "run.sp").is_file():
        deck, log = read(folder / "run.sp"), read(folder / "run.log")
    else:
        # a command bench: the header signoff wrote, which every block deck must include, and the block logs
        deck = read(folder / "header.spice")
        blocks = folder / "blocks"
        # the model's block runs lie in blocks/, the headroom bench's decks in the run folder itself
        decks = (sorted(blocks.glob("*.sp")) if blocks.is_dir() else []) + sorted(folder.glob("*.sp"))
        log = "".join(read(f.with_suffix(".log")) for f in decks)
        own = (folder / "header.spice").resolve()
        for sp in decks:
            inc = re.findall(r"(?im)^\.include\s+(\S*header\S*\.spice)", read(sp))
            if [Path(i).resolve() for i in inc] != [own]:
                bad.append(f"{sp.name} includes {inc}")
        told = re.search(r"(?m)^# eurus-span model parameters, corner (\S+), vdd (\S+) V", read(folder / "model_params.txt"))
        if told and abs(float(told[2]) - want["vdd"]) > 1e-9:
            bad.append(f"block runs told vdd {told[2]}")
        if not told and blocks.is_dir():
            notes.append("no model_params.txt (the run stopped before the block runs ended)")
    models = re.search(r"(?im)^\.include\s+\S*7nm_(\w+)\.pm", deck)
    if not models or models[1].lower() != want["process"]:
        bad.append(f"models {models[1] if models else 'none'}")
    temp = re.search(r"(?im)^\.temp\s+(\S+)", deck)
    if not temp or abs(float(temp[1]) - want["temp"]) > 1e-6:
        bad.append(f".temp {temp[1] if temp else 'none'}")
    ran = {round(float(t), 3) for t in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not ran and not (folder / "run.sp").is_file():
        notes.append("no ngspice log to read TEMP from")
    elif ran != {round(float(want["temp"]), 3)}:
        bad.append(f"ngspice TEMP {sorted(ran)}")
    for name in ("vdd", "rscale", "cscale", "wire"):
        # the last .param wins; signoff writes the corner's both above and below the deck
        given = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)", deck)
        if not given or any(abs(float(g) - want[name]) > 1e-9 for g in given):
            bad.append(f"{name} {given}")
    return bad, notes


def point_folders(bench, point):
    spec = ROOT / RUNS / f"{bench}_{point}" / "spec" / bench
    return sorted(p for p in spec.iterdir() if p.is_dir()) if spec.is_dir() else []


def fmt(x):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "none"
    return f"{x:.4g}" if abs(x) < 1e4 else f"{x:.0f}"


def limit_text(row):
    unit = row.get("unit", "")
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)} {unit}"
    return (f">= {fmt(lo)}" if lo is not None else f"<= {fmt(hi)}") + f" {unit}"


def holds(row, values):
    lo, hi = row.get("min"), row.get("max")
    return all(not math.isnan(v) and (lo is None or v >= lo) and (hi is None or v <= hi) for v in values)


def first_error(folder):
    """The run's own error line (a bench prints 'error: ...' on stderr, which signoff keeps in the log)
    and the first failed model assertion, if any."""
    text = read(folder / "command.log") + read(folder / "run.log") + read(folder / "post.log")
    err = next((line.strip() for line in text.split("\n") if line.strip().lower().startswith("error")), "")
    cases = sorted((folder / "rnm").glob("case_*.txt")) if (folder / "rnm").is_dir() else []
    asserted = next((line.strip() for f in cases for line in read(f).split("\n") if line.startswith("ASSERTION FAILED")), "")
    return err, asserted


def run_faults(bench, point, folders):
    """{folder name: the reason it gave no figures} from signoff's summary lines, and whole-run refusals."""
    text = read(ROOT / RUNS / "logs" / f"{bench}_{point}.txt")
    refused = [line.strip() for line in text.split("\n") if line.startswith("SIGNOFF ERROR")]
    faults = {}
    for line in text.split("\n"):
        m = re.match(rf"^{bench} ([^:]*): (.*)$", line)
        if not m or re.match(r"[A-Za-z_]\w*=", m[2]):
            continue
        name = re.sub(r"[ =]", "_", m[1].strip())
        folder = next((f for f in folders if f.name == name), None)
        err, asserted = first_error(folder) if folder else ("", "")
        why = err or m[2].strip()
        faults[name] = why + (f" (first failed model assertion: {asserted})" if asserted and asserted not in why else "")
    return faults, refused


def gather(points, rows, runinfo):
    """Per point: list of table lines and per-run facts."""
    results, notrun, headers = {}, [], []
    for point in points:
        want = expected(point)
        table = []
        for bench in BENCHES:
            folders = point_folders(bench, point)
            rc = runinfo.get((bench, point), (None,))[0]
            faults, refused = run_faults(bench, point, folders)
            whole = "; ".join(refused) or ("" if folders else f"no run folder (signoff rc {rc})")
            for name, why in faults.items():
                notrun.append((point, bench, name, why))
            if whole:
                notrun.append((point, bench, "", whole))
            by_where = {}
            for folder in folders:
                bad, notes = check_header(folder, want | ({"wire": 2} if folder.name.endswith("wire_2") else {}))
                headers.append((point, bench, folder.name, bad, notes))
                by_where[folder.name] = read_values(folder)
            plain = next((k for k in by_where if not k.endswith("wire_2")), None)
            wire2 = next((k for k in by_where if k.endswith("wire_2")), None)

            def where(name, wire):
                # a run signoff reports as failed gives no figures, whatever its command printed before it stopped
                key = wire2 if wire == 2 else plain
                why = whole or (faults.get(key) if key else "no run folder")
                if whole or not key or key in faults:
                    return None, why
                return by_where.get(key, {}).get(name.lower()), why

            for source, row in rows:
                b, _, name = row["figure"].partition(".")
                if b != bench:
                    continue
                values, why = where(name, row.get("at", {}).get("wire"))
                note = []
                if row.get("stretch"):
                    note.append("stretch")
                if row.get("at"):
                    note.append("at " + ", ".join(f"{k} = {v}" for k, v in row["at"].items()))
                if row.get("corners"):
                    note.append("the row stands at " + ", ".join(row["corners"]) + " only")
                table.append(dict(bench=bench, name=name, values=values, limit=limit_text(row),
                                  ok=holds(row, values) if values else None, note="; ".join(note), source=source,
                                  row=row["name"], notrun=why if not values else ""))
            for name in EXTRA.get(bench, []):
                values, why = where(name, 1)
                table.append(dict(bench=bench, name=name, values=values, limit="-", ok=None, note="", source="",
                                  row="", notrun=why if not values else ""))
        results[point] = table
    return results, notrun, headers


def value_text(values):
    if not values:
        return "none"
    if len(set(values)) == 1:
        return fmt(values[0])
    return f"{fmt(min(values))} .. {fmt(max(values))}"


def cells_stamp():
    files = sorted((ROOT / "build" / "cells").glob("*.spice"))
    digest = hashlib.sha256(b"".join(f.read_bytes() for f in files)).hexdigest()[:12]
    newest = max(f.stat().st_mtime for f in files)
    return digest, datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def covered_blocks(bench, point):
    """The leaf cells a run simulated (the .subckt lines of its cells.spice)."""
    library = tomllib.loads((ROOT / CONFIG).read_text())["library"]["cells"]
    for folder in point_folders(bench, point):
        text = read(folder / "cells.spice")
        return [c for c in library if re.search(rf"(?im)^\.subckt\s+{c}\s", text)]
    return []


def reads_rc(bench, point):
    """Does any line of the run's deck or cells use rscale or cscale?"""
    for folder in point_folders(bench, point):
        text = read(folder / "cells.spice") + re.sub(
            r"(?im)^\.param\s+(rscale|cscale)\s*=.*$", "", read(folder / "run.sp"))
        return bool(re.search(r"(?i)\b[rc]scale\b", text))
    return True


def ngspice_seconds(bench, point):
    total = 0.0
    for folder in point_folders(bench, point):
        logs = [folder / "run.log"] + (sorted((folder / "blocks").glob("*.log")) if (folder / "blocks").is_dir() else [])
        for log in logs:
            for hit in NGSPICE_TIME.findall(read(log)):
                total += float(hit)
    return total


def model_fact(point, kind, name):
    """A fact of the model's run at a point (wire = 1), for the cause lines."""
    folder = next((f for f in point_folders("model", point) if not f.name.endswith("wire_2")), None)
    if folder is None:
        return "?"
    if kind == "bathtub":
        text = read(folder / "rnm" / "bathtub_long.txt")
        if name == "thr_mv":
            m = re.search(r"thr0_mV (\S+)", text)
            return f"{float(m[1]):.2f}" if m else "?"
        bers = [min(float(a), float(b)) for a, b in re.findall(r"(?m)^\s*[-\d.]+\s+(\S+)\s+(\S+)\s*$", text)]
        return f"{min(bers):.2g}" if bers else "?"
    if kind == "case_a":
        m = re.search(rf"(?m)^RESULT {name} = +(\S+)", read(folder / "rnm" / "case_a.txt"))
        return m[1] if m else "?"
    if kind == "assert":
        return first_error(folder)[1].replace("ASSERTION FAILED at ", "") or "?"
    if kind == "fe" and name.startswith("gdc_at_"):
        other = next((f for f in point_folders("model", name[7:]) if not f.name.endswith("wire_2")), None)
        setting = re.search(r"(?m)^long_setting = (\d+)", read(other / "command.log")) if other else None
        gains = re.search(r"(?m)^# fe DC gain per setting: (.*)$", read(folder / "blocks.log"))
        return gains[1].split()[int(setting[1])] if setting and gains else "?"
    return "?"


def cause_text(template, results):
    def one(m):
        point, kind, name = m[1], m[2], m[3]
        if kind in ("bathtub", "case_a", "assert", "fe"):
            return model_fact(point, kind, name)
        for r in results.get(point, []):
            if (r["bench"], r["name"]) == (kind, name) and "wire = 2" not in r["note"]:
                return value_text(r["values"]) if r["values"] else "did not run"
        return "?"
    return re.sub(r"\{(\w+):(\w+)\.(\w+)\}", one, template)


def model_summary(results, points):
    """One line a point: the model's margin, training times and trained codes (or why it did not run)."""
    out = ["| point | timing margin, UI (>= 0.15) | the same at wire = 2 (stretch) | training long / short, us (<= 100) | "
           "long: setting, PI, DAC | short: setting, PI, DAC | flags beyond / within (1 / 0) | assertion failures (0) |",
           "|---|---|---|---|---|---|---|---|"]
    for p in points:
        got = {(r["name"], r["row"]): r for r in results[p] if r["bench"] == "model"}
        by_name = {}
        for (name, rowname), r in got.items():
            by_name.setdefault(name, r)

        def v(name, rowname=None):
            r = got.get((name, rowname)) if rowname else by_name.get(name)
            if not r:
                return "-"
            if not r["values"]:
                return "did not run"
            text = value_text(r["values"])
            return f"**{text}**" if r["ok"] is False else text
        if got and not any(r["values"] for r in got.values()):
            out.append(f"| {label(p)} | did not run (see What failed) | | | | | | |")
            continue
        codes = lambda ch: ", ".join(v(f"{ch}_{k}") for k in ("setting", "pi_code", "dac_code"))
        out.append(f"| {p.upper() if p in CROSSINGS else p} | {v('timing_margin_ui', 'timing_margin')} | "
                   f"{v('timing_margin_ui', 'timing_margin_wire2x')} | {v('train_time_long_us')} / {v('train_time_short_us')} | "
                   f"{codes('long')} | {codes('short')} | {v('trim_flag_beyond')} / {v('trim_flag_within')} | "
                   f"{v('assertion_failures')} |")
    return out


def label(p):
    return p.upper() if p in CROSSINGS else p


def write_doc(path, points, rows, runinfo, argv):
    results, notrun, headers = gather(points, rows, runinfo)
    digest, newest = cells_stamp()
    n_cells = len(list((ROOT / "build" / "cells").glob("*.spice")))
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    ran_benches = [b for b in BENCHES]
    out = ["# Crossed corners: the block benches and the model outside the locked corners",
           "",
           f"Generated by `python3 bench/crossed.py{(' ' + ' '.join(argv)) if argv else ''}` on {today} "
           f"(a design aid, not in CI; nothing here gates sign-off). Cell netlists: build/cells/*.spice as they "
           f"stood (newest {newest}, sha256 of the {n_cells} {digest}); pre-layout transistors, ngspice 45; "
           f"runs in {RUNS}/.",
           ""]
    # ---- what failed
    misses = [(p, r) for p in CROSSINGS if p in results for r in results[p] if r["ok"] is False]
    out += ["## What failed", "",
            "Every figure with a row that misses its limit at a crossing (the limit as written, also where the "
            "row stands at fewer corners, noted), beside the same figure at the locked corner of the same "
            "devices; then every run that did not run."]
    if misses:
        out += ["", "| crossing | bench | figure | value | limit | locked corner | note |", "|---|---|---|---|---|---|---|"]
        for p, r in misses:
            base = POINTS[p][0]
            locked = next((x for x in results.get(base, []) if (x["bench"], x["name"], x["row"]) == (r["bench"], r["name"], r["row"])), None)
            lv = (value_text(locked["values"]) if locked["values"] else "did not run") if locked else "-"
            out.append(f"| {label(p)} | {r['bench']} | {r['name']} | {value_text(r['values'])} | {r['limit']} | "
                       f"{base} {lv} | {r['note']} |")
    else:
        out += ["", "- No figure with a row misses its limit at a crossing."]
    out.append("")
    if notrun:
        out += ["Did not run:", ""]
        merged = {}
        for p, b, w, why in notrun:
            merged.setdefault((p, b, why), []).append(w.replace("_", " "))
        out += [f"- {label(p)}, {b}" + (f" ({' and '.join(x for x in ws if x)})" if any(ws) else "")
                + f": did not run: {why}" for (p, b, why), ws in merged.items()]
    else:
        out.append("Every run ran: signoff reported no ngspice error, failed measure, failed post-processor or "
                   "failed command, and every figure with a row has a value.")
    missed_at = {(p, r["bench"]) for p, r in misses} | {(p, b) for p, b, _, _ in notrun}
    causes = [f"- {label(p)}, {b}: {cause_text(CAUSES[(p, b)], results)}" for p in CROSSINGS for b in BENCHES
              if (p, b) in missed_at and (p, b) in CAUSES]
    if causes:
        out += ["", "Likely causes, where the runs show them:", ""] + causes
    locked_misses = [(p, r) for p in points if p not in CROSSINGS for r in results[p] if r["ok"] is False]
    if locked_misses:
        out += ["", "For comparison, the same runs at the locked corners miss: " + "; ".join(
            f"{r['bench']}.{r['name']} = {value_text(r['values'])} at {p}" + (f" ({r['note']})" if r["note"] else "")
            for p, r in locked_misses) + " (see signoff/pending)."]
    # ---- the crossings
    out += ["", "## The crossings", "",
            "The locked corners are tt (0.70 V, 25 C), ss (0.665 V, 105 C, rscale = cscale = 1.2) and ff "
            "(0.735 V, 0 C, rscale = cscale = 0.8). The specification's ranges (0.7 V +-5 %, 0-105 C, on-die "
            "R and C +-20 %) also hold these four crossings, which no locked corner reaches:",
            "",
            "| crossing | what | run as |",
            "|---|---|---|"]
    for p in CROSSINGS:
        base, at, params, words = POINTS[p]
        how = (f"`--corner {base} " + " ".join(f"--at {k}={v}" for k, v in at.items()) + "`") if at else \
              f"`--corner {p}` of {DERIVED}: {base} with " + ", ".join(f"{k} = {v}" for k, v in params.items())
        out.append(f"| {p.upper()} | {words} | {how} |")
    out += ["",
            "X3 and X4 are not run with `--at rscale=... --at cscale=...`: signoff refuses it for every deck here "
            "(\"the deck of bench ... never uses {cscale}\"), since its check reads the deck and the levels it "
            f"includes, while {{R*rscale}} and {{C*cscale}} are in the leaf cells. The script writes {DERIVED}, "
            "which includes signoff/eurus_span.toml unchanged and adds the corners x3 and x4 (the locked ss and "
            "ff with only rscale and cscale changed); model runs them the same way.",
            "",
            "Header check: for each deck bench the script read the deck signoff ran (run.sp) and its log; for "
            "model the header.spice signoff wrote, each block deck of model/blocks.py (each must include that "
            "header) and their logs, and the vdd the block runs were told (model_params.txt). In each it checked "
            "the models file (7nm_SS / 7nm_FF), `.temp`, every `.param vdd`, `rscale`, `cscale`, `wire`, and "
            "ngspice's own \"Doing analysis at TEMP\" line. "]
    bad = [h for h in headers if h[3]]
    out[-1] += ("All of them carry the point's values." if not bad and headers else
                "Mismatches: " + "; ".join(f"{label(p)} {b} {w}: {', '.join(m)}" for p, b, w, m, _ in bad) + ".")
    noted = [h for h in headers if h[4]]
    if noted:
        out[-1] += " Not checked: " + "; ".join(f"{label(p)} {b} {w}: {', '.join(n)}" for p, b, w, _, n in noted) + "."
    # ---- benches and blocks
    out += ["", "## Benches", "",
            "Ran, each once at each crossing and at the locked ss and ff: "
            + ", ".join(f"`{b}`" for b in ran_benches) + f". One `signoff sim` a bench and a point (-j 1), its "
            f"own folder {RUNS}/BENCH_POINT, at most three runs at a time, each on one core (a bench starts one "
            "process at a time). `rx_ac` and `model` also run their stretch rows at wire = 2 "
            "(return_loss_wire2x, timing_margin_wire2x) at each point, as signoff does for those benches. "
            "`model` is `python3 model/run.py model`: the block runs of model/blocks.py on the transistor cells "
            "at the point, then the real-number model with the logic unchanged (training from reset on both "
            "channels, the trim cases, the bathtub at the trained codes).", "",
            "Not run, and why:"]
    out += [f"- {name}: {why}." for name, why in SKIPPED]
    cpu = {(b, p): runinfo[(b, p)][1] for b, p in runinfo}
    blocks = {}
    for b in ran_benches:
        for cell in covered_blocks(b, points[0]):
            blocks.setdefault(cell, []).append(b)
    mean = {b: sum(cpu.get((b, p), 0) for p in points) / max(1, len(points)) for b in ran_benches}
    out += ["", "Each block's shortest bench (mean CPU seconds of one run, this script's runs):", "",
            "| block | benches that hold it | shortest |", "|---|---|---|"]
    for cell, benches in blocks.items():
        short = min(benches, key=lambda b: mean[b])
        out.append(f"| {cell} | {', '.join(f'{b} ({mean[b]:.0f} s)' for b in benches)} | {short} |")
    # ---- the model
    if "model" in ran_benches:
        out += ["", "## The model at each point", "",
                "The model bench's figures (bold: misses its limit; codes as the RTL's registers hold them after "
                "training, long channel case a and short channel case c):", ""] + model_summary(results, points)
    # ---- results
    out += ["", "## Results", "",
            "Value: as the run printed it (4 digits). Holds: against the row's limit as written, at this point, "
            "even where the row stands at fewer corners (noted). Source: spec = signoff/eurus_span.limits.toml, "
            "project = signoff/eurus_span.toml; a figure with no source has no row. The last column is the "
            "same figure at the locked corner of the same devices."]
    for p in CROSSINGS:
        base = POINTS[p][0]
        locked = {(r["bench"], r["name"], r["row"]): r for r in results.get(base, [])}
        same = [b for b in ran_benches if POINTS[p][2] and not reads_rc(b, p)]
        out += ["", f"### {p.upper()}: {POINTS[p][3]}", ""]
        if same:
            out += [f"The cells of {', '.join(same)} hold no on-die R or C (no rscale or cscale in the cells or "
                    f"the deck), so at {p.upper()} their figures are those of {base} by construction.", ""]
        out += [f"| bench | figure | value | limit | holds | source | note | locked {base} |", "|---|---|---|---|---|---|---|---|"]
        shown_notrun = set()
        for r in results[p]:
            if r["notrun"]:
                # a run that did not run: one line for its figures
                key = (r["bench"], r["notrun"])
                if key in shown_notrun:
                    continue
                shown_notrun.add(key)
                names = [x["name"] + (" (wire = 2)" if "wire = 2" in x["note"] else "") for x in results[p]
                         if (x["bench"], x["notrun"]) == key]
                if all(x["notrun"] == r["notrun"] for x in results[p] if x["bench"] == r["bench"]):
                    names = ["all its figures" + (" (wire = 1 and 2)" if any("wire = 2" in n for n in names) else "")]
                out.append(f"| {r['bench']} | {', '.join(names)} | did not run: {r['notrun']} | | | | | |")
                continue
            yes = "" if r["ok"] is None else ("yes" if r["ok"] else "**no**")
            shown = value_text(r["values"])
            if r["ok"] is False:
                shown = f"**{shown}**"
            lk = locked.get((r["bench"], r["name"], r["row"]))
            lv = (value_text(lk["values"]) if lk["values"] else "did not run") if lk else "-"
            out.append(f"| {r['bench']} | {r['name']} | {shown} | {r['limit']} | {yes} | {r['source']} | {r['note']} | {lv} |")
    # ---- CPU
    total = sum(cpu.values())
    crossing_cpu = sum(v for (b, p), v in cpu.items() if p in CROSSINGS)
    spice = sum(ngspice_seconds(b, p) for b, p in runinfo)
    wall = read(ROOT / RUNS / "logs" / "wall.txt").split()
    per = ", ".join(f"{b} {sum(v for (bb, _), v in cpu.items() if bb == b) / 60:.1f}" for b in ran_benches)
    out += ["", "## CPU", "",
            f"{len(runinfo)} runs, {total / 60:.1f} CPU-minutes in all (signoff and its children, os.wait4), "
            f"{crossing_cpu / 60:.1f} of them at the crossings; per bench, CPU-minutes: {per}. ngspice's own "
            f"elapsed times sum to {spice / 60:.1f} minutes (one thread a run)"
            + (f"; the whole script took {float(wall[0]) / 60:.1f} minutes of wall time." if wall else "."), ""]
    (ROOT / path).write_text("\n".join(out))
    return misses, notrun, bad


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-j", type=int, default=3, help="cores at a time (at most 3); each signoff run is -j 1, a model run counts two")
    ap.add_argument("--no-locked", action="store_true", help="leave out the locked ss and ff runs")
    ap.add_argument("--doc", default="docs/crossed-corners.md")
    ap.add_argument("--report-only", action="store_true", help="write the doc from the run folders there")
    ap.add_argument("--benches", help="a subset, with commas (for a trial; the doc then lists only these)")
    args = ap.parse_args(argv)
    if args.benches:
        BENCHES[:] = [b for b in BENCHES if b in args.benches.split(",")]
    os.chdir(ROOT)
    (ROOT / RUNS / "logs").mkdir(parents=True, exist_ok=True)
    write_derived()
    rows = load_rows()
    points = CROSSINGS + ([] if args.no_locked else ["ss", "ff"])
    jobs = [(b, p) for b in ORDER if b in BENCHES for p in points]
    runinfo = {}
    info_file = ROOT / RUNS / "logs" / "cpu.txt"
    if args.report_only:
        for line in read(info_file).split("\n"):
            if line:
                b, p, rc, c, w = line.split()
                runinfo[(b, p)] = (None if rc == "None" else int(rc), float(c), float(w))
    else:
        start = time.time()
        runinfo = run_all(jobs, max(1, min(args.j, 3)))
        wall = time.time() - start
        info_file.write_text("".join(f"{b} {p} {rc} {c:.2f} {w:.2f}\n" for (b, p), (rc, c, w) in sorted(runinfo.items())))
        (ROOT / RUNS / "logs" / "wall.txt").write_text(f"{wall:.1f}\n")
        print(f"all runs: {wall / 60:.1f} min wall, {sum(v[1] for v in runinfo.values()) / 60:.1f} CPU-min", flush=True)
    shown = [a for a in argv if a != "--report-only"]
    misses, notrun, bad = write_doc(args.doc, points, rows, runinfo, shown)
    print(f"wrote {args.doc}: {len(misses)} misses, {len(notrun)} runs that did not run, {len(bad)} header mismatches")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
