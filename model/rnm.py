#!/usr/bin/env python3
"""eurus-span: the real-number model's runner (Verilator).

    python3 model/rnm.py --params FILE --run-dir DIR [--cases a,b,...] [--png FILE]
    from rnm import run_model; res = run_model(params_path, run_dir)

Builds the model (model/*.sv around rtl/rx_logic.sv, unchanged) with Verilator in DIR/obj (no cache
outside DIR; verilator and make at -j 1: a bench gets one core), runs the training cases below (one at
a time; a caller that runs several parameter files gives run_model the binary it built once), reads each
case's results as the bench top prints them (the trained codes come through rx_logic's register port),
and works out the figures. Every case runs with the model's noise (the pad's 2 mV through each
setting's response, fe_noise, and la_noise, at the decision node: the LA input through the LA's
normalised taps), 0.5 ps rms RJ on each decision instant,
and opposite sampler offsets: +18.0 mV on the 0-degree sampler and -18.0 mV on the 180-degree one at
the sampler input (about twice 3 sigma of the half-difference of the two samplers' thresholds in the
mismatch run at its worst corner; second review case 1, R3-3). The noise stays on
while iso = 1 (the trim votes on noisy decisions); --iso-blocks-pad-noise leaves only la_noise then.

Cases (channel, pattern, far end, input offset at the pad):
  a        long,  PRBS7,  idle 10 us then data   (second review case 1); bathtub and waveforms here
  b        long,  PRBS7,  data from reset        (second review case 4)
  c        short, PRBS7,  idle 10 us then data
  d        short, PRBS7,  data from reset
  e_long   long,  PRBS31, data from reset        (DR1: trim codes within 1 LSB of case a's; a's seed)
  e_short  short, PRBS31, data from reset        (DR1: trim codes within 1 LSB of case c's; c's seed)
  f_long, f_short   trim_within: idle 10 us, an offset at the pad of 95 % of the weakest setting's range
  g_long, g_short   trim_beyond: the same at 105 %
  The weakest setting is the one of highest DC gain (setting 0 when fe_gdc falls with the setting; the
  runner prints which); its range is the smaller side of dac_v about dac_v[32] over its fe_gdc; the
  offset takes the sign that needs that side (R3-4).

Figures: train_time_long_us, train_time_short_us (the worst of that channel's cases a..f; a case that
did not reach done gives none and fails), trim_flag_within (1 if any of a..f raised cal_err),
trim_flag_beyond (1 if both g cases raised cal_err), prbs31_trim_max_diff (largest |trim code
difference| of e against a / c, LSB), timing_margin_ui (bathtub of case a: the distance from each
sampler's trained instant to the nearer phase where BER reaches 1e-12, the smaller of the two),
assertion_failures (the sum over every case; a case that did not finish counts one).

The bathtub (case a, at its trained codes) is computed inside the model (lane_model.bathtub): every
bit of four PRBS7 periods, each bit's noise-free value at the decision node (the LA input through the
LA's normalised taps, before limiting) at the sampling phase, BER = mean of Q(v sign / sigma), sigma^2 = fe_noise^2 + la_noise^2 + (slope x 0.5 ps)^2,
Q from the C library's erfc (through DPI), phases of 0.1 ps over +-1 UI. It is written as data
(bathtub_long.txt: phase_ps ber_0deg ber_180deg) for a PNG. The waveforms for the eye comparison
(model_wave_long.txt: t, LA input node, decision node, sampler input; model_inst_long.txt: the sampling
instants) are written at the same codes over the lane bench's PRBS7 bits (seed 0x7F, bit 0's edge at
t = 0, as many bits as model/run.py's PATTERN_BITS).
"""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
RTL = ["prbs_gen", "capture", "deser", "prbs_chk", "seq", "regs", "pi_lines", "cdr", "rx_logic"]
MODEL = ["far_end", "channel", "frontend", "la", "os_dac", "sampler", "pi", "demux", "lane_model", "tb_top"]
SAMPLER_OFF_MV = 18.0       # opposite signs, at the sampler input: the half-difference of the two samplers'
                            # thresholds, the part of their offsets one trim cannot remove, at about twice
                            # its 3 sigma at the worst corner (the mismatch bench at ss: 2.93 mV sigma over
                            # 100 samples, the worst 9.1 mV)
