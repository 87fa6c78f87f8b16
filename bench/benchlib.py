#!/usr/bin/env python3
"""eurus-span: the benches' shared Python (no simulation of its own).

What every bench script needs and none owns: the PRBS7 generator and the bit comparison, the waveform
helpers (crossings, the folded eye, alignment), the run folder and corner header, the ngspice runner with
its log checks, the wrdata reader, and the bench world's constants written once (the capture edge of ck2g)
or read from the one place they are written (the bench clocks' levels and frequency, and so the bit time,
from the .param lines of bench/clocks.sp). The lane and model script (model/run.py), the sweep
(bench/sweep.py), the slice and channel checks import it; it imports none of them.
"""
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # numpy's BLAS on one thread: a bench process takes one core
import re
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["rx_term", "rx_iso", "ctle_stage", "la_gain", "la_out", "os_dac", "sampler", "ckrx", "pi", "cml_lim",
          "c2mos", "tspc_div2", "demux14", "bias"]
BASE_CLOCKS_SP = ROOT / "bench" / "clocks.sp"   # the bench quadrature clocks, written once (decks include it)
# The line rate, chosen once per process before this module is imported: the environment's EURUS_RATE
# ("16g", the default, or "20g" for the 20 Gb/s stretch; model/run.py sets it from its mode) picks the
# bench clock file, and the clock frequency FCLK and the bit time UI below follow from that file's
# clk_freq. The 10 GHz file holds the same levels as bench/clocks.sp (checked below, where FCLK is read).
CLOCK_FILES = {"16g": "clocks.sp", "20g": "clocks_10g.sp"}   # line rate -> bench clock file in bench/
RATE = os.environ.get("EURUS_RATE") or "16g"
PRBS_SEED = 0x7F            # fixed seed of the PRBS7 generator
# The capture edge of ck2g, written once: d[7:0] are read on the rising edge of ck2g, mid-way between the
# falling edges that launch them (netlist/slice.sp describes the circuit). The lane fails if the d changes
# lie nearer this edge than the other.
CAPTURE_EDGE = "rise"

# ngspice log lines that void a run (as signoff reads them), and the abort at exit code 0
BAD_LOG = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|aborted|"
                     r"interrupted due to error|[Tt]imestep too small|no such command|is not a valid .* line, ignored|"
                     r"^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                     r"[Ss]ingular matrix|no such vector",
                     re.M)

class BenchError(Exception):
    pass


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15}


def spice_number(text):
    """A plain SPICE number with an optional scale suffix (0.55, 8g, 125p, 1.5meg); anything else fails."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not m:
        raise BenchError(f"not a plain SPICE number: {text!r}")
    return float(m[1]) * SPICE_SCALE.get(m[2] or "", 1.0)


def bench_clocks(path=None):
    """The bench clocks' .param values from bench/clocks.sp (by default the clock file of this process's
    rate, CLOCKS_SP): {'clk_vcm': V, 'clk_amp': V, 'clk_freq': Hz}.
    Each must stand once, as a plain number on a .param line; else BenchError."""
    path = Path(path or CLOCKS_SP)
    if not path.is_file():
        raise BenchError(f"no bench clock file {path}")
    found = {}
    for line in path.read_text().splitlines():
        m = re.match(r"(?i)^\s*\.param\s+(.*)$", line)
        if not m:
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", m[1]):
            key = name.lower()
            if key in found:
                raise BenchError(f"{path.name}: .param {key} stands twice")
            found[key] = spice_number(value)
    want = ("clk_vcm", "clk_amp", "clk_freq")
    missing = [k for k in want if k not in found]
    if missing:
        raise BenchError(f"{path.name}: no .param line for {', '.join(missing)}")
    return {k: found[k] for k in want}


def rate_clocks(rate):
    """The bench clock file of a line rate (CLOCK_FILES) and its .param values; a file other than
    bench/clocks.sp must hold the same levels (clk_vcm, clk_amp) and a clk_freq of half the line rate."""
    if rate not in CLOCK_FILES:
        raise BenchError(f"EURUS_RATE={rate!r} is none of {sorted(CLOCK_FILES)}")
    path = ROOT / "bench" / CLOCK_FILES[rate]
    clk = bench_clocks(path)
    if path != BASE_CLOCKS_SP:
        base = bench_clocks(BASE_CLOCKS_SP)
        for key in ("clk_vcm", "clk_amp"):
            if abs(clk[key] - base[key]) > 1e-12:
                raise BenchError(f"{path.name}: {key} = {clk[key]:g}, not {BASE_CLOCKS_SP.name}'s {base[key]:g}")
    want = float(rate.rstrip("g")) * 1e9 / 2
    if abs(clk["clk_freq"] - want) > 1e-6 * want:
        raise BenchError(f"{path.name}: clk_freq = {clk['clk_freq']:g} Hz, not half of {rate}b/s")
    return path, clk


CLOCKS_SP, _clk = rate_clocks(RATE)   # from here on, the clock file of this process's rate
FCLK = _clk["clk_freq"]               # half-rate clock, from the rate's clock file
UI = 1.0 / (2.0 * FCLK)              # one bit: 62.5 ps at 8 GHz (16 Gb/s), 50 ps at 10 GHz (20 Gb/s)



# ----------------------------------------------------------------------------------------------------
# PRBS7 and the bit comparison (imported by tests/test_compare.py; no simulation here)

def prbs7(n, seed=PRBS_SEED):
    """n bits of PRBS7 (x^7 + x^6 + 1), Fibonacci LFSR from a fixed non-zero seed."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be non-zero")
    out = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        out.append((state >> 6) & 1)
        state = ((state << 1) | bit) & 0x7F
    return np.array(out, dtype=np.int8)


