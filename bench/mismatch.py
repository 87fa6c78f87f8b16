#!/usr/bin/env python3
"""eurus-span bench `mismatch`: the input-referred offset before and after the offset trim, over at least
100 mismatch samples at the corner (signoff runs it at tt, ss and ff), each sampler apart, at the weakest
(0) and the strongest (15) boost setting.

    python3 bench/mismatch.py [--samples 100] [--jobs 1] [--png FILE] [--run-dir DIR_run] [--corner tt]

Rows (signoff/eurus_span.toml): mismatch.offset_trimmed_mv <= 12 mV (worst |offset| over the samples,
settings 0 and 15 and both samplers), mismatch.samples >= 100, mismatch.offset_untrimmed_mv reported.
Under signoff it works in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST; by hand, with none of
them set, in build/mismatch_run (or --run-dir, a folder whose name ends in _run) with benchlib.env_setup's
header for --corner and the cells of build/cells (`make netlists`). The levels above the cells come from
netlist/ctle.sp, la.sp and afe.sp, included unchanged.

Why: DR2 (a trim code for each setting; the DAC step referred to the pad at the strongest setting),
DR7 (one DAC moves both samplers' thresholds together, so each keeps part of their difference: each
sampler's residual is measured apart), R3-3 (the vote of two samplers is taken with the input noise on).

Mismatch (specification): a threshold offset of 20 mV sigma for one fin, over the square root of the fin
count. Sample i (i = 0, 1, ...) draws from numpy's default_rng(1000 + i) one Gaussian delvtrand for every
MOS device of the front end (afe: rx_term, bias, rx_iso, the CTLE's two ctle_stage, os_dac, two la_gain,
la_out) and of the two samplers, in netlist order (afe, then the 0-degree sampler, then the 180-degree
one). Each deck sets them in .control (`alter @n.PATH[delvtrand] = V` on the hierarchical device name)
and prints them back; the script checks every one. The trim's noise is the specification's 2 mV rms at
the pad, a fresh draw for each decision, seeded with 1000 + i in the testbench (its own generator). A
zero-mismatch sample (every delvtrand 0, noise seed 999) runs first: it checks the method (thresholds
near 0, trims at 32, offsets near 0).

DC and short runs, no transient for each search step (R3-5). Per sample:
 A  DC. iso = 1 (the trim isolates the CTLE input, as the sequencer does), DAC at code 32 and at 48, every
    distinct R code of netlist/boost_table.txt: the LA input u = cop - con and output V = outp - outn. At DC
    only the R code matters (the C code switches series capacitors; runs B of the zero sample and of
    sample 0 check that it leaves u and V unchanged: within 0.01 uV). iso = 0, DAC at 32: the pad
    differential (a floating source, so the pads stay centred on rx_term's centre tap vcm, which bias
    sets) +-1 mV at every R code (the CTLE's gain du/dVpad at zero pad, where the trimmed null lies), and
    -100..+100 mV at setting 0's R code: the LA's transfer V = F(u) and its output common mode. Then,
    for every code c and setting s,
        V_iso[s][c] = F(u32(R) + (c - 32) * step(R)),   step(R) = (u48(R) - u32(R)) / 16,
    since the DAC is linear at the LA input: bit k moves a 192k/2^k resistor (with a 3 x 2^k fin switch)
    from one LA input node to the other, so what each side sinks is affine in the code, and the LA sees u
    only. An operating point at each of the 640 (code, R code) pairs would cost about 50 CPU-s a sample
    (each needs gmin stepping; a DC sweep across a code change does not converge where a DAC switch turns
    on). Checked while building the bench against operating points at all 64 codes, settings 0 and 15,
    samples 0 and 12: within 0.05 mV (an LSB is 8.7 mV at the LA output); DC decks run at reltol 1e-5.
    Each run checks it again at 22 exact points a sample (the 20 of run A and the trimmed codes of
    settings 0 and 15 in run B): viso_check_mv, at most VISO_CHECK_MAX. The pad to LA output gain near
    the null: G[s] = du/dVpad(R) x F'(u) at F = 0.
 S  Short transients of the two samplers (each with its own mismatch). Coarse: each sampler on its own
    input, an integrator of its own decisions moved once a cycle by 32 mV, 0.6 x that, ... (a successive
    approximation in one transient); it only places the windows of the fine run. Fine, as in the lane:
    both samplers on one input pair (the LA output's common mode from run A) behind la_out's load resistors
    and its common-mode resistor (read from the cell, with their rscale), so that their kickback counts,
    clocked by ideal rail-to-rail 8 GHz clocks ck (0 degree) and ckb (180 degree) whose linear edges match
    ck's 20-80 % edge in the pi block run at tt (CK_EDGE_2080, c2mos driving the slice); the differential
    steps 0.5 mV a cycle up, then down, through a window round each coarse value. A sampler's flip up or down is the input midway
    between the two cycles where its latched decision (qp vs qn) changes (within +-0.25 mV: 0.15 mV at
    the pad at setting 15); its threshold thr_j is the mean of the two. They differ only when the two
    thresholds lie within a few mV: each sampler's kick on the shared input carries its decision into the
    other's evaluation (the zero sample: +-0.75 mV; a sampler alone keeps under 0.25 mV of memory).
 T  The trim by the RTL's own search: rtl/*.sv (rx_logic top, registers at reset values) with
    bench/mismatch_tb.sv under Verilator (built once). Each ck2g cycle d[7:0] carries the decisions of the
    180-degree (d0, d2, d4, d6) and the 0-degree sampler (d1, d3, d5, d7; netlist/slice.sp):
    V_iso[boost][dac_code] + G[boost] * n > thr_j, n ~ N(0, 2 mV), fresh for every decision (R3-3). It
    runs until all 16 trims are written and reads TRIM[0..15] and STATUS (cal_err, cause) from the
    registers.
 B  DC, exact: the LA output at the trimmed codes of settings 0 and 15 with iso = 1 (the V_iso check);
    then iso = 0, settings 0 and 15, at DAC code 32 ("before trim": os_dac's zero, offset binary, its two
    sides sink equal currents there, RF standing for the LSB) and at the trimmed code ("after trim"): a
    fine DC sweep of the pad differential round the predicted crossings. A sampler's offset at the pad is
    the pad differential at which the LA output equals thr_j: there it decides 1 and 0 equally often
    (no noise). A sweep that misses a crossing is rerun over +-300 mV; missing again fails the bench.

Figures (mV; offsets as absolute values, the signed worst under its own name): samples,
offset_trimmed_mv (worst over samples, settings 0 and 15 and both samplers), offset_untrimmed_mv, the
worst per sampler and per setting, dac_step_set0_mv and dac_step_set15_mv (the LA output's step per code
at the trimmed code divided by G: median, and _worst_ the largest), range_end_searches (trims of settings
0 and 15 at code 0 or 63; _all16 over every setting), cal_err_samples, zero_thr_mv and zero_offset_mv
(the zero sample), viso_check_mv, and wall_s and cpu_s (this process and every child: ngspice, Verilator;
printed on a failure too), after a '#' line that splits the CPU by run. The run folder keeps samples.csv
(every sample); --png FILE draws each sample's offsets before and after the trim.

Failure is loud: an ngspice error, abort or unfinished control script (benchlib.run_ngspice, its
BAD_LOG), a delvtrand that did not reach its device, a missing or unparsed value, a Verilator build or run
failure, a trim that does not end, a sweep that never crosses: the script exits non-zero.
Workers (--jobs, default 1 or $MISMATCH_JOBS) run samples in parallel, each in its own sub-folder of the
run folder with its own .spiceinit (num_threads=1); the results do not depend on their number. Under
signoff the bench runs one worker and builds with Verilator at -j 1: a bench gets one core (design
review R6-5); more workers are for runs by hand. Most of the CPU goes to the transients of run S: 46
BSIM-CMG devices evaluated at every step of at most 1 ps (four fifths of ngspice's time goes to the
model and its libm calls; starting ngspice takes about 0.05 s). The run prints its CPU by run.
"""
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # numpy's BLAS on one thread: a bench process takes one core
import argparse
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchlib import ROOT, FCLK, BenchError, env_setup, run_ngspice, read_wrdata, boost_table, reference_source, cpu_seconds, print_times  # noqa: E402