IDLE_US = 10.0              # the far end's idle window in the idle cases
WITHIN, BEYOND = 0.95, 1.05
BER_WALL = 1e-12
CASE_TIMEOUT_S = 300        # wall seconds a case may take before it counts as not finished
CASE_NAMES = ["a", "b", "c", "d", "e_long", "e_short", "f_long", "f_short", "g_long", "g_short"]


class ModelError(Exception):
    pass


def read_params(path):
    """name -> list of floats, as the model reads the file."""
    out = {}
    for ln, line in enumerate(Path(path).read_text().splitlines(), 1):
        tok = line.split()
        if not tok or tok[0].startswith("#"):
            continue
        try:
            n = int(tok[1])
            vals = [float(x) for x in tok[2:]]
        except (IndexError, ValueError) as e:
            raise ModelError(f"{path}:{ln}: unparsed line ({e})")
        if len(vals) != n:
            raise ModelError(f"{path}:{ln}: {tok[0]} has {len(vals)} values, count {n}")
        out[tok[0]] = vals
    return out


def trim_range(params):
    """The weakest setting's trim range referred to the pad (V), the sign of the offset that needs it,
    and that setting. The weakest setting is the one of highest DC gain (architecture, "Budgets": the
    DAC's range at the weakest, highest-DC-gain setting); the brief names setting 0, which it is when
    fe_gdc falls with the setting. The range is the smaller side of dac_v about dac_v[32]."""
    dac = params["dac_v"]
    gdc = params["fe_gdc"]
    s = max(range(len(gdc)), key=lambda k: gdc[k])
    up = dac[63] - dac[32]          # the DAC can add this much (cancels a negative offset)
    down = dac[32] - dac[0]         # and take this much away (cancels a positive offset)
    if up <= down:
        return up / gdc[s], -1.0, s
    return down / gdc[s], +1.0, s


def pattern_bits():
    m = re.search(r"^PATTERN_BITS\s*=\s*(\d+)", (HERE / "run.py").read_text(), re.M)
    if not m:
        raise ModelError("model/run.py has no PATTERN_BITS line (the lane bench's bit count)")
    return int(m.group(1))


def cases(params):
    rng, sign, sw = trim_range(params)
    base = dict(prbs31=False, idle=IDLE_US, off_mv=0.0)
    c = {
        "a": dict(base, channel="long", seed=11),
        "b": dict(base, channel="long", idle=0.0, seed=12),
        "c": dict(base, channel="short", seed=13),
        "d": dict(base, channel="short", idle=0.0, seed=14),
        # e takes a's / c's seed: during the trim (iso = 1) the decisions then draw the same noise, so any
        # difference in the trim codes is the data's own effect (none while the isolation is ideal)
        "e_long": dict(base, channel="long", idle=0.0, prbs31=True, seed=11),
        "e_short": dict(base, channel="short", idle=0.0, prbs31=True, seed=13),
        "f_long": dict(base, channel="long", off_mv=sign * WITHIN * rng * 1e3, seed=17),
        "f_short": dict(base, channel="short", off_mv=sign * WITHIN * rng * 1e3, seed=18),
        "g_long": dict(base, channel="long", off_mv=sign * BEYOND * rng * 1e3, seed=19),
        "g_short": dict(base, channel="short", off_mv=sign * BEYOND * rng * 1e3, seed=20),
    }
    return c, rng, sw


def build(run_dir, log):
    """Verilator build in run_dir/obj. Returns the binary's path."""
    if not shutil.which("verilator"):
        raise ModelError("verilator not found")
    obj = run_dir / "obj"
    if obj.exists():
        shutil.rmtree(obj)
    srcs = [HERE / "rnm_pkg.sv"] + [ROOT / "rtl" / f"{n}.sv" for n in RTL] + [HERE / f"{n}.sv" for n in MODEL]
    missing = [str(s) for s in srcs if not s.exists()]
    if missing:
        raise ModelError(f"missing sources: {missing}")
    env = dict(os.environ, CCACHE_DISABLE="1", OBJCACHE="")
    cmd = ["verilator", "-j", "1", "--cc", "--exe", "--main", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "--unroll-count", "4", "--top-module", "tb_top", "-Mdir", str(obj)] + [str(s) for s in srcs]
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, cwd=run_dir)
        if r.returncode:
            raise ModelError(f"verilator failed (exit {r.returncode}), see {log}")
        r = subprocess.run(["make", "-j1", "-s", "-C", str(obj), "-f", "Vtb_top.mk", "OPT_FAST=-O2",
                            "OPT_SLOW=-O1", "OPT_GLOBAL=-O1"], stdout=f, stderr=subprocess.STDOUT, env=env)
        if r.returncode:
            raise ModelError(f"C++ build failed (exit {r.returncode}), see {log}")
    exe = obj / "Vtb_top"
    if not exe.exists():
        raise ModelError("no model binary after the build")
    return exe