def unpack_words(words):
    """Words of 8 bits as read at d0..d7 (one row a word, column k = d_k) -> the serial stream.
    d0 is the earliest bit of a word (the one written order, netlist/slice.sp); nothing is reordered."""
    words = np.asarray(words, dtype=np.int8)
    return words.reshape(-1)


def compare_bits(rx, tx, first=0, min_bits=127):
    """Compare the received stream rx with the sent bits tx, searching over latency only.

    rx[j] is taken to be tx[j - L] for one latency L (any integer); only rx bits whose sent index
    j - L lies in [first, len(tx)) are compared. A latency locks when under 5 % of its bits are in error;
    of the locked latencies the one that compares the most bits wins (so a shorter window can never hide
    an error), else the lowest error rate. Returns dict(errors, bits, latency, locked).
    The order of bits is never searched."""
    rx = np.asarray(rx, dtype=np.int8)
    tx = np.asarray(tx, dtype=np.int8)
    best = None
    for lat in range(-len(tx), len(rx)):
        j0 = max(0, first + lat)
        j1 = min(len(rx), len(tx) + lat)
        n = j1 - j0
        if n < min_bits:
            continue
        err = int(np.count_nonzero(rx[j0:j1] != tx[j0 - lat:j1 - lat]))
        locked = err < 0.05 * n
        key = (0, -n, err) if locked else (1, err / n, -n)
        if best is None or key < best[0]:
            best = (key, err, n, lat)
    if best is None:
        return dict(errors=None, bits=0, latency=None, locked=False)
    key, err, n, lat = best
    return dict(errors=err, bits=n, latency=lat, locked=key[0] == 0)



# ----------------------------------------------------------------------------------------------------
# waveform helpers

