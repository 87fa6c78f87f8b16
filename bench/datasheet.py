#!/usr/bin/env python3
"""eurus-span: write docs/datasheet.md from one whole sign-off run (`make datasheet`), or check the
committed one against a run (`make datasheet-check`, run by `make test` after the sign-off run).

    python3 bench/datasheet.py [--run build/signoff/eurus_span] [--out docs/datasheet.md]
    python3 bench/datasheet.py [--run build/signoff/eurus_span] --check docs/datasheet.md

Reads the run's report.json (its verdict), every bench run folder it left (spec/BENCH/WHERE/command.log
of a command bench, run.log and post.log of a deck bench: each printed "name = number" line), and, for what CI does
not run, the recorded outputs of make targets named in RECORDED (each file a `signoff sim` output with
a first line naming the command and commit that made it). The static parts come from the sources: the
ports from netlist/rx_lane.sp and rtl/rx_logic.sv, the register map and the training's phase table
from the logic's reference manual docs/reference.md, the reset test's length from tests/cases/reset.toml. Every
figure in the tables names its bench and corner, and is marked "schematic" (transistors, ngspice) or
"model" (the real-number model) or "RTL" / "layout". A figure the tables need that the run did not print
stops the script (exit 1): the datasheet is never written from part of a run.

--check FILE generates the datasheet from the run in memory (the same code, render(), that --out
writes) and compares it with FILE figure by figure: a table by its section heading and its place in the
section, a row by its first cell (its first two where first cells repeat, as in the trained codes'
channel | figure), a column by its header; every number in every other cell is a figure, paired in
order with the other version's. Lines outside tables (prose, the register map) are compared the same
way, keyed by section and place. Each of these is a difference: a figure outside the tolerance; a
figure in one version where the other has "not run", nothing, or another count of figures; a table,
row, column or line in one version only; a figure that does not parse (nan, inf, None, 1.2.3), in
either version. It prints each difference (table, row, column, committed and run value), then
datasheet_figures_compared = N and datasheet_differences = N, and exits 1 on a difference, when no
figure was compared, or when the run folder, its report.json or FILE is missing or unreadable.

Tolerance: a figure agrees when |run - committed| <= max(0.2 % of |committed|, one step of the last
printed digit, 0.005 ns in a row in ns). It applies to the run's figures: those in the corner and value
columns (headers tt, ss, ff, value, "tt mW" ...) and the decimals of lines outside tables (the
channels' losses). Why: the run is deterministic (fixed seeds, decks and codes), so a rerun of the same
commit moves a figure only by round-off and by the flow's multi-thread routing. Round-off (another CPU
or library build changes the last bits of a solve, and an adaptive time step can carry that a little
further) reaches the page as a step of the last printed digit, or a small fraction of a percent: hence
one printed step, of the coarser of the two prints (the generator prints each unit at a fixed
resolution, 0.1 mV, 0.001 UI, 0.01 dB, 0.0001 pJ/bit, so this is an absolute floor per unit), and
0.2 %. Multi-thread detailed routing may route a net another way and move the routed logic's slacks
by a few ps: hence the 5 ps floor on the rows in ns. Whole numbers (no decimal point) are counts, codes
and flags (bits, errors, checks, DAC, PI and TRIM codes, cells, violations): counted, not computed, so
they must agree exactly, except in a value cell whose row or column names a unit of measure (mV,
mVppd, dB, GHz, UI, ps, ns, us, fF, mW, pJ/bit, %): there a whole number is a measure printed whole
(the LA swing in mVppd) and gets the tolerance with a step of 1. Every other number (limits, the bench
and kind column, the port tables, whole numbers in lines, the register map) is the generator's own
text, which no run moves: it must agree exactly.

The README's table of the specification's rows (R8-1): --out also writes, between the README's lines
README_BEGIN and README_END, one table of the locked rows of signoff/eurus_span.limits.toml that are
not stretch rows (each row's figure at the corners it names, its limit and bench), from the same run;
--check compares that block of README.md with the one generated from the run in the same way and with the
same tolerance, its differences counted with the datasheet's. Missing markers are an error.

Not figures, excluded by rule: the lines that name the run's provenance, i.e. a line outside tables
that names the sign-off run it came from ("the sign-off run on ..."), a commit ("commit 27a1d7c") or
a date (2026-12-20): the generated-by line, the 20 Gb/s record's line and the written line. The run's
commit is therefore not needed for --check (the run need not sit in a git clone).
"""
import argparse
import json
import re
import subprocess
import sys
import time
import tomllib
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUM = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
CORNERS = ("tt", "ss", "ff")
CORNER_WORDS = {"tt": "tt (0.70 V, 25 C)", "ss": "ss (0.665 V, 105 C, R and C +20 %)",
                "ff": "ff (0.735 V, 0 C, R and C -20 %)"}
# make targets run outside CI whose recorded outputs the datasheet reads: bench -> (file, what made it)
# bench -> (file, what made it, the corner it ran at)
RECORDED = {"lane20": ("docs/recorded/lane20_tt.txt", "`make lane20`, outside CI", "tt"),
            "lane_wire2x": ("docs/recorded/lane_wire2x_ss.txt", "`make lane-wire2x`, outside CI", "ss")}
RECORDED_FROM = {}    # bench -> the recorded file's first lines (command, exit status, commit, date)


class Missing(Exception):
    pass


def read_run(run):
    """figures[bench][where][name] = float, from every run folder of the spec stage."""
    figs = {}
    spec = run / "spec"
    if not spec.is_dir():
        raise Missing(f"{spec} is missing: not a whole sign-off run")
    for folder in sorted(p for p in spec.glob("*/*") if p.is_dir()):
        bench, where = folder.parent.name, folder.name
        # a command bench prints into command.log; a deck bench into run.log, and its post-processor
        # (pi, pi_step) into post.log
        logs = [folder / "command.log"] if (folder / "command.log").is_file() else [folder / "run.log",
                                                                                    folder / "post.log"]
        for log in logs:
            if not log.is_file():
                continue
            for line in log.read_text(errors="replace").splitlines():
                m = NUM.match(line.strip())
                if m:
                    figs.setdefault(bench, {}).setdefault(where, {})[m[1]] = float(m[2])
    for bench, (path, _, where) in RECORDED.items():
        p = ROOT / path
        if not p.is_file():
            raise Missing(f"the recorded output {path} is missing")
        text = p.read_text().splitlines()
        head = [l.lstrip("# ").strip() for l in text if l.startswith("#")]
        if len(head) < 2 or "exit status" not in head[0] or "commit" not in head[1]:
            raise Missing(f"{path} does not begin with its command, exit status and commit")
        RECORDED_FROM[bench] = f"{head[0]}; {head[1]}"
        for line in text:
            m = NUM.match(line.strip())
            if m:
                figs.setdefault(bench, {}).setdefault(where, {})[m[1]] = float(m[2])
    return figs