def case_args(name, c, params_path, run_dir, nbits, iso_quiet=False, wave_case="a"):
    a = ["+iso_blocks_pad_noise"] if iso_quiet else []
    a += [f"+params={params_path}", f"+channel={c['channel']}", f"+idle_us={c['idle']}",
         f"+samp0_off_mv={SAMPLER_OFF_MV}", f"+samp1_off_mv={-SAMPLER_OFF_MV}", f"+in_off_mv={c['off_mv']:.6f}",
         f"+seed={c['seed']}", f"+case={name}", "+tmax_us=250"]
    if c["prbs31"]:
        a.append("+prbs31")
    if name == "a":
        a.append(f"+bathtub={run_dir / 'bathtub_long.txt'}")
    if name == wave_case:           # a's (long) by default; afe_short asks for c's (short)
        ch = c["channel"]
        a += [f"+wave={run_dir / f'model_wave_{ch}.txt'}", f"+inst={run_dir / f'model_inst_{ch}.txt'}",
              f"+wave_bits={nbits}"]
    return a


def parse_case(text):
    res, scan, trims, runs = {}, {}, {}, {}
    for line in text.splitlines():
        m = re.match(r"RESULT (\S+) = (.*)$", line)
        if not m:
            continue
        k, v = m.group(1), m.group(2).strip()
        if k.startswith("trim_"):
            trims[int(k[5:])] = int(v)
        elif k.startswith("run_"):
            ln, st = v.split()
            runs[int(k[4:])] = (int(ln), int(st))
        elif k.startswith("scan_"):
            scan[int(k[5:])] = None if v.startswith("none") else int(v, 16)
        elif k in ("case", "cause", "trained_run"):
            res[k] = v
        elif k == "decisions":
            res[k] = [int(x) for x in v.split()]
        else:
            res[k] = float(v) if ("." in v or "e" in v) else int(v)
    res["trims"] = [trims.get(i) for i in range(16)]
    res["runs"] = [runs.get(i) for i in range(16)]
    res["scan"] = [scan.get(i) for i in range(16)]
    res["assertion_lines"] = [l for l in text.splitlines() if l.startswith("ASSERTION FAILED")][:10]
    return res


def read_bathtub(path):
    """The bathtub file's curves: (phase_ps, ber_0deg, ber_180deg) as lists."""
    ph, b0, b1 = [], [], []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        p, x, y = line.split()
        ph.append(float(p)); b0.append(float(x)); b1.append(float(y))
    if not ph:
        raise ModelError(f"{path}: no bathtub points")
    return ph, b0, b1


def margin_from_bathtub(path, ui):
    """timing margin (UI, of ui seconds: the parameter file's, 62.5 ps at 16 Gb/s) per sampler from the
    bathtub file: distance from phase 0 to the nearer phase where BER >= 1e-12 (0 if the trained instant
    itself is at or above it)."""
    ph, b0, b1 = read_bathtub(path)
    i0 = min(range(len(ph)), key=lambda i: abs(ph[i]))
    out = []
    for ber in (b0, b1):
        if not all(math.isfinite(b) for b in ber):
            raise ModelError(f"{path}: non-finite BER")
        if ber[i0] >= BER_WALL:
            out.append(0.0)
            continue
        left = next((ph[i] for i in range(i0, -1, -1) if ber[i] >= BER_WALL), None)
        right = next((ph[i] for i in range(i0, len(ph)) if ber[i] >= BER_WALL), None)
        if left is None or right is None:
            raise ModelError(f"{path}: no 1e-12 wall within +-1 UI")
        out.append(min(abs(left), abs(right)) * 1e-12 / ui)
    return out, (ph, b0, b1)