def crossings(t, v, level, rising=None):
    """Times where v crosses level (linear interpolation); rising True/False/None for both."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else
                     (s[:-1] >= 0) & (s[1:] < 0) if rising is False else
                     np.signbit(s[:-1]) != np.signbit(s[1:]))[0]
    f = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + f * (t[idx + 1] - t[idx])


def eye_of(t, v, bits, t0, first, last, step=0.25e-12):
    """Folded eye of v (differential) for sent bits[first:last], bit k centred near t0 + (k + 0.5) UI.
    Returns dict(height, width, centre) where centre is the absolute time of bit 0's eye centre;
    height is the vertical opening at the centre phase, width the horizontal opening at 0 V (UI)."""
    k = np.arange(first, last)
    b = bits[first:last].astype(bool)
    phases = np.arange(-0.5 * UI, 0.5 * UI, step)
    up = np.empty(len(phases))
    lo = np.empty(len(phases))
    for i, ph in enumerate(phases):
        val = np.interp(t0 + (k + 0.5) * UI + ph, t, v)
        up[i] = val[b].min()
        lo[i] = val[~b].max()
    height = up - lo
    ok = (up > 0) & (lo < 0)
    # longest run of open phases at 0 V
    best_len, best_start, run, start = 0, None, 0, 0
    for i, o in enumerate(ok):
        if o:
            if run == 0:
                start = i
            run += 1
            if run > best_len:
                best_len, best_start = run, start
        else:
            run = 0
    if best_len:
        ic = best_start + (best_len - 1) // 2
        width = best_len * step / UI
    else:
        ic = int(np.argmax(height))
        width = 0.0
    return dict(height=float(height[ic]), width=float(width), centre=float(t0 + 0.5 * UI + phases[ic]),
                phases=phases, up=up, lo=lo, touches=bool(best_len and (best_start == 0 or best_start + best_len == len(ok))))


def align(t, v, bits, t_lo, t_hi, step=0.5e-12):
    """Delay t0 (in [t_lo, t_hi]) that best correlates v at bit centres t0 + (k + 0.5) UI with bits."""
    s = 2.0 * bits - 1.0
    k = np.arange(len(bits))
    cand = np.arange(t_lo, t_hi, step)
    score = [np.dot(np.interp(c + (k + 0.5) * UI, t, v), s) for c in cand]
    return float(cand[int(np.argmax(score))])



CORNERS = {"tt": ("TT", 25, 0.70, 1.0, 1.0), "ss": ("SS", 105, 0.665, 1.2, 1.2), "ff": ("FF", 0, 0.735, 0.8, 0.8)}

def env_setup(mode, corner_default="tt", wire_default=1):
    """Run folder, header, cells netlist, vdd and corner: signoff's ($SIGNOFF_DIR, $SIGNOFF_HEADER,
    $SIGNOFF_NETLIST, $SIGNOFF_CORNER, $SIGNOFF_VDD), or, by hand with none of them set, a header of the
    same form for --corner (and wire_default as its wire load) written into the run folder and the cells
    of build/cells/ (`make netlists`)."""
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or (ROOT / "build" / f"{mode}_run")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    corner = os.environ.get("SIGNOFF_CORNER") or corner_default
    if not header and not netlist and not os.environ.get("SIGNOFF_DIR"):
        proc, temp, vdd, rs, cs = CORNERS[corner]
        header = run_dir / "header.spice"
        header.write_text(f"* {corner}, written by model/run.py as signoff writes its header\n"
                          f".include {pdk}/asap7/models/ngspice/7nm_{proc}.pm\n.option seed=1\n.temp {temp}\n"
                          f".param vdd={vdd}\n.param rscale={rs}\n.param cscale={cs}\n.param wire={wire_default}\n")
        cells = [ROOT / "build" / "cells" / f"{c}.spice" for c in LEAVES]
        have = [c for c in cells if c.is_file()]
        netlist = run_dir / "cells.spice"
        netlist.write_text("".join(c.read_text() for c in have))
        print(f"# own header for {corner} and the {len(have)} cells of build/cells (no signoff environment)")
    if not header or not Path(header).is_file():
        raise BenchError("SIGNOFF_HEADER is not set or is no file")
    if not netlist or not Path(netlist).is_file():
        raise BenchError("SIGNOFF_NETLIST is not set or is no file")
    vdd = float(os.environ.get("SIGNOFF_VDD") or re.search(r"(?im)^\.param\s+vdd\s*=\s*([\d.]+)", Path(header).read_text())[1])
    (run_dir / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return run_dir, Path(header).resolve(), Path(netlist).resolve(), vdd, corner



REFERENCE_VALUE = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")


def simulated_time(log):
    """The last simulated time ngspice has written into its log ("Reference value : T", its transient's
    progress line), or None."""
    try:
        with open(log, "rb") as fh:
            fh.seek(max(0, fh.seek(0, 2) - 4096))
            hits = REFERENCE_VALUE.findall(fh.read())
    except OSError:
        return None
    try:
        return float(hits[-1]) if hits else None
    except ValueError:
        return None


def run_ngspice(deck, run_dir, name, tstop=None, timeout=3600, progress=None, every=30.0):
    """Run one deck in run_dir; fail on any error, abort, a time-out, or a control script that did not
    reach its end. With progress, call it every `every` seconds with the transient's simulated time so far
    (simulated_time(), None before the transient starts). Returns (log text, CPU seconds of the ngspice
    child). ngspice's standard output goes to
    NAME.log and its standard error (the op's notes, warnings) to NAME.err, and the text returned is the
    one then the other: written into one file the two streams interleaved inside a line (a source
    stepping note in the middle of an echoed figure, in the mismatch bench's repeated operating points)."""
    (run_dir / f"{name}.sp").write_text(deck)
    log = run_dir / f"{name}.log"
    err = run_dir / f"{name}.err"
    with open(log, "w") as fh, open(err, "w") as fe:
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run_dir, stdout=fh, stderr=fe)
        t0 = time.time()
        t_said = t0
        while True:
            pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
            if pid:
                break
            if progress and time.time() - t_said >= every:
                t_said = time.time()
                progress(simulated_time(log))
            if time.time() - t0 > timeout:
                proc.kill()
                os.wait4(proc.pid, 0)
                raise BenchError(f"ngspice on {name} timed out after {timeout} s")
            time.sleep(0.05)
    returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace") + "\n" + err.read_text(errors="replace")
    bad = [m.group(0).strip() for m in BAD_LOG.finditer(text)]
    bad = [b for b in bad if b]
    if returncode != 0 or bad:
        lines = [ln for ln in text.splitlines() if BAD_LOG.search(ln)][:5]
        raise BenchError(f"ngspice failed on {name} (exit {returncode}): {' | '.join(lines) or 'see ' + str(log)}")
    if "DONE" not in text:
        raise BenchError(f"ngspice on {name} did not reach the end of its control script (see {log})")
    return text, cpu


def read_wrdata(path):
    """wrdata with wr_singlescale and wr_vecnames: a header of names, then columns."""
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}