class Sheet:
    def __init__(self, figs):
        self.figs = figs

    def ran(self, bench, where):
        """Whether the run has a folder of this bench at this corner (signoff runs a bench only at the
        corners its rows name): where it has none the tables say "not run", never a blank."""
        return where in self.figs.get(bench, {})

    def get(self, bench, where, name):
        try:
            return self.figs[bench][where][name]
        except KeyError:
            raise Missing(f"{bench}.{name} at {where} is not in the run") from None

    def has(self, bench, where, name):
        return name in self.figs.get(bench, {}).get(where, {})

    def f(self, bench, where, name, fmt="{:.3g}"):
        if not self.ran(bench, where) and self.figs.get(bench):
            return "not run"
        v = self.get(bench, where, name)
        return fmt.format(v) if fmt else str(v)

    def i(self, bench, where, name):
        if not self.ran(bench, where) and self.figs.get(bench):
            return "not run"
        return str(int(round(self.get(bench, where, name))))


def clock_pins_text():
    """The bench clocks at the lane's clock pins, from bench/clocks.sp's own .param lines."""
    text = (ROOT / "bench" / "clocks.sp").read_text()
    par = {}
    for name in ("clk_vcm", "clk_amp", "clk_freq"):
        m = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.]+)\s*(g?)\s*$", text)
        if not m:
            raise Missing(f"bench/clocks.sp has no plain .param {name}")
        par[name] = float(m[1]) * (1e9 if m[2] else 1.0)
    return (f"bench quadrature clocks: {par['clk_freq'] / 1e9:g} GHz sines from sources behind 50 ohm a side "
            f"(source level {par['clk_vcm']:g} V, {par['clk_amp']:g} V amplitude a side open circuit, so "
            f"{2 * par['clk_amp']:g} Vppd differential at the terminated pins; bench/clocks.sp)")


def pi_devices():
    """The transistors of the PI cell, counted in its schematic."""
    text = (ROOT / "cells" / "pi.sch").read_text()
    return len(re.findall(r"(?m)^C \{cells/sym/[np]fet\.sym\}", text))


def ports_of(text, kind):
    if kind == "spice":
        m = re.search(r"(?ims)^\.subckt\s+rx_lane\s+(.*?)\n(?!\+)", text)
        return " ".join(m[1].replace("\n+", " ").split())
    rows = []
    for m in re.finditer(r"(?m)^\s*(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+),?\s*(//\s*(.*))?$", text):
        rows.append((m[3], m[1], (m[2] or "").strip(), (m[5] or "").strip()))
    return rows


REFERENCE = ROOT / "docs" / "reference.md"


def manual_table(heading):
    """The first Markdown table under a heading of the reference manual (docs/reference.md), as its lines."""
    lines = REFERENCE.read_text().splitlines()
    try:
        a = lines.index(heading)
    except ValueError:
        raise Missing(f"{REFERENCE.relative_to(ROOT)} has no heading {heading!r}")
    i = a + 1
    while i < len(lines) and not lines[i].startswith("|"):
        if lines[i].startswith("#"):
            break
        i += 1
    table = []
    while i < len(lines) and lines[i].startswith("|"):
        table.append(lines[i])
        i += 1
    if len(table) < 3:
        raise Missing(f"{REFERENCE.relative_to(ROOT)}: no table under {heading!r}")
    return table


def register_map():
    return "\n".join(manual_table("### Register map"))


def training_phases():
    return "\n".join(manual_table("### Timing at the reset values"))


def training_rules():
    return "\n".join(manual_table("### Rules"))


def reset_words():
    """The reset test's words of training after the release (tests/cases/reset.toml)."""
    with open(ROOT / "tests" / "cases" / "reset.toml", "rb") as f:
        return tomllib.load(f)["run_wck_cycles"]


def run_label(run):
    try:
        head = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(run), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        raise Missing(f"{run} is not inside a git clone: the run's commit cannot be named")
    return head + (" (with uncommitted changes)" if dirty else "")


def project_limit(name, key):
    """A project row's limit (key "min" or "max") from signoff/eurus_span.toml, as the datasheet prints it."""
    with open(ROOT / "signoff" / "eurus_span.toml", "rb") as f:
        rows = {r["name"]: r for r in tomllib.load(f).get("spec", [])}
    return f"{rows[name][key]:+g}"