def run_model(params_path, run_dir, case_list=None, jobs=1, verbose=True, iso_quiet=False, wave_case="a", exe=None):
    """Build the model (or take exe, a binary build() made: the build reads no parameter file), run the
    cases, return a dict of figures and per-case results."""
    t_wall = time.time()
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    params_path = Path(params_path).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    params = read_params(params_path)
    for need in ("dac_v", "fe_gdc", "ui"):
        if need not in params:
            raise ModelError(f"{params_path}: no {need}")
    nbits = pattern_bits()
    cdefs, rng, sw = cases(params)
    names = case_list or CASE_NAMES
    bad = [n for n in names if n not in cdefs]
    if bad:
        raise ModelError(f"unknown cases {bad}")
    say = print if verbose else (lambda *a, **k: None)
    say(f"rnm: params {params_path}")
    say(f"rnm: the weakest setting (highest fe_gdc) is {sw}; its trim range at the pad {rng * 1e3:.3f} mV; trim_within offset "
        f"{cdefs['f_long']['off_mv']:+.3f} mV, trim_beyond {cdefs['g_long']['off_mv']:+.3f} mV; "
        f"sampler offsets +-{SAMPLER_OFF_MV} mV at the sampler input")
    if exe is None:
        exe = build(run_dir, run_dir / "build_log.txt")
        cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        say(f"rnm: built in {cpu1.ru_utime + cpu1.ru_stime - cpu0.ru_utime - cpu0.ru_stime:.1f} CPU-s")
    else:
        say(f"rnm: the model built before, {exe}")

    # run the cases, `jobs` at a time
    results, pending, running = {}, list(names), []
    while pending or running:
        while pending and len(running) < jobs:
            n = pending.pop(0)
            out = open(run_dir / f"case_{n}.txt", "w")
            p = subprocess.Popen([str(exe)] + case_args(n, cdefs[n], params_path, run_dir, nbits, iso_quiet, wave_case),
                                 stdout=out, stderr=subprocess.STDOUT, cwd=run_dir)
            running.append((n, p, out, time.time()))
        time.sleep(0.05)
        for item in list(running):
            n, p, out, t0 = item
            rc = p.poll()
            if rc is None and time.time() - t0 > CASE_TIMEOUT_S:
                p.kill()
                rc = p.wait()
                rc = rc if rc else -9
            if rc is None:
                continue
            out.close()
            running.remove(item)
            text = (run_dir / f"case_{n}.txt").read_text()
            r = parse_case(text)
            r["exit"] = rc
            r["cfg"] = cdefs[n]
            if rc != 0 or "assertion_failures" not in r:
                r["finished"] = 0
            results[n] = r
            say(f"rnm: case {n:8s} {cdefs[n]['channel']:5s} "
                f"{'PRBS31' if cdefs[n]['prbs31'] else 'PRBS7 '} idle {cdefs[n]['idle']:4.1f} us "
                f"off {cdefs[n]['off_mv']:+7.3f} mV: exit {rc} done {r.get('done')} cal_err {r.get('cal_err')} "
                f"train_err {r.get('train_err')} cause {r.get('cause')} time {r.get('train_time_us', float('nan')):.2f} us "
                f"setting {r.get('setting')} pi {r.get('pi_code')} dac {r.get('dac_code')} "
                f"post errors {r.get('post_err_words', '-')}/{r.get('post_words', '-')} words "
                f"assertions {r.get('assertion_failures')}")
            for l in r["assertion_lines"]:
                say(f"rnm:   {n}: {l}")

    # figures
    fig = {}
    normal = [n for n in names if not n.startswith("g_")]
    for ch in ("long", "short"):
        cs = [n for n in normal if cdefs[n]["channel"] == ch]
        if cs:
            ok = all(results[n].get("finished") == 1 and results[n].get("done") == 1 for n in cs)
            fig[f"train_time_{ch}_us"] = (max(results[n]["train_time_us"] for n in cs) if ok else None)
    if normal:
        fig["trim_flag_within"] = int(any(results[n].get("cal_err", 1) != 0 or results[n].get("finished") != 1
                                          for n in normal))
    beyond = [n for n in names if n.startswith("g_")]
    if beyond:
        fig["trim_flag_beyond"] = int(all(results[n].get("finished") == 1 and results[n].get("cal_err") == 1
                                          for n in beyond))
    fig["train_err_any"] = int(any(results[n].get("train_err", 1) != 0 for n in normal)) if normal else None
    diffs = []
    for e, ref in (("e_long", "a"), ("e_short", "c")):
        if e in results and ref in results:
            te, tr = results[e]["trims"], results[ref]["trims"]
            if None in te or None in tr:
                diffs.append(99)
            else:
                diffs.append(max(abs(x - y) for x, y in zip(te, tr)))
    if diffs:
        fig["prbs31_trim_max_diff"] = max(diffs)
    fig["assertion_failures"] = sum(int(r.get("assertion_failures", 0)) + (0 if r.get("finished") == 1 else 1)
                                    for r in results.values())
    bt = run_dir / "bathtub_long.txt"
    if "a" in results:
        if results["a"].get("done") == 1 and bt.exists():
            m, curves = margin_from_bathtub(bt, params["ui"][0])
            fig["timing_margin_ui"] = min(m)
            fig["timing_margin_0deg_ui"], fig["timing_margin_180deg_ui"] = m
        else:
            fig["timing_margin_ui"] = None
    cpu2 = resource.getrusage(resource.RUSAGE_CHILDREN)
    fig["cpu_s"] = cpu2.ru_utime + cpu2.ru_stime - cpu0.ru_utime - cpu0.ru_stime
    fig["wall_s"] = time.time() - t_wall
    with open(run_dir / "model_results.txt", "w") as f:
        f.write(f"# eurus-span model results: python3 model/rnm.py --params {params_path} --run-dir {run_dir}\n")
        for k, v in fig.items():
            f.write(f"{k} = {v}\n")
        for n in names:
            r = results[n]
            f.write(f"# case {n}: finished {r.get('finished')} done {r.get('done')} cal_err {r.get('cal_err')} "
                    f"train_err {r.get('train_err')} time_us {r.get('train_time_us')} setting {r.get('setting')} "
                    f"pi {r.get('pi_code')} dac {r.get('dac_code')} trims {r['trims']}\n")
            f.write(f"#   runs (length, start) {r['runs']}\n")
            f.write("#   scan map (bit c = PI code c error-free): "
                    + " ".join("-" if m is None else f"{m:08x}" for m in r["scan"]) + "\n")
    return dict(figures=fig, cases=results, run_dir=str(run_dir), bathtub=str(bt) if bt.exists() else None,
                wave=str(run_dir / f"model_wave_{cdefs[wave_case]['channel']}.txt"),
                instants=str(run_dir / f"model_inst_{cdefs[wave_case]['channel']}.txt"))