# ---- the specification's figures and the bench's own choices (stated) ---------------------------------
SIGMA_1FIN = 0.020          # V: threshold offset sigma of a one-fin device (specification)
SEED0 = 1000                # sample i: seed 1000 + i (device draws and trim noise)
NOISE_RMS = 2e-3            # V rms at the pad: the specification's input noise, in every trim decision
ROW_SETTINGS = (0, 15)      # the weakest and the strongest boost setting ("worst over the mismatch run")
DAC_ZERO = 32               # os_dac's zero code (offset binary, netlist/la.sp); "before trim" is this code
DAC_STEP_CODE = 48          # second code of the DAC step measurement (16 steps above the zero)
CK_EDGE_2080 = 3.4e-12      # s: 20-80 % edge of ck, c2mos driving the slice (model/blocks.py pi run, tt)
LIMIT_MV = 12.0             # the row's limit, drawn on the plot only
VISO_CHECK_MAX = 0.25e-3    # V: largest allowed |composed V_iso - exact| (3 % of a DAC step at the LA output)
# DC decks: reltol 1e-5 (tighter than the default 1e-3, under which an operating point of the LA output, a
# difference of two 0.6 V nodes, may stop up to 0.5 mV from the solution; at 1e-5 the V_iso check fell
# from 0.46 mV to 0.01-0.04 mV at the same cost). The transients keep the default, as the lane does.
DC_RELTOL = ".option reltol=1e-5"
# DC decks: how ngspice reaches each operating point. An operating point from scratch (after a code or
# setting change) sometimes ended its gmin stepping on a "singular matrix" warning, which the runner fails
# on (never loosened): in one full run at sample 9 at la_out's bias node vbr with gmin stepping first
# (noopiter), at sample 42 at an internal node of la_out's tail device with a 100 Mohm shunt on every node
# (rshunt); each of those decks ran clean under another of the four ways below, and the same deck under
# the same way fails again (ngspice is deterministic here). So a DC deck runs the first way; one that met
# the warning runs again the next way, and so on; the way that ran clean is printed, and a deck that meets
# it under all four fails the bench. None touches a tolerance: noopiter skips the first direct Newton,
# and the shunt draws 7 nA at 0.7 V (1.3 uV across the LA's 182 ohm loads, about a two-hundredth of the
# 0.25 mV V_iso check). Since bench/reference.sp turned gmin stepping off (gminsteps=0), an operating
# point without noopiter is a direct Newton from scratch, which failed at every operating point of these
# decks (up to 100 iterations each), then source stepping; noopiter is that source stepping at once, so it
# comes first (run B took about a fifth less CPU, run A 5-10 %). The source stepping starts from zero either
# way, but its first factorisation then takes another pivot order, so the answer moves by nanovolts (V_iso
# by 61 nV at most over the 101 samples): every trim, decision count and figure of the rows came out the
# same, and samples.csv but for one step of one gain's last digit.
# An operating point that fails outright goes on to the next way as a singular matrix does: at ff, sample
# 4's run B stopped on "Timestep too small" at the pad node pp under noopiter (the first point of a pad
# sweep), and the same deck ran clean under each of the other three ways.
DC_WAYS = [[".option noopiter"], [], [".option rshunt=1e8", ".option noopiter"], [".option rshunt=1e8"]]
DC_RETRY = re.compile(r"singular matrix|timestep too small|could not be simulated", re.I)


def run_dc(lines, ctl, wdir, name):
    """run_ngspice on a DC deck, the ways of DC_WAYS in turn while the log has a singular matrix or a
    failed operating point."""
    for k, way in enumerate(DC_WAYS):
        try:
            text, cpu = run_ngspice("\n".join(lines + way + ctl) + "\n", wdir, name)
        except BenchError as err:
            if not DC_RETRY.search(str(err)) or k == len(DC_WAYS) - 1:
                raise
            print(f"# {name}: {str(err)[:160]}; again with {DC_WAYS[k + 1]}", flush=True)
            continue
        if k:
            print(f"# {name}: ran clean with {way}", flush=True)
        return text, cpu
ZERO_THR_MAX = 1.0e-3       # V: the zero sample's thresholds must lie within this of 0 (a symmetric circuit)
PAD_WIDE = 0.30             # V: the wide rerun of a pad sweep that missed a crossing, +-
LEVELS = ["ctle", "la", "afe"]                  # netlist/NAME.sp, children first
RTL = ["rx_logic", "capture", "deser", "prbs_gen", "prbs_chk", "seq", "regs", "pi_lines", "cdr"]   # as tests/logic/run.sh
MOS_MODEL = re.compile(r"^[np]mos_\w+$", re.I)
T_CK = 1.0 / FCLK           # 125 ps


# ----------------------------------------------------------------------------------------------------
# netlists: subcircuits, ports, the MOS devices of a hierarchy