def render(sheet, report, label):
    """The whole datasheet as text, from the run's figures (sheet), its report and its label."""
    s = sheet
    L = []
    add = L.append

    def row(what, cell, limit, source):
        """One table row: the figure, its value at each corner (cell(corner)), the limit, bench and kind."""
        add(f"| {what} | " + " | ".join(cell(c) for c in CORNERS) + f" | {limit} | {source} |")
    tag = f"the sign-off run on {label}"
    add("# eurus-span datasheet")
    add("")
    add(f"Generated by `python3 bench/datasheet.py` (`make datasheet`) from {tag} (`signoff run "
        f"signoff/eurus_span.toml`, verdict {report.get('verdict')}); do not edit by hand. Each figure names "
        f"its bench and corner and is marked **schematic** (pre-layout transistors in ngspice 45, ASAP7 "
        f"models), **model** (the real-number model, parameters from block runs of those transistors at the "
        f"same corner), **RTL** or **layout** (the logic's OpenROAD flow). `signoff sim signoff/eurus_span.toml "
        f"BENCH --corner C` reruns one. Limits are the specification's; \"project\" marks the architecture's "
        f"budgets kept as project rows. \"not run\" marks a corner at which that run did not run the bench "
        f"(signoff runs a bench at the corners its rows name).")
    add("")
    add("## What it is")
    add("")
    add("eurus-span is a 16 Gb/s NRZ receive slice for the ports of a switch or retimer chip, from the pad to "
        "a 32-bit word, on ASAP7 low-threshold FinFETs at 0.7 V +-5 % over 0 to 105 C. One port serves a short "
        "board trace and a long cable: a 50 ohm termination with 150 fF pads, an input isolation switch for "
        "the offset trim, a two-stage source-degenerated CTLE with 16 boost settings, a three-stage CML "
        "limiting amplifier with a 6-bit offset DAC, two half-rate StrongARM samplers at 0 and 180 degrees, a "
        "64-step current-mode phase interpolator over two UI from bench quadrature clocks through on-die clock "
        "receivers, a limiter and c2mos, TSPC dividers and "
        "CMOS 1:4 demultiplexers (8 bits at 2 GHz), then the logic: capture, 8:32 (the word at 500 MHz), "
        "PRBS7/PRBS31 generator and checker, the training sequencer, a tracking loop (a bang-bang CDR on edge "
        "samples, CTRL.track; built in the logic only: the lane has no edge samplers yet) and the registers. It is a pre-layout "
        "design: the analog lane is schematic; the logic is routed by the stock OpenROAD flow.")
    add("")
    add("Corners: " + "; ".join(CORNER_WORDS[c] for c in CORNERS) + ".")
    add("")
    add("## Ports and supplies")
    add("")
    add("Analog lane (`netlist/rx_lane.sp`): `" + ports_of((ROOT / "netlist" / "rx_lane.sp").read_text(), "spice") + "`.")
    add("")
    add("| pin | what |")
    add("|---|---|")
    for pin, what in (("padp, padn", "the differential input at the pads (50 ohm a side to the centre tap, 150 fF pad a side), "
                                    "AC-coupled (the benches use 100 nF a side); the centre tap sets the CTLE's input common "
                                    "mode and the bias, so a DC-coupled source is not supported"),
                      ("vref", "bench reference voltage, 0.2 V into the bias cell (bench/reference.sp)"),
                      ("ip, in, qp, qn", clock_pins_text()),
                      ("r0..r3, c0..c3", "the CTLE's R and C codes of the boost setting (netlist/boost_table.txt), static CMOS levels"),
                      ("os0..os5", "offset DAC code, offset binary (32 = zero)"),
                      ("pt0..pt15, pni, pnq", "the PI code c as 18 thermometer and polarity lines from the logic's one register bank (quadrant q = c[5:4], step k = c[3:0]): pt_j = (j < k) xor q[0] steers PI unit j to the Q pair, pni = q[1] xor q[0] and pnq = q[1] negate the I and the Q pair"),
                      ("iso", "1 isolates the CTLE input from the pads (the offset trim)"),
                      ("d0..d7, ck2g", "8 bits at 2 GHz, d0 the earliest bit, launched by the falling edge of ck2g"),
                      ("vdda, vddc, vddd", "supplies at vdd: the front end (termination, isolation, CTLE, LA, DAC, bias), the clock path (clock receivers, PI, limiter, c2mos, dividers), the data slice (samplers, retiming, demultiplexers)"),
                      ("vss", "ground")):
        add(f"| {pin} | {what} |")
    add("")
    add("Logic (`rtl/rx_logic.sv`):")
    add("")
    add("| port | dir | width | what |")
    add("|---|---|---|---|")
    for name, d, w, c in ports_of((ROOT / "rtl" / "rx_logic.sv").read_text(), "sv"):
        add(f"| {name} | {d} | {w or '1'} | {c} |")
    add("")
    add("## Register map (`docs/reference.md`)")
    add("")
    add("Read through the register port (`reg_addr`, `reg_we`, `reg_wdata` on a rising wck edge, `reg_rdata` "
        "combinational); every address reads 0 while the word domain is in reset.")
    add("")
    add(register_map())
    add("")
    add("## Training")
    add("")
    add("Release rst_n only after vcm has settled after power-up: vcm charges the coupling capacitors through "
        "the bias cell's divider, so the wait grows with their value.")
    add("")
    add("From reset, with no input that names the channel: (1) with the CTLE input isolated, an offset trim "
        "for each of the 16 boost settings (a binary search over the DAC on the two samplers' vote, then two "
        "refinement votes; TRIM[s]); `cal_err` if a search ends at a range end still leaning or sees data; "
        "(2) wait for data (the DAC moved off its null the way with room: idle stops toggling, data does not); "
        "(3) eye scan: 16 settings x 32 PI codes in serpentine order, errors counted over 64 words a point, "
        "the error-free run found on the ring; the longest run wins, and of settings tied at the longest run "
        "the middle of the widest band of adjacent ones (an even band rounded to the weaker boost; of equally "
        "wide bands the first); a best run under "
        "8 or of 32 sets `train_err`; (4) the PI walks one step at a time to the middle of the winning run "
        "(an even run's middle kept on its cleaner side); `done`. Every state has a time-out. The trained set "
        "(RESULT, TRIM[0..15], the live codes) holds in the registers until the next reset or restart "
        "(`logic`, case set_held_until_reset). Its rules and its phases at the registers' reset values "
        "(`docs/reference.md`, \"Training\", which also gives the time-outs' widths):")
    add("")
    add("Tracking mode (CTRL.track, off at reset; `docs/reference.md`, \"Tracking\"): a bang-bang loop on the edge "
        "samples `e` moves the edge PI's code, the data code follows it at the offset DOFF, and the eye scan and "
        "centre step DOFF; the logic's bench trains and tracks with it at 0 and +-300 ppm (its cases track_*). "
        "The lane and the model have no edge path yet: `e` is held at 0 there and tracking stays off.")
    add("")
    add(training_rules())
    add("")
    add(training_phases())
    add("")
    add("| figure | tt | ss | ff | limit | bench, kind |")
    add("|---|---|---|---|---|---|")
    row("training time from reset, long / short channel, us", lambda c: f"{s.f('model', c, 'train_time_long_us', '{:.2f}')} / {s.f('model', c, 'train_time_short_us', '{:.2f}')}",
        "<= 100", "`model`, model")
    row("offset beyond the trim range raises `cal_err`; within does not", lambda c: f"{s.i('model', c, 'trim_flag_beyond')}; {s.i('model', c, 'trim_flag_within')}",
        "1; 0", "`model`, model")
    add(f"| the logic's self-checking bench, failures / checks | {s.i('logic', 'tt', 'failures')} / {s.i('logic', 'tt', 'checks')} | | | 0 | `logic`, RTL (Verilator) |")
    add(f"| the reset test: samples with an x or z bit / checks, from reset's assertion through {reset_words()} words | {s.i('reset', 'tt', 'unknown_outputs')} / {s.i('reset', 'tt', 'checks')} | | | 0; >= 6000000 (project) | `reset`, RTL (Icarus) |")
    add("")
    add("## Trained codes of both channels")
    add("")
    add("One set per channel, each from training from reset in the model and read back from the registers; the "
        "lane (long channel, all transistors) and `afe_short` (short channel, front end and samplers in "
        "transistors) run on them at each corner.")
    add("")
    add("| channel | figure | tt | ss | ff | bench, kind |")
    add("|---|---|---|---|---|---|")
    for ch in ("long", "short"):
        add(f"| {ch} | setting (R, C codes), PI code, DAC code | " + " | ".join(
            f"{s.i('model', c, ch + '_setting')} ({s.i('model', c, ch + '_rcode')}, {s.i('model', c, ch + '_ccode')}), "
            f"{s.i('model', c, ch + '_pi_code')}, {s.i('model', c, ch + '_dac_code')}" for c in CORNERS) + " | `model`, model |")
        add(f"| {ch} | TRIM[0..15] | " + " | ".join(
            " ".join(s.i('model', c, f'{ch}_trim_{k}') for k in range(16)) for c in CORNERS) + " | `model`, model |")
    add("")
    add("## Eyes, errors and the model against the transistors")
    add("")
    add("| figure | tt | ss | ff | limit | bench, kind |")
    add("|---|---|---|---|---|---|")
    row("PRBS7 at 16 Gb/s, long channel, trained codes: bits in error / compared", lambda c: f"{s.i('lane', c, 'prbs_errors')} / {s.i('lane', c, 'prbs_bits')}",
        "0; >= 508", "`lane`, schematic")
    row("eye at the sampler input, long channel: height mV, width UI", lambda c: f"{s.f('lane', c, 'eye_height_mv', '{:.1f}')}, {s.f('lane', c, 'eye_width_ui', '{:.3f}')}",
        ">= 60, >= 0.40 (ss)", "`lane`, schematic")
    row("eye at the sampler input, short channel: height mV, width UI", lambda c: f"{s.f('afe_short', c, 'eye_height_mv', '{:.1f}')}, {s.f('afe_short', c, 'eye_width_ui', '{:.3f}')}",
        ">= 60, >= 0.40 (ss)", "`afe_short`, schematic")
    row("short channel, the samplers' decisions: bits in error / compared", lambda c: f"{s.i('afe_short', c, 'sampler_errors')} / {s.i('afe_short', c, 'sampler_bits')}",
        "0; >= 508 (project)", "`afe_short`, schematic")
    row("model against transistors, eye height at the sampler input, long / short, %", lambda c: f"{s.f('lane', c, 'model_eye_error_pct', '{:.2f}')} / {s.f('afe_short', c, 'model_eye_error_pct', '{:.2f}')}",
        "<= 20", "`lane`, `afe_short`")
    row("transistor sampling instant from the eye centre, ps", lambda c: s.f('lane', c, 'sample_centre_error_ps', '{:.2f}'),
        "<= 3.906 (project)", "`lane`, schematic")
    row("d[7:0] change from the launching edge of ck2g, min / max, ps", lambda c: f"{s.f('lane', c, 'd_to_ck2g_min_ps', '{:.1f}')} / {s.f('lane', c, 'd_to_ck2g_max_ps', '{:+.1f}')}",
        f">= {project_limit('d_ck2g_min', 'min')} / <= {project_limit('d_ck2g_max', 'max')}, the flow's input delays (project)",
        "`lane`, schematic")
    add("")
    add("Eye plots: `docs/eye_tt.png` (long channel, tt) and `docs/eye_short_ss.png` (short channel, ss), each "
        "titled with the command that made it.")
    add("")
    add("## Timing margin and bathtub (model)")
    add("")
    add("| figure | tt | ss | ff | limit | bench, kind |")
    add("|---|---|---|---|---|---|")
    row("timing margin at 1e-12, long channel, trained phase, UI (0.5 ps rms RJ, 2 mV rms at the pad)", lambda c: s.f('model', c, 'timing_margin_ui', '{:.3f}'),
        ">= 0.15", "`model`, model")
    row("the same per sampler, 0 / 180 degrees, UI", lambda c: f"{s.f('model', c, 'timing_margin_0deg_ui', '{:.3f}')} / {s.f('model', c, 'timing_margin_180deg_ui', '{:.3f}')}",
        "-", "`model`, model")
    row("model assertions failed", lambda c: s.i('model', c, 'assertion_failures'),
        "0", "`model`, model")
    add("")
    add("The bathtub at the long channel's trained codes at tt is `docs/bathtub_tt.png`, the training trace "
        "`docs/training_tt.png` (`python3 model/run.py model --corner tt --png-bathtub docs/bathtub_tt.png "
        "--png-trace docs/training_tt.png`).")
    add("")
    add("## Front end")
    add("")
    add("| figure | tt | ss | ff | limit | bench, kind |")
    add("|---|---|---|---|---|---|")
    row("differential return loss 0.1-8 GHz, worst, dB", lambda c: s.f('rx_ac', c, 'rl_worst_db', '{:.2f}'),
        "<= -10", "`rx_ac`, schematic")
    row("CTLE boost at 8 GHz over DC, setting 0 / setting 15, dB", lambda c: f"{s.f('rx_ac', c, 'boost_min_db', '{:.2f}')} / {s.f('rx_ac', c, 'boost_max_db', '{:.2f}')}",
        "<= 2 / >= 12 (ss)", "`rx_ac`, schematic")
    row("input capacitance beyond the pad, fF a side", lambda c: s.f('rx_ac', c, 'cin_extra_ff', '{:.1f}'),
        "budget <= 20 (architecture, set for the ss return loss; no row)", "`rx_ac`, schematic")
    row("feedthrough pad to CTLE output with the input isolated, dB", lambda c: s.f('rx_ac', c, 'iso_feedthrough_db', '{:.1f}'),
        "<= -52 (project)", "`rx_ac`, schematic")
    row("LA gain dB, bandwidth GHz, swing mVppd", lambda c: f"{s.f('la', c, 'la_gain_db', '{:.1f}')}, {s.f('la', c, 'la_bw_ghz', '{:.1f}')}, {s.f('la', c, 'la_swing_mvppd', '{:.0f}')}",
        ">= 12, >= 20, 250-350 (project)", "`la`, schematic")
    row("offset DAC step at the LA input, mV", lambda c: s.f('la', c, 'dac_lsb_mv', '{:.3f}'),
        "-", "`la`, schematic")
    row("worst Vds - Vdsat of the tails and input pairs at their operating points: CTLE / LA, mV",
        lambda c: f"{s.f('headroom', c, 'headroom_ctle_mv', '{:.1f}')} / {s.f('headroom', c, 'headroom_la_mv', '{:.1f}')}",
        ">= 50 (project)", "`headroom`, schematic")
    add("")
    add("## Clock path")
    add("")
    add("Two clock receivers (`ckrx`, I and Q) take the bench clocks through 50 ohm a side, terminate them on die "
        "and AC-couple them onto a replica-set common mode ahead of one CML stage; the PI's fixed I and Q pairs "
        "take their tail currents from a current DAC of sine-weighted units that its code lines steer; the "
        "limiter (`cml_lim`) restores the swing ahead of c2mos, which makes the sampler clocks ck and ckb; two "
        f"TSPC dividers make ck4 and ck2. The PI holds {pi_devices()} transistors (`cells/pi.sch`).")
    add("")
    add("| figure | tt | ss | ff | limit | bench, kind |")
    add("|---|---|---|---|---|---|")
    row("PI integral nonlinearity, worst over 64 codes, steps (1.95 ps)", lambda c: s.f('pi', c, 'pi_inl_steps', '{:.3f}'),
        "<= 0.5 (project)", "`pi`, schematic")
    row("PI phase rises with every code step, 63 to 0 included (1 yes)", lambda c: s.i('pi', c, 'pi_monotonic'),
        "1 (project)", "`pi`, schematic")
    row("smallest swing over the codes after the limiter / at the PI's own output, mVppd",
        lambda c: f"{s.f('pi', c, 'pi_swing_mvppd', '{:.0f}')} / {s.f('pi', c, 'pi_out_swing_mvppd', '{:.0f}')}",
        ">= 300 / - (project)", "`pi`, schematic")
    row("sampler clocks: duty from 50 % worst, %; 0/180 skew, ps; slowest 20-80 % edge, ps",
        lambda c: f"{s.f('pi', c, 'ck_duty_pct', '{:.2f}')}; {s.f('pi', c, 'ck_skew_ps', '{:.2f}')}; {s.f('pi', c, 'ck_edge_ps', '{:.1f}')}",
        "<= 1.2; <= 1.5; <= 15 (project)", "`pi`, schematic")
    row("shortest ck or ckb pulse while the code steps across the wraps and jumps 16 codes up, its lines skewed by the SDC's 25 ps, ps; divider edges miscounted",
        lambda c: f"{s.f('pi_step', c, 'ck_min_pulse_ps', '{:.1f}')}; {s.i('pi_step', c, 'div_count_errors')}",
        ">= 57; 0 (project)", "`pi_step`, schematic")
    row("worst Vds - Vdsat of the tails and input pairs of the clock path at their operating points, mV",
        lambda c: s.f('headroom', c, 'headroom_clock_mv', '{:.1f}'), ">= 50 (project)", "`headroom`, schematic")
    add("")
    add("## Offset before and after trim (100 mismatch samples at each corner)")
    add("")
    add("| figure | tt | ss | ff | limit | bench, kind |")
    add("|---|---|---|---|---|---|")
    row("mismatch samples, each its own seed", lambda c: s.i('mismatch', c, 'samples'), ">= 100", "`mismatch`, schematic")
    row("offset at the pad after the RTL's trim, worst over samples, settings 0 and 15, both samplers, mV",
        lambda c: s.f('mismatch', c, 'offset_trimmed_mv', '{:.2f}'), "<= 12", "`mismatch`, schematic")
    row("the same at setting 0 / setting 15, mV",
        lambda c: f"{s.f('mismatch', c, 'offset_trimmed_set0_mv', '{:.2f}')} / {s.f('mismatch', c, 'offset_trimmed_set15_mv', '{:.2f}')}",
        "-", "`mismatch`, schematic")
    row("offset at the pad before trim, worst, mV", lambda c: s.f('mismatch', c, 'offset_untrimmed_mv', '{:.2f}'),
        "reported", "`mismatch`, schematic")
    row("the DAC's step at the pad, setting 0 / 15 (median), mV",
        lambda c: f"{s.f('mismatch', c, 'dac_step_set0_mv', '{:.3f}')} / {s.f('mismatch', c, 'dac_step_set15_mv', '{:.3f}')}",
        "-", "`mismatch`, schematic")
    row("searches ended at a range end; samples with `cal_err`",
        lambda c: f"{s.i('mismatch', c, 'range_end_searches')}; {s.i('mismatch', c, 'cal_err_samples')}",
        "-", "`mismatch`, schematic and RTL")
    add("")
    add("## Power and energy per bit")
    add("")
    add("Over the compared bits of the lane run at 16 Gb/s (PRBS7, long channel, trained codes), every supply "
        "of the lane apart. The clock path counts the clock buffers: the two clock receivers (I and Q), the PI, "
        "its limiter, c2mos and the dividers. The bench clock sources deliver their power into their own 50 ohm "
        "and the clock receivers' on-die terminations, and it is counted in the total; the bias cell and its "
        "loop draw from the front end's supply, and the bench reference voltage drives a gate.")
    add("")
    add("| block | tt mW | tt pJ/bit | ss pJ/bit | ff pJ/bit | bench, kind |")
    add("|---|---|---|---|---|---|")
    for blk, what in (("afe", "front end (termination, isolation, CTLE, LA, DAC, bias)"),
                      ("clkgen", "clock path (clock receivers, PI, limiter, c2mos, dividers)"), ("slice", "data slice (samplers, retiming, demultiplexers)"),
                      ("clock_sources", "bench quadrature clock sources"), ("code_lines", "static code lines")):
        add(f"| {what} | {s.f('lane', 'tt', f'power_{blk}_mw', '{:.3f}')} | " + " | ".join(
            s.f('lane', c, f'energy_{blk}_pj_per_bit', '{:.4f}') for c in CORNERS) + " | `lane`, schematic |")
    add("| **all** (limit 1.2 pJ/bit at tt) | | " + " | ".join(s.f('lane', c, 'energy_pj_per_bit', '{:.4f}') for c in CORNERS)
        + " | `lane`, schematic |")
    add("")
    add("## Every wire load doubled (stretch rows)")
    add("")
    add("| figure | tt | ss | ff | nominal limit | bench, kind |")
    add("|---|---|---|---|---|---|")
    row("timing margin at wire = 1 / wire = 2, UI", lambda c: f"{s.f('wire2x', c, 'margin_wire1_ui', '{:.3f}')} / {s.f('wire2x', c, 'margin_wire2_ui', '{:.3f}')}",
        ">= 0.15", "`wire2x`, model")
    row("\\|margin change\\| (signed), UI", lambda c: f"{s.f('wire2x', c, 'margin_delta_ui', '{:.3f}')} ({s.f('wire2x', c, 'margin_delta_signed_ui', '{:+.3f}')})",
        "<= 0.03", "`wire2x`, model")
    row("return loss at wire = 2, dB", lambda c: s.f('rx_ac', f'{c}_wire_2', 'rl_worst_db', '{:.2f}'),
        "<= -10", "`rx_ac` at wire = 2, schematic")
    add(f"| eye at the sampler input at wire = 2, long channel, ss: height mV, width UI; bits in error / compared | | "
        f"{s.f('lane_wire2x', 'ss', 'eye_height_mv', '{:.1f}')}, {s.f('lane_wire2x', 'ss', 'eye_width_ui', '{:.3f}')}; "
        f"{s.i('lane_wire2x', 'ss', 'prbs_errors')} / {s.i('lane_wire2x', 'ss', 'prbs_bits')} | | >= 60, >= 0.40 | "
        f"`lane` at wire = 2{' (recorded)' if 'lane_wire2x' in RECORDED_FROM else ''}, schematic |")
    add("")
    if "lane_wire2x" in RECORDED_FROM:
        add(f"The lane at wire = 2 runs outside CI (the whole CI's CPU budget does not hold it) and is recorded "
            f"in `{RECORDED['lane_wire2x'][0]}` ({RECORDED_FROM['lane_wire2x']}).")
        add("")
    add("## 20 Gb/s (stretch)")
    add("")
    where20 = "`lane20`" + (" (recorded)" if "lane20" in RECORDED_FROM else "")
    if "lane20" in RECORDED_FROM:
        add(f"Run outside CI and recorded in `{RECORDED['lane20'][0]}` ({RECORDED_FROM['lane20']}): the lane at "
            f"20 Gb/s on 10 GHz bench clocks, its codes from the model's training at 20 Gb/s.")
        add("")
    if s.has("lane20", "tt", "prbs_errors"):
        add(f"| figure | tt | limit | bench, kind |")
        add("|---|---|---|---|")
        add(f"| PRBS7 at 20 Gb/s, long channel, compared at the demultiplexer outputs: bits in error / compared | "
            f"{s.i('lane20', 'tt', 'prbs_errors')} / {s.i('lane20', 'tt', 'prbs_bits')} | 0; >= 508 | {where20}, schematic |")
        for k, what, fmt in (("eye_height_mv", "eye height at the sampler input, mV", "{:.1f}"),
                             ("eye_width_ui", "eye width at the sampler input, UI", "{:.3f}")):
            if s.has("lane20", "tt", k):
                add(f"| {what} | {s.f('lane20', 'tt', k, fmt)} | - | {where20}, schematic |")
    else:
        raise Missing("lane20's figures are neither in the run nor recorded")
    add("")
    add("## The logic, routed")
    add("")
    add("| figure | value | limit | bench, kind |")
    add("|---|---|---|---|")
    for k, what, lim in (("setup_slack_ns", "worst setup slack, slow and fast corners, 5 % derate, ns", ">= 0"),
                         ("hold_slack_ns", "worst hold slack, slow and fast corners, 5 % derate, ns", ">= 0"),
                         ("drc_violations", "routing violations left", "0"),
                         ("cells", "standard cells", "-")):
        add(f"| {what} | {s.f('flow', 'tt', k, '{:.4g}')} | {lim} | `flow`, layout |")
    add("")
    add("The routed logic: `docs/flow_layout.png`.")
    add("")
    add("## Channels (board and cable)")
    add("")
    add(f"Long: 0.2 m trace + 1 m twinax, {s.f('channel', 'tt', 'long_loss_8g_db', '{:.2f}')} dB at 8 GHz; short: 60 mm "
        f"trace through two 60 ohm connector steps, {s.f('channel', 'tt', 'short_loss_8g_db', '{:.2f}')} dB at 8 GHz "
        f"(`channel`; `docs/channel_loss.png`).")
    add("")
    add(f"Written {time.strftime('%Y-%m-%d')}.")
    return "\n".join(L) + "\n"