def read_deck_params(path, keys):
    """A deck's parameter file (lines 'name value', written by its .control) as {name: float}; a missing
    file or key, or a run that stopped before its tstop (key tend), raises BenchError."""
    par = {}
    try:
        with open(path) as fh:
            for line in fh:
                f = line.split()
                if len(f) == 2:
                    par[f[0]] = float(f[1])
    except OSError as e:
        raise BenchError(f"no parameter file: {e}")
    for key in keys:
        if key not in par:
            raise BenchError(f"parameter {key} missing from {os.path.basename(path)}")
    if "tend" in par and "tstop" in par and par["tend"] < par["tstop"] - 1e-12:
        raise BenchError("the simulation stopped short at %.3f ns of %.3f ns" % (par["tend"] * 1e9, par["tstop"] * 1e9))
    return par


def boost_table(path=None):
    """setting -> (rcode, ccode) from netlist/boost_table.txt: lines of integers 'setting rcode ccode'
    (comments after '#'); codes may be written as integers or as 4-bit binary strings (b3..b0)."""
    path = Path(path) if path else ROOT / "netlist" / "boost_table.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    table = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].replace(",", " ").split()
        if len(words) < 3 or not words[0].isdigit():
            continue
        def code(w):
            w = w.lower().removeprefix("0b")
            if len(w) == 4 and set(w) <= {"0", "1"}:
                return int(w, 2)
            return int(w)
        table[int(words[0])] = (code(words[1]), code(words[2]))
    if not table:
        raise BenchError(f"{path} holds no 'setting rcode ccode' line")
    return table, path


PI_LINES = [f"t{j}" for j in range(16)] + ["ni", "nq"]   # the PI cell's code lines, in its port order


def pi_lines(code):
    """The PI's 18 code lines for code 0..63 as {name: 0 or 1}, the logic's decode (rtl/, the architecture's
    pi row): quadrant q = code[5:4], step k = code[3:0]; t_j = (j < k) xor q[0] (1: unit j to the Q pair),
    ni = q[1] xor q[0] (the I pair's sign negative), nq = q[1] (the Q pair's sign negative)."""
    if not 0 <= code <= 63:
        raise BenchError(f"PI code {code} outside 0..63")
    q1, q0, k = code >> 5 & 1, code >> 4 & 1, code & 15
    lines = {f"t{j}": int(j < k) ^ q0 for j in range(16)}
    lines.update(ni=q1 ^ q0, nq=q1)
    return lines