def read_subckts(text):
    """NAME -> (ports, body lines) for every .subckt of a SPICE text (continuations joined, comments out)."""
    text = re.sub(r"\n\s*\+", " ", text)
    subs, cur = {}, None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            w = line.split()
            cur = (w[1].lower(), [p.lower() for p in w[2:] if "=" not in p], [])
        elif low.startswith(".ends"):
            if cur is None:
                raise BenchError(f".ends with no .subckt: {line}")
            subs[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None:
            cur[2].append(line)
    return subs


def mos_devices(subs, name, path):
    """(ngspice hierarchical name, nfin) of every MOS device under subcircuit `name` instantiated at `path`
    (e.g. 'xa'), in netlist order; a device ngspice calls n.xa.xctle.x1.n1 is N1 of X1 of Xctle of Xa."""
    if name not in subs:
        raise BenchError(f"no netlist defines subcircuit {name}")
    out = []
    for line in subs[name][1]:
        w = line.split()
        head = w[0].lower()
        if head.startswith("x"):
            child = [t for t in w[1:] if "=" not in t][-1].lower()
            out += mos_devices(subs, child, f"{path}.{head}")
        elif any(MOS_MODEL.match(t) for t in w):
            nf = [t for t in w if t.lower().startswith("nfin=")]
            if len(nf) != 1 or not head.startswith(("n", "m")):
                raise BenchError(f"{name}: cannot read the MOS device line {line!r}")
            if "delvtrand" in line.lower():
                raise BenchError(f"{name}: {w[0]} already sets delvtrand")
            out.append((f"{head[0]}.{path}.{head}", int(nf[0].split("=", 1)[1])))
    return out


def instance(inst, subs, sub, conn):
    """An instance line, its nodes given by port name: a port the bench does not know fails the run."""
    ports = subs[sub][0]
    missing = [p for p in ports if p not in conn]
    if missing:
        raise BenchError(f"subcircuit {sub} has ports {missing} that bench/mismatch.py does not connect")
    return f"{inst} " + " ".join(conn[p] for p in ports) + f" {sub}"


def load_resistors(subs):
    """la_out's load resistors (from one node, vdd or the loads' top, to outp and to outn) and the
    common-mode resistor from vdd to that top (None where the loads hang from vdd): the values as the cell
    writes them (with rscale)."""
    res = []
    for line in subs["la_out"][1]:
        w = line.split()
        if w[0].lower().startswith("r") and len(w) >= 4:
            res.append((w[1].lower(), w[2].lower(), w[3]))
    vals = {}
    for a, b, v in res:
        for out in ("outp", "outn"):
            if out in (a, b):
                vals[out] = (b if a == out else a, v)
    if set(vals) != {"outp", "outn"} or vals["outp"] != vals["outn"]:
        raise BenchError(f"la_out: no equal load resistors from one node to outp and outn ({vals})")
    top, rload = vals["outp"]
    if top == "vdd":
        return rload, None
    rcm = [v for a, b, v in res if {a, b} == {"vdd", top}]
    if len(rcm) != 1:
        raise BenchError(f"la_out: the loads hang from {top}, but no one resistor joins it to vdd")
    return rload, rcm[0]


def thevenin(ctx, tag, cm):
    """la_out's output as the samplers see it: node ct{tag} at the common mode cm, behind the common-mode
    resistor where the cell has one; the differential sources hang from it, each behind a load resistor."""
    if ctx.design.rcm is None:
        return [f"Vct{tag} ct{tag} 0 dc {cm:.6f}"]
    return [f"Vct{tag} cs{tag} 0 dc {cm:.6f}", f"Rcm{tag} cs{tag} ct{tag} {ctx.design.rcm}"]


class Design:
    """The netlists of the run: cells, levels, the afe's and the sampler's ports, the devices."""

    def __init__(self, netlist):
        text = Path(netlist).read_text()
        for lv in LEVELS:
            text += "\n" + (ROOT / "netlist" / f"{lv}.sp").read_text()
        self.subs = read_subckts(text)
        for need in ("afe", "sampler", "la_out"):
            if need not in self.subs:
                raise BenchError(f"no subcircuit {need} in the cells and levels")
        self.afe_devs = mos_devices(self.subs, "afe", "xa")
        self.s0_devs = mos_devices(self.subs, "sampler", "xs0")
        self.s180_devs = mos_devices(self.subs, "sampler", "xs180")
        self.devs = self.afe_devs + self.s0_devs + self.s180_devs
        self.rload, self.rcm = load_resistors(self.subs)

    def draws(self, seed):
        """delvtrand (V) for every device: name -> value; seed None: all zero (the zero sample)."""
        nfin = np.array([n for _, n in self.devs], dtype=float)
        if seed is None:
            z = np.zeros(len(self.devs))
        else:
            z = np.random.default_rng(seed).standard_normal(len(self.devs))
        return {name: float(v) for (name, _), v in zip(self.devs, z * SIGMA_1FIN / np.sqrt(nfin))}


def alter_lines(dv, names):
    """.control lines setting delvtrand on the named devices, then printing each back."""
    return ([f"alter @{n}[delvtrand] = {dv[n]:.9e}" for n in names] +
            [f"print @{n}[delvtrand]" for n in names])


def check_alters(text, dv, names, deck):
    """Every device's delvtrand as printed back by ngspice equals the drawn value."""
    got = {m[1].lower(): float(m[2]) for m in re.finditer(r"(?m)^@(\S+)\[delvtrand\]\s*=\s*(\S+)", text)}
    for n in names:
        if n not in got:
            raise BenchError(f"{deck}: ngspice did not print delvtrand of {n}")
        if abs(got[n] - dv[n]) > 1e-5 * abs(dv[n]) + 1e-10:
            raise BenchError(f"{deck}: delvtrand of {n} is {got[n]:.6e}, not {dv[n]:.6e}")


# ----------------------------------------------------------------------------------------------------
# the settings

class Settings:
    """Boost settings -> (R code, C code) from netlist/boost_table.txt; the distinct R codes in setting
    order, each with the C code of its first setting."""

    def __init__(self):
        table, self.path = boost_table()
        if sorted(table) != list(range(16)):
            raise BenchError(f"{self.path}: settings {sorted(table)}, not 0..15")
        self.table = table
        self.rcodes = []
        for s in range(16):
            if table[s][0] not in self.rcodes:
                self.rcodes.append(table[s][0])
        self.cfirst = {r: table[min(s for s in range(16) if table[s][0] == r)][1] for r in self.rcodes}

    def ridx(self, s):
        return self.rcodes.index(self.table[s][0])


def pwl_levels(levels, vdd):
    """B-source pwl of v(x): level k (0/1) held around x = k, a step at k + 0.5 (x steps by 1)."""
    pts = [(-1.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            pts += [(k - 0.5, levels[k - 1]), (k - 0.499, levels[k])]
    pts.append((len(levels) + 1.0, levels[-1]))
    return ", ".join(f"{x:g}, {vdd if b else 0}" for x, b in pts)


# ----------------------------------------------------------------------------------------------------
# deck pieces

def includes(ctx, levels=True):
    return ([f".include {ctx.header}", f".include {ctx.netlist}"] +
            ([f".include {ROOT / 'netlist' / (lv + '.sp')}" for lv in LEVELS] if levels else []))


def afe_lines(ctx, code_lines):
    """Supply, reference voltage, the floating pad source, iso, code lines, the afe and rx_lane's wire caps."""
    conn = dict(padp="pp", padn="pn", vref="vref", outp="op", outn="on", iso="iso", vbnp="vbnp", vdd="vdd", vss="0")
    conn.update({f"r{k}": f"r{k}" for k in range(4)})
    conn.update({f"c{k}": f"c{k}" for k in range(4)})
    conn.update({f"os{k}": f"os{k}" for k in range(6)})
    return (["Vvdd vdd 0 {vdd}"] + reference_source() + [
             "* pads: a floating differential source; the common mode stays rx_term's centre tap (vcm, from bias)",
             "Vpd pp pn dc 0", f"Viso iso 0 dc {ctx.vdd}"] + code_lines +
            [instance("Xa", ctx.design.subs, "afe", conn),
             "* rx_lane's wire loads on the LA outputs (sp, sn)", "Cwop op 0 {0.15f*wire}", "Cwon on 0 {0.15f*wire}"])


def code_sources(vdd, code):
    return [f"Vos{k} os{k} 0 dc {vdd if (code >> k) & 1 else 0}" for k in range(6)]


def alter_code(vdd, code):
    return [f"alter vos{k} dc = {vdd if (code >> k) & 1 else 0}" for k in range(6)]


def alter_setting(vdd, rc, cc):
    return ([f"alter vr{k} dc = {vdd if (rc >> k) & 1 else 0}" for k in range(4)] +
            [f"alter vc{k} dc = {vdd if (cc >> k) & 1 else 0}" for k in range(4)])


LETS = ["let u = v(xa.cop)-v(xa.con)", "let vo = v(op)-v(on)", "let cm = (v(op)+v(on))/2"]


# ----------------------------------------------------------------------------------------------------
# run A: DC, the LA input and output at the DAC's zero and at code 48 (iso = 1), the CTLE gain at each
# R code and the LA's transfer (iso = 0)

PAD_F = (-0.10, 0.10, 0.5e-3)     # V: the pad sweep that traces F(u) at setting 0's R code (u +-145 mV)
PAD_G = 1e-3                      # V: +- pad step of the CTLE gain at each R code


def run_a(ctx, tag, wdir, dv):
    st, vdd = ctx.settings, ctx.vdd
    nr = len(st.rcodes)
    lines = [f"* mismatch sample {tag}: run A (written by bench/mismatch.py)"] + includes(ctx) + [DC_RELTOL]
    lines += afe_lines(ctx, code_sources(vdd, DAC_ZERO))
    lines += ["* R and C code lines: distinct R code k (with its first setting's C code) at x = k", "Vx x 0 dc 0"]
    for k in range(4):
        lines.append(f"Br{k} r{k} 0 v = pwl(v(x), {pwl_levels([(r >> k) & 1 for r in st.rcodes], vdd)})")
        lines.append(f"Bc{k} c{k} 0 v = pwl(v(x), {pwl_levels([(st.cfirst[r] >> k) & 1 for r in st.rcodes], vdd)})")
    names = [n for n, _ in ctx.design.afe_devs]
    ctl = [".control", "set wr_singlescale", "set wr_vecnames"] + alter_lines(dv, names)
    ctl += ["* iso = 1, DAC at its zero code, every R code"]
    ctl += [f"dc vx 0 {nr - 1} 1"] + LETS + [f"wrdata {tag}_a32.dat u vo cm"]
    ctl += [f"* iso = 1, DAC at code {DAC_STEP_CODE}"] + alter_code(vdd, DAC_STEP_CODE)
    ctl += [f"dc vx 0 {nr - 1} 1"] + LETS + [f"wrdata {tag}_a48.dat u vo cm"]
    ctl += alter_code(vdd, DAC_ZERO) + ["alter viso dc = 0",
            "* iso = 0, DAC at its zero: pad +-1 mV at every R code (vpd inner, x outer)",
            f"dc vpd {-PAD_G:g} {PAD_G:g} {PAD_G:g} vx 0 {nr - 1} 1"] + LETS + [f"wrdata {tag}_ag.dat u vo cm",
            "* iso = 0, DAC at its zero, setting 0's R code: the LA's transfer", "alter vx dc = 0",
            f"dc vpd {PAD_F[0]:g} {PAD_F[1]:g} {PAD_F[2]:g}"] + LETS + [f"wrdata {tag}_af.dat u vo cm"]
    ctl += ["echo DONE", ".endc", ".end"]
    text, cpu = run_dc(lines, ctl, wdir, f"{tag}_a")
    check_alters(text, dv, names, f"{tag}_a")
    a32 = read_wrdata(wdir / f"{tag}_a32.dat")
    a48 = read_wrdata(wdir / f"{tag}_a48.dat")
    ag = read_wrdata(wdir / f"{tag}_ag.dat")
    af = read_wrdata(wdir / f"{tag}_af.dat")
    for nm, d, n in (("a32", a32, nr), ("a48", a48, nr), ("ag", ag, 3 * nr),
                     ("af", af, int(round((PAD_F[1] - PAD_F[0]) / PAD_F[2])) + 1)):
        if len(d["vo"]) != n:
            raise BenchError(f"{tag}_a: {nm} holds {len(d['vo'])} points, not {n}")
    res = dict(u32=a32["u"], v32=a32["vo"], u48=a48["u"], v48=a48["vo"])
    ug = ag["u"].reshape(nr, 3)
    res["gain"] = (ug[:, 2] - ug[:, 0]) / (2 * PAD_G)          # du/dVpad at zero pad, each R code
    res["u0_iso0"] = ug[:, 1]                                    # u at zero pad, iso = 0, each R code
    res["f_pad"], res["f_u"], res["f_v"], res["f_cm"] = af[list(af)[0]], af["u"], af["vo"], af["cm"]
    return res, cpu


class LaTransfer:
    """F: the LA output V against its input u, from the pad sweep, PCHIP; its inverse. Only the run of
    points round the null over which u and V both rise is kept (deep in the limit V is flat to within
    the solver's tolerance); a value needed outside it fails."""

    def __init__(self, u, v, cm, tag):
        from scipy.interpolate import PchipInterpolator
        if not v[0] < 0 < v[-1]:
            raise BenchError(f"{tag}: the pad sweep never brings the LA output through zero")
        i0 = int(np.nonzero(v >= 0)[0][0])
        ok = (np.diff(u) > 0) & (np.diff(v) > 0)        # ok[k]: points k and k + 1 rise
        a, b = i0, i0
        while a > 0 and ok[a - 1]:
            a -= 1
        while b < len(v) - 1 and ok[b]:
            b += 1
        if b - a < 20:
            raise BenchError(f"{tag}: the LA transfer rises over only {b - a} points round the null")
        u, v, cm = u[a:b + 1], v[a:b + 1], cm[a:b + 1]
        self.u, self.v = u, v
        self.f = PchipInterpolator(u, v)
        self.fi = PchipInterpolator(v, u)
        self.tag = tag
        self.u_null = float(self.fi(0.0))
        self.slope = float(self.f.derivative()(self.u_null))
        self.cm_null = float(np.interp(0.0, v, cm))

    def __call__(self, x):
        x = np.asarray(x, dtype=float)
        if x.min() < self.u[0] or x.max() > self.u[-1]:
            raise BenchError(f"{self.tag}: LA input {x.min() * 1e3:.2f}..{x.max() * 1e3:.2f} mV lies outside the "
                             f"traced {self.u[0] * 1e3:.2f}..{self.u[-1] * 1e3:.2f} mV (widen PAD_F)")
        return self.f(x)

    def inverse(self, vout):
        if not self.v[0] < vout < self.v[-1]:
            raise BenchError(f"{self.tag}: LA output {vout * 1e3:.2f} mV outside the traced range")
        return float(self.fi(vout))


# ----------------------------------------------------------------------------------------------------
# run S: the two samplers' thresholds

SAMP_T1 = 200e-12          # first rising edge of ck (both clocks low before it: the operating point precharges)
SAMP_WARM = 2              # cycles at the first value before the measured ones
LOOP_S0 = 32e-3            # V: coarse loop, the first move
LOOP_RATIO = 0.6           # each move LOOP_RATIO x the last: range +-80 mV; the moves left always exceed the last
LOOP_CYC = 10              # coarse loop cycles: the last move 0.3 mV
FINE_STEP = 0.5e-3         # V a cycle, fine staircases
FINE_HALF = 3.0e-3         # V: fine window half-width round the coarse value (the shared input moves a
                           # threshold up to about 2.5 mV from the coarse loop's, where each sampler is alone)
FINE_WIDE = 6e-3           # V: the half-width of the one rerun when a fine window misses a flip


def clock_pwl(first, ncyc, vdd):
    """Rail-to-rail clock: low until its first rise at `first`, then ncyc + 1 periods of T_CK (50 %)."""
    tr = CK_EDGE_2080 / 0.6
    pts = [(0.0, 0.0)]
    for k in range(ncyc + 2):
        r = first + k * T_CK
        pts += [(r - tr / 2, 0.0), (r + tr / 2, vdd), (r + T_CK / 2 - tr / 2, vdd), (r + T_CK / 2 + tr / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in pts)


def samp_common(ctx, tag, dv, ncyc, title):
    vdd = ctx.vdd
    lines = [f"* mismatch sample {tag}: {title} (written by bench/mismatch.py)"] + includes(ctx, levels=False)
    lines += ["Vvdd vdd 0 {vdd}",
              "* ideal rail-to-rail clocks, 0 and 180 degree, the c2mos output's edge",
              f"Vck ck 0 PWL({clock_pwl(SAMP_T1, ncyc, vdd)})",
              f"Vckb ckb 0 PWL({clock_pwl(SAMP_T1 + T_CK / 2, ncyc, vdd)})",
              "* a first guess at the precharged state (clocks low), the latches holding 0",
              ".nodeset " + " ".join(f"v({i}.ma)={{vdd}} v({i}.mb)={{vdd}} v({i}.oa)={{vdd}} v({i}.ob)={{vdd}} "
                                     f"v({i}.ia)=0 v({i}.ib)=0 v({qp})=0 v({qn})={{vdd}}"
                                     for i, qp, qn in (("xs0", "q0p", "q0n"), ("xs180", "q1p", "q1n"))),
              "Cq0p q0p 0 {0.15f*wire}", "Cq0n q0n 0 {0.15f*wire}", "Cq1p q1p 0 {0.15f*wire}", "Cq1n q1n 0 {0.15f*wire}"]
    names = [n for n, _ in ctx.design.s0_devs + ctx.design.s180_devs]
    ctl = [".control", "set wr_singlescale", "set wr_vecnames"] + alter_lines(dv, names)
    return lines, ctl, names, SAMP_T1 + (ncyc + 0.5) * T_CK


def sampler_inst(ctx, j, inp, inn):
    inst, clk = (("Xs0", "ck"), ("Xs180", "ckb"))[j]
    return instance(inst, ctx.design.subs, "sampler",
                    dict(inp=inp, inn=inn, clk=clk, qp=f"q{j}p", qn=f"q{j}n", vdd="vdd", vss="0"))


def loop_deck(ctx, tag, dv, cm):
    """Coarse: each sampler on its own input behind its own copy of la_out's resistors; the input is an
    integrator of the sampler's own decision, moved once a cycle (down after a 1, up after a 0) in a window
    from 45 to 105 ps after the sampler's clock rises (its decision is latched by then, and the input has
    settled before the next evaluation); the move is LOOP_S0 at first and shrinks by LOOP_RATIO a cycle: a
    successive approximation in one transient, over +-LOOP_S0 / (1 - LOOP_RATIO). It only places the windows
    of the fine run."""
    ncyc = SAMP_WARM + LOOP_CYC
    lines, ctl, names, tstop = samp_common(ctx, tag, dv, ncyc, "coarse thresholds, a decision loop per sampler")
    width = 58e-12                       # the window's area: 56 ps flat and two 2 ps edges
    for j in (0, 1):
        t0 = SAMP_T1 + j * T_CK / 2 + (SAMP_WARM - 1) * T_CK + 45e-12
        lines += [f"* sampler {j}: integrator of its decision (1 pF), moved in a window each cycle",
                  f"Vg{j} g{j} 0 PULSE(0 1 {t0 - 1e-12:.6e} 2p 2p 56p {T_CK:.6e})",
                  f"Cint{j} int{j} 0 1p", f"Rint{j} int{j} 0 1e12",
                  f"Bint{j} 0 int{j} i = -1e-12 * {LOOP_S0 / width:.6e} * pow({LOOP_RATIO}, max(time - {t0:.6e}, 0) / "
                  f"{T_CK:.6e}) * v(g{j}) * tanh((v(q{j}p) - v(q{j}n)) / 0.05)",
                  *thevenin(ctx, j, cm),
                  f"Btp{j} tp{j} ct{j} v = v(int{j}) / 2", f"Btn{j} tn{j} ct{j} v = -v(int{j}) / 2",
                  f"Rlp{j} tp{j} sp{j} {ctx.design.rload}", f"Rln{j} tn{j} sn{j} {ctx.design.rload}",
                  f"Cwsp{j} sp{j} 0 {{0.15f*wire}}", f"Cwsn{j} sn{j} 0 {{0.15f*wire}}",
                  sampler_inst(ctx, j, f"sp{j}", f"sn{j}")]
    ctl += [f"tran 0.5p {tstop:.6e} 0 1p", f"wrdata {tag}.dat v(int0) v(int1)", "echo DONE", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", names, tstop


def stair_deck(ctx, tag, dv, cm, vals):
    """Fine: the two samplers on one input pair behind la_out's load and common-mode resistors (as in the
    lane), the differential a staircase: vals[n] from a quarter period before ck's n-th rise, so both samplers
    evaluate vals[n] in cycle n."""
    ncyc = len(vals)
    lines, ctl, names, tstop = samp_common(ctx, tag, dv, ncyc, "thresholds, both samplers on one input")
    pts = [(0.0, vals[0])]
    for n in range(1, ncyc):
        tq = SAMP_T1 + n * T_CK - T_CK / 4
        pts += [(tq - 2.5e-12, vals[n - 1]), (tq + 2.5e-12, vals[n])]
    pts.append((tstop + T_CK, vals[-1]))
    lines += [f"* the LA output: common mode {cm:.6f} V, differential staircase, behind la_out's resistors",
              *thevenin(ctx, "", cm),
              "Vtp tp ct PWL(" + " ".join(f"{t:.6e} {v / 2:.7f}" for t, v in pts) + ")",
              "Vtn tn ct PWL(" + " ".join(f"{t:.6e} {-v / 2:.7f}" for t, v in pts) + ")",
              f"Rlp tp sp {ctx.design.rload}", f"Rln tn sn {ctx.design.rload}",
              "* rx_lane's wire loads on sp, sn; the slice's on the sampler outputs",
              "Cwsp sp 0 {0.15f*wire}", "Cwsn sn 0 {0.15f*wire}",
              sampler_inst(ctx, 0, "sp", "sn"), sampler_inst(ctx, 1, "sp", "sn")]
    ctl += [f"tran 0.5p {tstop:.6e} 0 1p", "let dq0 = v(q0p)-v(q0n)", "let dq1 = v(q1p)-v(q1n)",
            f"wrdata {tag}.dat dq0 dq1", "echo DONE", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", names, tstop


def read_tran(wdir, tag, tstop):
    d = read_wrdata(wdir / f"{tag}.dat")
    if d["time"][-1] < tstop * (1 - 1e-9):
        raise BenchError(f"{tag}: the transient stopped at {d['time'][-1]:.4g} s, short of {tstop:.4g} s")
    (wdir / f"{tag}.dat").unlink()          # large; the log stays
    return d


def decisions(d, ncyc, vdd, tag):
    """Each sampler's decision of cycle n: its evaluation at its n-th rising edge, read 3 ps before its
    next one (the SR latch holds it through precharge)."""
    out = {}
    for j, first in ((0, SAMP_T1), (1, SAMP_T1 + T_CK / 2)):
        dq = np.interp(first + np.arange(ncyc) * T_CK + T_CK - 3e-12, d["time"], d[f"dq{j}"])
        if np.any(np.abs(dq) < 0.5 * vdd):
            raise BenchError(f"{tag}: sampler {j} left a decision unresolved (|qp - qn| < vdd/2)")
        out[j] = dq > 0
    return out


def flip(vin, dec, rising, what):
    """The input at which the decisions flip once: midway between the last cycle of the old decision and
    the first of the new. More than one flip, or none, fails."""
    ch = np.nonzero(dec[1:] != dec[:-1])[0]
    if len(ch) != 1 or dec[0] == rising:
        raise BenchError(f"{what}: {len(ch)} flips of the decision on a ramp {'up' if rising else 'down'} "
                         f"(first decision {int(dec[0])}), not one")
    i = ch[0]
    return 0.5 * (vin[i] + vin[i + 1])


def staircase(windows):
    """Cycle values: for the windows (lo, hi) in rising order, up through each, then down through each in
    reverse; the passes [(window index, up?, first cycle, last cycle)]."""
    vals, passes = [], []
    seq = [(k, True) for k in range(len(windows))] + [(k, False) for k in reversed(range(len(windows)))]
    for k, up in seq:
        lo, hi = windows[k]
        n = int(round((hi - lo) / FINE_STEP))
        v = lo + FINE_STEP * np.arange(n + 1)
        if not up:
            v = v[::-1]
        if not vals:
            vals += [v[0]] * SAMP_WARM
        passes.append((k, up, len(vals), len(vals) + len(v) - 1))
        vals += list(v)
    return vals, passes


def fine(ctx, tag, wdir, dv, cm, centres, half):
    """Fine staircases round the centres (one window, or one a sampler when they lie apart)."""
    wins = sorted([(FINE_STEP * np.floor((c - half) / FINE_STEP), FINE_STEP * np.ceil((c + half) / FINE_STEP))
                   for c in centres])
    own = [0, 1] if centres[0] <= centres[1] else [1, 0]         # window index of each sampler
    if wins[1][0] <= wins[0][1] + 2 * FINE_STEP:
        wins = [(wins[0][0], max(wins[0][1], wins[1][1]))]
        own = [0, 0]
    vals, passes = staircase(wins)
    deck, names, tstop = stair_deck(ctx, tag, dv, cm, vals)
    text, cpu = run_ngspice(deck, wdir, tag)
    check_alters(text, dv, names, tag)
    dec = decisions(read_tran(wdir, tag, tstop), len(vals), ctx.vdd, tag)
    vals = np.array(vals)
    res = {}
    for j in (0, 1):
        fl = {}
        for k, up, a, b in passes:
            if k == own[j]:
                fl[up] = flip(vals[a:b + 1], dec[j][a:b + 1], up, f"{tag}, sampler {j}, window {k}")
        res[j] = (fl[True], fl[False])
    return res, cpu, len(vals)


def run_s(ctx, tag, wdir, dv, cm):
    """Coarse loop, then the fine staircases. -> thresholds (V) and the flips, CPU s."""
    deck, names, tstop = loop_deck(ctx, f"{tag}_sl", dv, cm)
    text, cpu_l = run_ngspice(deck, wdir, f"{tag}_sl")
    check_alters(text, dv, names, f"{tag}_sl")
    d = read_tran(wdir, f"{tag}_sl", tstop)
    coarse = []
    for j in (0, 1):
        c = float(d[f"v(int{j})"][-1])
        if abs(c) > LOOP_S0 / (1 - LOOP_RATIO) - 5e-3:
            raise BenchError(f"{tag}: sampler {j}'s coarse threshold {c * 1e3:.1f} mV lies at the end of the loop's range")
        coarse.append(c)
    try:
        fl, c2, n = fine(ctx, f"{tag}_sf", wdir, dv, cm, coarse, FINE_HALF)
    except BenchError as err:
        # a flip outside the window (or a second flip in it): once more, wider
        print(f"# {tag}: {err}; the fine staircase again, +-{FINE_WIDE * 1e3:.0f} mV", flush=True)
        fl, c2, n = fine(ctx, f"{tag}_sw", wdir, dv, cm, coarse, FINE_WIDE)
    thr = [0.5 * (fl[j][0] + fl[j][1]) for j in (0, 1)]
    return dict(thr=thr, up=[fl[j][0] for j in (0, 1)], down=[fl[j][1] for j in (0, 1)], coarse=coarse,
                cycles=LOOP_CYC + SAMP_WARM + n, cpu_loop=cpu_l, cpu_fine=c2), cpu_l + c2


# ----------------------------------------------------------------------------------------------------
# run T: the RTL's trim (Verilator)

def build_tb(run_dir):
    obj = run_dir / "tb_obj"
    src = [str(ROOT / "bench" / "mismatch_tb.sv")] + [str(ROOT / "rtl" / f"{m}.sv") for m in RTL]
    for f in src:
        if not Path(f).is_file():
            raise BenchError(f"missing {f}")
    cmd = ["verilator", "--binary", "--timing", "-j", "1", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "--top-module", "mismatch_tb", "--Mdir", str(obj), "-o", "tb_mismatch"] + src
    log = run_dir / "tb_build.log"
    with open(log, "w") as fh:
        rc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=run_dir).returncode
    exe = obj / "tb_mismatch"
    if rc != 0 or not exe.is_file():
        raise BenchError(f"verilator build failed (exit {rc}), see {log}")
    return exe


def run_t(exe, tag, wdir, viso, gain, thr, seed):
    data = wdir / f"{tag}_tb.txt"
    rows = [f"1 {s} {c} {viso[s][c]:.9e}" for s in range(16) for c in range(64)]
    rows += [f"2 {s} 0 {gain[s]:.9e}" for s in range(16)]
    rows += [f"3 {j} 0 {thr[j]:.9e}" for j in (0, 1)]
    rows += [f"4 0 0 {NOISE_RMS:.9e}"]
    data.write_text("\n".join(rows) + "\n")
    log = wdir / f"{tag}_tb.log"
    with open(log, "w") as fh:
        rc = subprocess.run([str(exe), f"+data={data.name}", f"+seed={seed}"], stdout=fh, stderr=subprocess.STDOUT,
                            cwd=wdir, timeout=600).returncode
    text = log.read_text(errors="replace")
    if rc != 0 or re.search(r"(?m)^(%Error|%Fatal|error:)", text):
        raise BenchError(f"{tag}: the trim testbench failed (exit {rc}), see {log}")
    trims = {int(m[1]): int(m[2]) for m in re.finditer(r"(?m)^trim (\d+) (\d+)$", text)}
    if sorted(trims) != list(range(16)):
        raise BenchError(f"{tag}: the testbench printed trims for {sorted(trims)}")

    def one(key):
        m = re.search(rf"(?m)^{key} (\d+)$", text)
        if not m:
            raise BenchError(f"{tag}: the testbench printed no '{key}' line")
        return int(m[1])
    ones = {int(m[1]): (int(m[2]), int(m[3])) for m in re.finditer(r"(?m)^ones (\d) (\d+) (\d+)$", text)}
    if sorted(ones) != [0, 1]:
        raise BenchError(f"{tag}: the testbench printed no decision counts")
    return dict(trims=[trims[s] for s in range(16)], cal_err=one("cal_err"), cause=one("cause"),
                cycles=one("ck2g_cycles"), ones=ones)


# ----------------------------------------------------------------------------------------------------
# run B: DC, exact, at the trimmed codes; the offsets at the pad

FINE_PAD_STEP = 0.05e-3    # V, the pad sweeps of the offsets
PAD_MARGIN = 0.5e-3        # V beyond the predicted crossings (and 2 % of them)


def run_b(ctx, tag, wdir, dv, cases, checks, wide=False, c_check=False):
    """cases: [(key, setting, code, lo, hi)] pad sweeps at iso = 0; checks: [(setting, code)] operating points
    at iso = 1; c_check: operating points at setting 15's R code with C codes 0 and 15 (iso = 1, DAC at its
    zero). -> ({key: (pad, vo)}, {(s, code): vo exact}, C code check (V) or None, cpu)."""
    vdd = ctx.vdd
    st = ctx.settings
    rc, cc = st.table[0]
    lines = [f"* mismatch sample {tag}: run B (written by bench/mismatch.py)"] + includes(ctx) + [DC_RELTOL]
    lines += afe_lines(ctx, code_sources(vdd, DAC_ZERO) +
                       [f"Vr{k} r{k} 0 dc {vdd if (rc >> k) & 1 else 0}" for k in range(4)] +
                       [f"Vc{k} c{k} 0 dc {vdd if (cc >> k) & 1 else 0}" for k in range(4)])
    names = [n for n, _ in ctx.design.afe_devs]
    ctl = [".control", "set wr_singlescale", "set wr_vecnames"] + alter_lines(dv, names)
    for s, code in checks:
        ctl += alter_setting(vdd, *st.table[s]) + alter_code(vdd, code) + ["op"] + LETS
        ctl += [f"echo \"viso {s} {code} $&vo\""]
    if c_check:
        for cc in (0, 15):
            ctl += alter_setting(vdd, st.table[15][0], cc) + alter_code(vdd, DAC_ZERO) + ["op"] + LETS
            ctl += [f"echo \"ccheck {cc} $&u $&vo\""]
    ctl += ["alter viso dc = 0"]
    for key, s, code, lo, hi in cases:
        step = 0.25e-3 if wide else FINE_PAD_STEP
        ctl += alter_setting(vdd, *st.table[s]) + alter_code(vdd, code)
        ctl += [f"dc vpd {lo:.6e} {hi:.6e} {step:.6e}"] + LETS + [f"wrdata {tag}_{key}.dat vo"]
    ctl += ["echo DONE", ".endc", ".end"]
    text, cpu = run_dc(lines, ctl, wdir, f"{tag}_b" + ("w" if wide else ""))
    check_alters(text, dv, names, f"{tag}_b")
    exact = {(int(m[1]), int(m[2])): float(m[3]) for m in re.finditer(r"(?m)^viso (\d+) (\d+) (\S+)", text)}
    if sorted(exact) != sorted(set(checks)):
        raise BenchError(f"{tag}_b: the operating points printed {sorted(exact)}")
    cchk = None
    if c_check:
        cc = {int(m[1]): (float(m[2]), float(m[3])) for m in re.finditer(r"(?m)^ccheck (\d+) (\S+) (\S+)", text)}
        if sorted(cc) != [0, 15]:
            raise BenchError(f"{tag}_b: the C code check printed {sorted(cc)}")
        cchk = max(abs(cc[0][0] - cc[15][0]), abs(cc[0][1] - cc[15][1]))
    sweeps = {}
    for key, s, code, lo, hi in cases:
        d = read_wrdata(wdir / f"{tag}_{key}.dat")
        pad = d[list(d)[0]]
        if abs(pad[0] - lo) > 1e-9 or abs(pad[-1] - hi) > 1e-6:
            raise BenchError(f"{tag}_b: sweep {key} ran {pad[0]:.4g}..{pad[-1]:.4g} V, not {lo:.4g}..{hi:.4g} V")
        sweeps[key] = (pad, d["vo"])
    return sweeps, exact, cchk, cpu


def crossing(pad, vo, level):
    """The pad voltage at which vo rises through level (linear between the two points round it), or None
    if it never does; crossing more than once fails."""
    above = vo > level
    ch = np.nonzero(above[1:] != above[:-1])[0]
    if len(ch) == 0:
        return None
    if len(ch) > 1 or above[0]:
        raise BenchError(f"the LA output crosses {level * 1e3:.2f} mV {len(ch)} times over a pad sweep, or falls")
    k = ch[0]
    return float(pad[k] + (level - vo[k]) / (vo[k + 1] - vo[k]) * (pad[k + 1] - pad[k]))


# ----------------------------------------------------------------------------------------------------
# one sample

class Ctx:
    pass


def sample(ctx, idx, wdir):
    """Runs A, S, T, B of sample idx (None: the zero sample). -> dict of its figures."""
    tag = "zero" if idx is None else f"s{idx:03d}"
    seed = None if idx is None else SEED0 + idx
    dv = ctx.design.draws(seed)
    st = ctx.settings
    cpu = {}
    a, cpu["a"] = run_a(ctx, tag, wdir, dv)
    F = LaTransfer(a["f_u"], a["f_v"], a["f_cm"], f"{tag}_a")
    step = (a["u48"] - a["u32"]) / (DAC_STEP_CODE - DAC_ZERO)
    # V_iso at every code and setting, and its check against the 20 exact points of run A
    viso, gain = np.zeros((16, 64)), np.zeros(16)
    for s in range(16):
        k = st.ridx(s)
        viso[s] = F(a["u32"][k] + (np.arange(64) - DAC_ZERO) * step[k])
        gain[s] = a["gain"][k] * F.slope
    err_a = max(float(np.max(np.abs(F(a["u32"]) - a["v32"]))), float(np.max(np.abs(F(a["u48"]) - a["v48"]))))
    s_res, cpu["s"] = run_s(ctx, tag, wdir, dv, F.cm_null)
    thr = s_res["thr"]
    t0 = time.time()
    t_res = run_t(ctx.tb, tag, wdir, viso, gain, thr, SEED0 - 1 if idx is None else seed)   # noise seed
    cpu["t"] = time.time() - t0
    trims = t_res["trims"]
    # run B: exact points at the trimmed codes (iso = 1), pad sweeps around the predicted crossings (iso = 0)
    cases, pred = [], {}
    for s in ROW_SETTINGS:
        k = st.ridx(s)
        for when, code in (("before", DAC_ZERO), ("after", trims[s])):
            u_code = a["u0_iso0"][k] + (code - DAC_ZERO) * step[k]
            p = [(F.inverse(thr[j]) - u_code) / a["gain"][k] for j in (0, 1)]
            lo = min(p) - PAD_MARGIN - 0.02 * max(abs(x) for x in p)
            hi = max(p) + PAD_MARGIN + 0.02 * max(abs(x) for x in p)
            lo = FINE_PAD_STEP * np.floor(lo / FINE_PAD_STEP)
            hi = FINE_PAD_STEP * np.ceil(hi / FINE_PAD_STEP)
            cases.append((f"{when}{s}", s, code, lo, hi))
            pred[(when, s)] = p
    checks = [(s, trims[s]) for s in ROW_SETTINGS]
    sweeps, exact, cchk, cpu["b"] = run_b(ctx, tag, wdir, dv, cases, checks, c_check=idx is None or idx == 0)
    err_b = max(abs(exact[(s, c)] - viso[s][c]) for s, c in checks)
    pred_err = max([abs(x - p) for (when, s), pp in pred.items() for j, p in enumerate(pp)
                    for x in [crossing(*sweeps[f"{when}{s}"], thr[j])] if x is not None], default=0.0)
    off = {}
    missed = []
    for key, s, code, lo, hi in cases:
        for j in (0, 1):
            x = crossing(*sweeps[key], thr[j])
            if x is None:
                missed.append((key, s, code))
            off[(key, j)] = x
    if missed:
        wide = [(key, s, code, -PAD_WIDE, PAD_WIDE) for key, s, code in sorted(set(missed))]
        sw2, _, _, c2 = run_b(ctx, tag, wdir, dv, wide, [], wide=True)
        cpu["b"] += c2
        for key, s, code, lo, hi in wide:
            for j in (0, 1):
                x = crossing(*sw2[key], thr[j])
                if x is None:
                    raise BenchError(f"{tag}: the LA output never crosses sampler {j}'s threshold over the pad sweep "
                                     f"+-{PAD_WIDE * 1e3:.0f} mV at setting {s}, code {code}")
                off[(key, j)] = x
    # the DAC step referred to the pad near the null (at the trimmed code), settings 0 and 15
    dstep = {}
    for s in ROW_SETTINGS:
        c = trims[s]
        c0, c1 = max(c - 1, 0), min(c + 1, 63)
        dstep[s] = (viso[s][c1] - viso[s][c0]) / (c1 - c0) / gain[s]
    return dict(tag=tag, seed=seed, thr=thr, s_res=s_res, gain=gain, step=step, trims=trims,
                cal_err=t_res["cal_err"], cause=t_res["cause"], cycles=t_res["cycles"], ones=t_res["ones"],
                off=off, dstep=dstep, viso_err=max(err_a, err_b), c_check=cchk, pred_err=pred_err,
                u0=a["u32"], cm=F.cm_null, la_slope=F.slope, cpu=cpu)


# ----------------------------------------------------------------------------------------------------
# figures, CSV, plot

def offsets(r):
    """{(when, s, j): offset V} of one sample."""
    return {(when, s, j): r["off"][(f"{when}{s}", j)] for when in ("before", "after") for s in ROW_SETTINGS for j in (0, 1)}


SAMPLER = {0: "s0deg", 1: "s180deg"}


def worst(vals):
    """(|worst|, signed worst) of a list of signed values."""
    v = max(vals, key=abs)
    return abs(v), v


def write_csv(path, res):
    head = (["sample", "seed", "thr_s0deg_mv", "thr_s180deg_mv", "thr_up_s0deg_mv", "thr_down_s0deg_mv",
             "thr_up_s180deg_mv", "thr_down_s180deg_mv"] +
            [f"off_{w}_set{s}_{SAMPLER[j]}_mv" for w in ("before", "after") for s in ROW_SETTINGS for j in (0, 1)] +
            [f"trim_{s}" for s in range(16)] + ["cal_err", "cause", "g_set0", "g_set15",
             "dac_step_set0_mv", "dac_step_set15_mv", "viso_check_mv", "ones_s0deg", "ones_s180deg", "decisions"])
    rows = [",".join(head)]
    for r in res:
        o = offsets(r)
        vals = ([r["tag"], "" if r["seed"] is None else r["seed"]] + [f"{x * 1e3:.4f}" for x in r["thr"]] +
                [f"{r['s_res'][k][j] * 1e3:.4f}" for j in (0, 1) for k in ("up", "down")] +
                [f"{o[(w, s, j)] * 1e3:.4f}" for w in ("before", "after") for s in ROW_SETTINGS for j in (0, 1)] +
                [str(t) for t in r["trims"]] + [str(r["cal_err"]), str(r["cause"]),
                 f"{r['gain'][0]:.4f}", f"{r['gain'][15]:.4f}", f"{r['dstep'][0] * 1e3:.4f}",
                 f"{r['dstep'][15] * 1e3:.4f}", f"{r['viso_err'] * 1e3:.4f}",
                 str(r["ones"][0][0]), str(r["ones"][1][0]), str(r["ones"][0][1])])
        rows.append(",".join(str(v) for v in vals))
    path.write_text("\n".join(rows) + "\n")


def plot(path, res, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=80)
    x = np.arange(len(res))
    style = {(0, 0): ("tab:blue", "o"), (0, 1): ("tab:cyan", "s"), (15, 0): ("tab:red", "^"), (15, 1): ("tab:orange", "v")}
    for (s, j), (col, mk) in style.items():
        b = [offsets(r)[("before", s, j)] * 1e3 for r in res]
        a = [offsets(r)[("after", s, j)] * 1e3 for r in res]
        ax.scatter(x, b, s=10, marker=mk, facecolors="none", edgecolors=col, linewidths=0.6)
        ax.scatter(x, a, s=10, marker=mk, color=col, label=f"setting {s}, {SAMPLER[j]}")
    ax.axhline(LIMIT_MV, color="k", lw=0.8, ls="--")
    ax.axhline(-LIMIT_MV, color="k", lw=0.8, ls="--")
    ax.set_xlabel("sample (seed 1000 + i)")
    ax.set_ylabel("offset at the pad, mV")
    ax.set_title(title, fontsize=6)
    ax.legend(fontsize=5, loc="best", framealpha=0.7, title="filled: after trim; open: before (code 32)",
              title_fontsize=5)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ----------------------------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--samples", type=int, default=100, help="mismatch samples (the row asks >= 100)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("MISMATCH_JOBS", "1")), help="parallel workers")
    ap.add_argument("--corner", default="tt", help="by hand only: the header's corner")
    ap.add_argument("--run-dir", help="by hand only: the run folder, its name ending in _run (default build/mismatch_run)")
    ap.add_argument("--png", help="plot of each sample's offsets before and after the trim")
    args = ap.parse_args(argv)
    if args.samples < 1 or args.jobs < 1:
        raise BenchError("--samples and --jobs must be positive")
    mode = "mismatch"
    if args.run_dir:
        if os.environ.get("SIGNOFF_DIR"):
            raise BenchError("--run-dir is for runs by hand; signoff gives $SIGNOFF_DIR")
        rd = Path(args.run_dir).resolve()
        if not rd.name.endswith("_run"):
            raise BenchError("--run-dir: the folder's name must end in _run")
        mode = str(rd)[:-len("_run")]           # env_setup makes ROOT/build/{mode}_run; an absolute mode is kept
    run_dir, header, netlist, vdd, corner = env_setup(mode, args.corner)
    ctx = Ctx()
    ctx.header, ctx.netlist, ctx.vdd, ctx.corner = header, netlist, vdd, corner
    ctx.design = Design(netlist)
    ctx.settings = Settings()
    print(f"# mismatch at {corner}: {len(ctx.design.devs)} MOS devices with delvtrand "
          f"({len(ctx.design.afe_devs)} in the afe, {len(ctx.design.s0_devs)} in each sampler), sigma "
          f"{SIGMA_1FIN * 1e3:.0f} mV / sqrt(nfin); R codes {ctx.settings.rcodes} ({ctx.settings.path.name}); "
          f"run folder {run_dir}", flush=True)
    cpu0 = cpu_seconds()
    ctx.tb = build_tb(run_dir)
    cpu_build = cpu_seconds() - cpu0
    spinit = (run_dir / ".spiceinit").read_text()
    if "num_threads=1" not in spinit:
        raise BenchError("the run folder's .spiceinit does not set num_threads=1")
    workers = [run_dir / f"w{k}" for k in range(args.jobs)]
    for w in workers:
        w.mkdir(exist_ok=True)
        (w / ".spiceinit").write_text(spinit)
    free = list(workers)
    lock = threading.Lock()

    def job(idx):
        with lock:
            w = free.pop()
        try:
            r = sample(ctx, idx, w)
            print(f"# {r['tag']}: thr {r['thr'][0] * 1e3:+.2f} / {r['thr'][1] * 1e3:+.2f} mV, trims 0/15 "
                  f"{r['trims'][0]}/{r['trims'][15]}, offsets after (set 0: {offsets(r)[('after', 0, 0)] * 1e3:+.2f}, "
                  f"{offsets(r)[('after', 0, 1)] * 1e3:+.2f}; set 15: {offsets(r)[('after', 15, 0)] * 1e3:+.2f}, "
                  f"{offsets(r)[('after', 15, 1)] * 1e3:+.2f}) mV, cal_err {r['cal_err']}, "
                  f"CPU-s A {r['cpu']['a']:.1f} S {r['s_res']['cpu_loop']:.1f} + {r['s_res']['cpu_fine']:.1f} "
                  f"({r['s_res']['cycles']} cycles) T {r['cpu']['t']:.2f} B {r['cpu']['b']:.1f}; crossing "
                  f"{r['pred_err'] * 1e3:.2f} mV from its prediction", flush=True)
            return r
        finally:
            with lock:
                free.append(w)

    t_start = time.time()
    zero = job(None)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        res = list(pool.map(job, range(args.samples)))

    # the zero sample: thresholds near 0, the method's own check
    z_thr = worst(zero["thr"])[0]
    z_off = worst(list(offsets(zero).values()))[0]
    print(f"# zero sample: thresholds {zero['thr'][0] * 1e3:+.3f} (0 deg), {zero['thr'][1] * 1e3:+.3f} (180 deg) mV "
          f"at the sampler input (flips up {zero['s_res']['up'][0] * 1e3:+.3f} / {zero['s_res']['up'][1] * 1e3:+.3f}, "
          f"down {zero['s_res']['down'][0] * 1e3:+.3f} / {zero['s_res']['down'][1] * 1e3:+.3f} mV), trims {zero['trims']}, "
          f"C code check {zero['c_check'] * 1e6:.4f} uV (sample 0: {res[0]['c_check'] * 1e6:.4f} uV)")
    print(f"zero_thr_mv = {z_thr * 1e3:.3f}")
    print(f"zero_offset_mv = {z_off * 1e3:.3f}")
    if z_thr > ZERO_THR_MAX:
        raise BenchError(f"the zero sample's thresholds ({z_thr * 1e3:.3f} mV) are not near 0: the method is biased")
    if zero["c_check"] > 1e-6 or res[0]["c_check"] > 1e-6:
        raise BenchError(f"the C code moves the DC operating point ({max(zero['c_check'], res[0]['c_check']) * 1e6:.3f} uV)")

    offs = [offsets(r) for r in res]
    print(f"samples = {len(res)}")
    wt = worst([o[("after", s, j)] for o in offs for s in ROW_SETTINGS for j in (0, 1)])
    wu = worst([o[("before", s, j)] for o in offs for s in ROW_SETTINGS for j in (0, 1)])
    print(f"offset_trimmed_mv = {wt[0] * 1e3:.3f}")
    print(f"offset_trimmed_signed_mv = {wt[1] * 1e3:.3f}")
    print(f"offset_untrimmed_mv = {wu[0] * 1e3:.3f}")
    print(f"offset_untrimmed_signed_mv = {wu[1] * 1e3:.3f}")
    for j in (0, 1):
        w = worst([o[("after", s, j)] for o in offs for s in ROW_SETTINGS])
        print(f"offset_trimmed_{SAMPLER[j]}_mv = {w[0] * 1e3:.3f}")
        print(f"offset_trimmed_{SAMPLER[j]}_signed_mv = {w[1] * 1e3:.3f}")
        w = worst([o[("before", s, j)] for o in offs for s in ROW_SETTINGS])
        print(f"offset_untrimmed_{SAMPLER[j]}_mv = {w[0] * 1e3:.3f}")
    for s in ROW_SETTINGS:
        w = worst([o[("after", s, j)] for o in offs for j in (0, 1)])
        print(f"offset_trimmed_set{s}_mv = {w[0] * 1e3:.3f}")
        print(f"offset_trimmed_set{s}_signed_mv = {w[1] * 1e3:.3f}")
        w = worst([o[("before", s, j)] for o in offs for j in (0, 1)])
        print(f"offset_untrimmed_set{s}_mv = {w[0] * 1e3:.3f}")
        print(f"offset_untrimmed_set{s}_signed_mv = {w[1] * 1e3:.3f}")
        sig = np.std([o[("after", s, j)] for o in offs for j in (0, 1)])
        print(f"# setting {s}: trimmed offsets {sig * 1e3:.3f} mV rms over samples and samplers")
    # the two samplers' thresholds apart (DR7), referred to the pad at setting 15
    diff15 = [abs(r["thr"][0] - r["thr"][1]) / r["gain"][15] for r in res]
    print(f"# samplers' threshold difference referred to the pad at setting 15: median {np.median(diff15) * 1e3:.2f} mV, "
          f"worst {max(diff15) * 1e3:.2f} mV")
    for s in ROW_SETTINGS:
        steps = [r["dstep"][s] for r in res]
        print(f"dac_step_set{s}_mv = {np.median(steps) * 1e3:.3f}")
        print(f"dac_step_set{s}_worst_mv = {max(steps) * 1e3:.3f}")
    rend = sum(1 for r in res for s in ROW_SETTINGS if r["trims"][s] in (0, 63))
    rend_all = sum(1 for r in res for s in range(16) if r["trims"][s] in (0, 63))
    print(f"range_end_searches = {rend}")
    print(f"range_end_searches_all16 = {rend_all}")
    print(f"cal_err_samples = {sum(1 for r in res if r['cal_err'])}")
    causes = {}
    for r in res:
        for b, nm in ((0, "cal_range"), (1, "cal_data"), (2, "trim_timeout")):
            if r["cause"] >> b & 1:
                causes[nm] = causes.get(nm, 0) + 1
    print(f"# cal_err causes: {causes or 'none'}")
    vchk = max(r["viso_err"] for r in res + [zero])
    print(f"viso_check_mv = {vchk * 1e3:.4f}")
    if vchk > VISO_CHECK_MAX:
        raise BenchError(f"V_iso composed from the LA transfer and the DAC step is {vchk * 1e3:.3f} mV off an exact "
                         f"operating point (more than {VISO_CHECK_MAX * 1e3:.2f} mV)")
    csv = run_dir / "samples.csv"
    write_csv(csv, [zero] + res)
    print(f"# every sample in {csv}; wall {time.time() - t_start:.0f} s with {args.jobs} workers")
    runs = {k: sum(r["cpu"][k] for r in [zero] + res) for k in ("a", "s", "b")}
    s_loop = sum(r["s_res"]["cpu_loop"] for r in [zero] + res)
    print(f"# CPU-s over the {len(res) + 1} samples: run A {runs['a']:.0f}, S {runs['s']:.0f} "
          f"(coarse loops {s_loop:.0f}, fine staircases {runs['s'] - s_loop:.0f}), B {runs['b']:.0f} (ngspice); "
          f"the trims {sum(r['cpu']['t'] for r in [zero] + res):.0f} s of wall; the Verilator build {cpu_build:.0f}")
    if args.png:
        import textwrap
        made = time.strftime("%Y-%m-%d %H:%M")
        cmd = textwrap.fill(f"made by: python3 bench/mismatch.py {' '.join(sys.argv[1:])}", 100)
        title = (f"eurus-span mismatch, {corner}, {len(res)} samples: offset at the pad, settings 0 and 15\n"
                 f"{cmd}\n{made}")
        plot(Path(args.png), res, title)
        print(f"# plot {args.png}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
    finally:
        # a failed run's time too: bench/cpu_report.py reads these two lines from every run
        print_times()