README = ROOT / "README.md"
README_BEGIN = "<!-- spec-rows: written by bench/datasheet.py from the run named in its first line (make datasheet); compared by make datasheet-check -->"
README_END = "<!-- end of spec-rows -->"
COUNT_UNITS = {"bits", "samples", "flag", "failures", "violations"}


def spec_rows(sheet, label):
    """The README's block: the specification's locked rows (not stretch) with the run's figures."""
    lim = tomllib.loads((ROOT / "signoff" / "eurus_span.limits.toml").read_text())
    out = [f"The specification's rows, from the sign-off run on {label} (every figure at the corners its row "
           "names; the long tables, every project row and the stretch rows are in `docs/datasheet.md`):", "",
           "| row, unit | what | tt | ss | ff | limit | bench |", "|---|---|---|---|---|---|---|"]
    for r in lim["spec"]:
        if r.get("stretch"):
            continue
        bench, name = r["figure"].split(".", 1)
        unit = r.get("unit", "")
        corners = r.get("corners", list(CORNERS))
        vals = []
        for c in CORNERS:
            if c not in corners:
                vals.append("")
            elif not sheet.ran(bench, c):
                vals.append("not run")
            elif unit in COUNT_UNITS:
                vals.append(sheet.i(bench, c, name))
            else:
                vals.append(sheet.f(bench, c, name, "{:.4g}"))
        lo, hi = r.get("min"), r.get("max")
        limit = (f">= {lo}" if hi is None else f"<= {hi}" if lo is None else f"{lo} to {hi}")
        about = r.get("about", "").replace("|", "\\|")     # an escaped pipe stays inside its cell
        out.append(f"| {r['name']}, {unit} | {about} | " + " | ".join(vals)
                   + f" | {limit} | `{bench}` |")
    return "\n".join(out) + "\n"