_START = time.monotonic()   # this process's start, near enough: every bench imports benchlib first


def wall_seconds():
    """Wall time since this bench process imported benchlib, in seconds: what a command bench prints as
    `wall_s` beside its `cpu_s` (bench/cpu_report.py)."""
    return time.monotonic() - _START


def cpu_seconds():
    """CPU time (user + system) of this process and of every child it has waited for (ngspice,
    Verilator, the model), in seconds: what a command bench prints as `cpu_s` (bench/cpu_report.py)."""
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def print_times():
    """`wall_s` and `cpu_s` as a command bench prints them; a failing run prints them too, before it
    exits non-zero, so that bench/cpu_report.py counts what every run cost."""
    print(f"wall_s = {wall_seconds():.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


# ----------------------------------------------------------------------------------------------------
# the bench world's deck pieces: far-end levels, supplies, bench clocks (the lane, the block runs, the sweep)

# The far end (architecture, "The bench world"): an ideal differential source, 400 mVppd open circuit.
VSRC_OD = 0.4               # far end, open-circuit differential peak-to-peak
EDGE = 25e-12               # linear ramp 0-100 %: 20-80 % in 15 ps


REFERENCE_SP = ROOT / "bench" / "reference.sp"   # the bench reference voltage into bias, written once


def reference_source():
    """The bench reference voltage into the bias cell's vref: bench/reference.sp included whole (one ideal
    source on net vref, which several bias cells in one deck may share: vref is a gate)."""
    return [f"* the bench reference voltage into bias, as {REFERENCE_SP.relative_to(ROOT)} writes it",
            f".include {REFERENCE_SP}"]


def supplies():
    """The supply, the bench reference voltage, and what the operating point needs. The dividers' and
    the retiming latches' dynamic nodes have no DC path, and the clock path holds ck at mid-rail at DC,
    where the TSPC loops have no well-posed state: at full vdd gmin and source stepping and the transient
    op all fail (at tt with 1 Gohm shunts alone it converged; at ss it did not). So:
    .option rshunt=1e8, a 100 Mohm shunt on every node (7 nA at 0.7 V: below a thousandth of any bias
    current, and a time constant of 0.1 ms or more on every dynamic node, against 125 ps of holding);
    and .ic on the clock nets, which holds ck low, ckb high and the dividers' outputs at a definite state
    while the operating point is found and releases them at t = 0 (no uic: every other node starts from
    the operating point). Converged so at tt, ss, ss with doubled wire loads, and ff. The supply is not
    ramped: a ramp leaves the 100 nF coupling caps and the bias filter (tens of ns) far from their state.
    The bench reference (reference_source()) sets the operating point's method: source stepping, for the
    bias cell's loop (bench/reference.sp says why)."""
    return (["* supply; 100 Mohm shunts for the operating point of the dynamic nodes", "Vvdd vdd 0 {vdd}"] +
            reference_source() + [".option rshunt=1e8"])


def clock_levels():
    """The bench clock levels as bench/clocks.sp writes them, its .param values read by benchlib (the one
    place they are written): (the sources' DC level V, each source's open-circuit peak-to-peak V, that
    file). Each source sits behind 50 ohm, so at the terminated pins the swing is half of it."""
    clk = bench_clocks()
    return clk["clk_vcm"], 2 * clk["clk_amp"], str(CLOCKS_SP.relative_to(ROOT))


def clock_sources(vcm, vpp):
    """The deck's bench quadrature clocks: bench/clocks.sp included whole (its four sines start at t = 0, so
    the operating point is a clock level). vcm and vpp, from clock_levels(), must be the file's own."""
    clk = bench_clocks()
    if abs(vcm - clk["clk_vcm"]) > 1e-9 or abs(vpp - 2 * clk["clk_amp"]) > 1e-9:
        raise BenchError(f"clock levels {vcm} V cm, {vpp} V pp are not those of {CLOCKS_SP.name}")
    return [f"* bench quadrature clocks, {FCLK / 1e9:g} GHz sines, as {CLOCKS_SP.relative_to(ROOT)} writes them",
            f".include {CLOCKS_SP}"]