def bathtub_png(bt_path, png_path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ph, b0, b1 = read_bathtub(bt_path)
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.semilogy(ph, [max(b, 1e-30) for b in b0], label="0-degree sampler")
    ax.semilogy(ph, [max(b, 1e-30) for b in b1], label="180-degree sampler")
    ax.axhline(BER_WALL, color="k", lw=0.5, ls="--")
    ax.set_ylim(1e-20, 1)
    ax.set_xlabel("phase from the trained instant (ps)")
    ax.set_ylabel("BER")
    ax.set_title(title, fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png_path, dpi=120)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", required=True, help="model_params.txt (model/blocks.py writes it)")
    ap.add_argument("--run-dir", required=True, help="run folder (build and outputs)")
    ap.add_argument("--cases", default="", help="comma-separated subset of " + ",".join(CASE_NAMES))
    ap.add_argument("--png", default="", help="write the bathtub as a PNG here")
    ap.add_argument("--iso-blocks-pad-noise", action="store_true",
                    help="while iso = 1 only la_noise reaches the samplers (default: the pad's noise too)")
    args = ap.parse_args(argv)
    try:
        res = run_model(args.params, args.run_dir, [c for c in args.cases.split(",") if c] or None,
                        iso_quiet=args.iso_blocks_pad_noise)
    except ModelError as e:
        print(f"rnm: error: {e}", file=sys.stderr)
        return 2
    fig = res["figures"]
    for k, v in fig.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    if args.png and res["bathtub"]:
        bathtub_png(res["bathtub"], args.png, f"model bathtub, long channel, {args.params}")
    unfinished = [n for n, r in res["cases"].items() if r.get("finished") != 1 or r.get("exit") != 0]
    if unfinished:
        print(f"rnm: error: cases that did not finish: {unfinished}", file=sys.stderr)
        return 1
    if any(v is None for v in fig.values()):
        print("rnm: error: a figure could not be computed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