def readme_block(text):
    """The README's spec-rows block (between the markers), or Missing."""
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1 or text.index(README_BEGIN) > text.index(README_END):
        raise Missing(f"{README} has no single spec-rows block between its markers")
    i = text.index(README_BEGIN) + len(README_BEGIN)
    return text[i:text.index(README_END)].strip("\n") + "\n"


def load_run(run):
    """The run's figures as a Sheet and its report; Missing when it is no whole sign-off run."""
    rep = run / "report.json"
    if not rep.is_file():
        raise Missing(f"{rep} is missing")
    try:
        report = json.loads(rep.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise Missing(f"{rep} cannot be read: {err}") from None
    if not isinstance(report, dict):
        raise Missing(f"{rep} is not a sign-off report")
    if report.get("not_run"):
        raise Missing(f"the run left checks out ({', '.join(report['not_run'])}): not a whole sign-off run")
    return Sheet(read_run(run)), report


def generate(run, label=None):
    """The datasheet of a run folder as text (both --out and --check). label None: the run's commit."""
    sheet, report = load_run(run)
    return render(sheet, report, run_label(run) if label is None else label)


def generate_readme_block(run, label=None):
    sheet, _ = load_run(run)
    return spec_rows(sheet, run_label(run) if label is None else label)


# ---- --check: the committed datasheet against the one generated from the run ----
# The tolerance's numbers are read from the docstring's "Tolerance:" paragraph, so they are written once
# (the paragraph is also what the check prints).
TOLERANCE = " ".join(__doc__[__doc__.index("Tolerance:"):__doc__.index("\n\n", __doc__.index("Tolerance:"))].split())
EXCLUDED = " ".join(__doc__[__doc__.index("Not figures"):].split())
REL_TOL = Decimal(re.search(r"max\(([0-9.]+) % of", TOLERANCE)[1]) / 100
NS_FLOOR = Decimal(re.search(r"([0-9.]+) ns in a row in ns", TOLERANCE)[1])
# a slot of a cell: "not run", a token that looks like a number but is none (nan, inf, None, 1.2.3), or a
# number; a digit glued to a word or after a dot (PRBS7, ck2g, TRIM[0..15]'s 15) is no number
SLOT = re.compile(r"(?P<notrun>not run)"
                  r"|(?P<bad>(?<![\w.])[-+]?(?:nan|inf|None)\b|(?<![\w.])\d+\.\d+\.[\d.]*)"
                  r"|(?P<num>(?<![\w.])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")
UNIT = re.compile(r"(?<![\w/])(?:mVppd|mV|dB|GHz|UI|ps|ns|us|fF|mW|pJ/bit)(?![\w/])|%")
VALUE_COLUMN = re.compile(r"(tt|ss|ff|value)\b")
PROVENANCE = re.compile(r"the sign-off run on |\bcommit [0-9a-f]{7,40}\b|\b\d{4}-\d{2}-\d{2}\b")


def cells(line):
    """The cells of a markdown table line; an escaped pipe stays inside its cell."""
    return [c.strip() for c in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


def parse_sheet(text):
    """tables[(section, n)] = (header, rows) and lines[(section, n)] = text: the parts to compare.
    Provenance lines, headings, blank lines and table separators are left out."""
    tables, lines, count = {}, {}, {}
    section, in_code, block = "(top)", False, None
    for line in text.splitlines():
        if line.startswith("```"):
            in_code = not in_code
        if not in_code and line.startswith("|"):
            if block is None:                    # a new table: its first line is the header
                count[(section, "t")] = count.get((section, "t"), 0) + 1
                block = tables[(section, count[(section, "t")])] = (cells(line), [])
            elif not re.fullmatch(r"\|[-|: ]+\|", line.strip()):
                block[1].append(cells(line))
            continue
        block = None
        if not in_code and line.startswith("#"):
            section = line.lstrip("#").strip()
        elif line.strip() and not line.startswith("```") and not PROVENANCE.search(line):
            count[(section, "l")] = count.get((section, "l"), 0) + 1
            lines[(section, count[(section, "l")])] = line
    return tables, lines


def slots(text):
    return [(m.lastgroup, m[0]) for m in SLOT.finditer(text)]


def disagree(c, r, tol_dec, tol_whole, ns_row):
    """Why run figure r disagrees with committed figure c (both as printed), or None if they agree:
    exact, or within the tolerance where it applies (tol_dec: to decimals, tol_whole: to whole numbers
    too). Decimal arithmetic, so a printed step is compared without binary round-off."""
    dc, dr = Decimal(c), Decimal(r)
    whole = all(ch not in t for t in (c, r) for ch in ".eE")
    if not (tol_whole if whole else tol_dec):
        # counts, codes, flags and the generator's own text
        return None if dc == dr else "must agree exactly"
    step = Decimal(1).scaleb(max(dc.as_tuple().exponent, dr.as_tuple().exponent))
    tol = max(REL_TOL * abs(dc), step, NS_FLOOR if ns_row else Decimal(0))
    return None if abs(dr - dc) <= tol else f"differ by {abs(dr - dc)}, tolerance {tol.normalize():f}"


def compare_cell(where, ctext, rtext, tol_dec, tol_whole, ns_row, diffs):
    """Pairs the figures of one cell (or line) in order; returns the number of figures compared."""
    cs, rs = slots(ctext), slots(rtext)
    if len(cs) != len(rs):
        diffs.append(f"{where}: committed {ctext!r} ({len(cs)} figures), run {rtext!r} ({len(rs)} figures)")
        return 0
    n = 0
    for k, ((ck, cv), (rk, rv)) in enumerate(zip(cs, rs)):
        at = where + (f", figure {k + 1} of {len(cs)}" if len(cs) > 1 else "")
        if "bad" in (ck, rk):
            diffs.append(f"{at}: a figure that does not parse: committed {cv}, run {rv}")
        elif ck != rk:                           # a figure against "not run"
            diffs.append(f"{at}: committed {cv}, run {rv}")
        elif ck == "num":
            n += 1
            why = disagree(cv, rv, tol_dec, tol_whole, ns_row)
            if why:
                diffs.append(f"{at}: committed {cv}, run {rv} ({why})")
    return n


def rows_by_key(header, rows, width):
    """{row key: {column: cell}}; the key is the first `width` cells (a repeat gets #2, #3 ...)."""
    out = {}
    for r in rows:
        key = " | ".join(r[:width])
        k, n = key, 1
        while k in out:
            n += 1
            k = f"{key} #{n}"
        out[k] = {(header[j] if j < len(header) else f"column {j + 1}"): r[j] for j in range(width, len(r))}
    return out


def compare(committed, run_text):
    """(differences, figures compared in tables, of them in corner or value columns, in lines)."""
    (ct, cl), (rt, rl) = parse_sheet(committed), parse_sheet(run_text)
    diffs, n_tab, n_value, n_line = [], 0, 0, 0
    for key in list(ct) + [k for k in rt if k not in ct]:
        name = f"table '{key[0]}'" + (f" #{key[1]}" if key[1] > 1 else "")
        if key not in ct or key not in rt:
            diffs.append(f"{name}: only in the {'run' if key not in ct else 'committed'} datasheet")
            continue
        (ch, crows), (rh, rrows) = ct[key], rt[key]
        # the row key: the first cell, or the first two where first cells repeat in either version
        width = 1 if all(len({r[0] for r in rs}) == len(rs) for rs in (crows, rrows)) else 2
        cr, rr = rows_by_key(ch, crows, width), rows_by_key(rh, rrows, width)
        for row in list(cr) + [k for k in rr if k not in cr]:
            if row not in cr or row not in rr:
                diffs.append(f"{name}, row '{row}': only in the {'run' if row not in cr else 'committed'} datasheet")
                continue
            for col in list(cr[row]) + [c for c in rr[row] if c not in cr[row]]:
                if col not in cr[row] or col not in rr[row]:
                    diffs.append(f"{name}, row '{row}', column '{col}': only in the "
                                 f"{'run' if col not in cr[row] else 'committed'} datasheet")
                    continue
                # the tolerance only in a corner or value column; elsewhere the generator's own text
                value = VALUE_COLUMN.match(col) is not None
                n = compare_cell(f"{name}, row '{row}', column '{col}'", cr[row][col], rr[row][col], value,
                                 value and bool(UNIT.search(row) or UNIT.search(col)), row.endswith(", ns"), diffs)
                n_tab += n
                n_value += n if value else 0
    for key in list(cl) + [k for k in rl if k not in cl]:
        name = f"section '{key[0]}', line {key[1]}"
        if key not in cl or key not in rl:
            diffs.append(f"{name}: only in the {'run' if key not in cl else 'committed'} datasheet")
            continue
        # a line's decimals may be the run's (the channels' losses); its whole numbers are the generator's
        n_line += compare_cell(name, cl[key], rl[key], True, False, False, diffs)
    return diffs, n_tab, n_value, n_line


def check(run, path, readme=None):
    """--check: prints the differences and the counts; 0 only when figures were compared and all agree."""
    print(f"datasheet check: {path} against the datasheet generated in memory from {run}")
    print(TOLERANCE)
    print(EXCLUDED)
    try:
        committed = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise Missing(f"the committed datasheet {path} cannot be read: {err}") from None
    # the label only fills the provenance line, which is not compared
    diffs, n_tab, n_value, n_line = compare(committed, generate(run, label="(provenance: not compared)"))
    # the README's table of the specification's rows, compared the same way (R8-1)
    try:
        block = readme_block(Path(readme or README).read_text())
    except (OSError, UnicodeDecodeError) as err:
        raise Missing(f"{readme or README} cannot be read: {err}") from None
    head = "# README, the specification's rows\n"
    rd, rt, rv, rl = compare(head + block, head + generate_readme_block(run, label="(provenance: not compared)"))
    diffs += [f"README: {d}" for d in rd]
    n_tab, n_value, n_line = n_tab + rt, n_value + rv, n_line + rl
    if n_tab + n_line == 0:
        # nothing compared is no pass: it counts as a difference, so no line reads "0 differences"
        diffs.append("no figure was compared: the check did not run")
    for d in diffs:
        print(f"difference: {d}")
    print(f"datasheet_figures_compared = {n_tab + n_line}")
    print(f"datasheet_differences = {len(diffs)}")
    print(f"({n_tab} figures in table cells, {n_value} of them in corner or value columns; "
          f"{n_line} in lines outside tables)")
    return 1 if diffs else 0


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run", default=str(ROOT / "build" / "signoff" / "eurus_span"))
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--out", default=str(ROOT / "docs" / "datasheet.md"))
    mode.add_argument("--check", metavar="FILE", help="compare FILE with the datasheet generated from the run")
    ap.add_argument("--readme", default=str(README), help="the README whose spec-rows block is written or checked")
    args = ap.parse_args(argv)
    run = Path(args.run).resolve()
    try:
        if args.check:
            return check(run, args.check, args.readme)
        Path(args.out).write_text(generate(run))
        readme = Path(args.readme)
        text = readme.read_text()
        readme_block(text)                       # the markers are there, once each
        i, j = text.index(README_BEGIN) + len(README_BEGIN), text.index(README_END)
        readme.write_text(text[:i] + "\n" + generate_readme_block(run) + text[j:])
    except Missing as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(f"datasheet written to {args.out}; the specification's rows written into {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
