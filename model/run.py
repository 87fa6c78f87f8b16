#!/usr/bin/env python3
"""eurus-span benches: the whole transistor lane (`lane`).

    python3 model/run.py lane  [--standin all|NAME,NAME] [--png docs/eye_tt.png] [--bits N]
    (the tt code sweep, a design aid, is bench/sweep.py and takes the same options)

Run from the repository root. Under signoff the environment gives SIGNOFF_DIR (the run folder),
SIGNOFF_HEADER (models, .temp, .param vdd rscale cscale wire), SIGNOFF_NETLIST (the leaf cells),
SIGNOFF_CORNER and SIGNOFF_VDD. By hand, with none of them set, the script writes a header of the same
form for --corner (default tt) and takes the cells of build/cells/ (`make netlists` first), in
build/lane_run/. The header does not load the OSDI model, so each run folder gets a .spiceinit
that does (set num_threads=1, set ng_nomodcheck, osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi).

The lane bench: far end (ideal differential source, 400 mVppd open circuit, 50 ohm a side, 15 ps 20-80 %
edges, 150 fF pad a side, 100 nF coupling caps, PRBS7 from a fixed seed as PWL at 16 Gb/s, idle at zero
differential through the channel's flight time), channel/long.sp, rx_lane (netlist/*.sp over the cells),
bench quadrature clocks at 8 GHz, Iref 100 uA, codes from model/codes_tt.txt as static levels. One
transient; d[7:0] are read at the safe edge of ck2g, words unpacked in the one written order (d0 the
earliest bit) and compared with the sent PRBS7 over latency only. Figures printed as "name = number".
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from benchlib import (ROOT, LEAVES, UI, FCLK, BenchError, prbs7, unpack_words, compare_bits,  # noqa: E402
                      crossings, eye_of, align, env_setup, run_ngspice, read_wrdata, CORNERS)
LEVELS = ["ctle", "la", "afe", "clkgen", "slice", "rx_lane"]     # netlist/NAME.sp, children first
VSRC_OD = 0.4               # far end, open-circuit differential peak-to-peak
EDGE = 25e-12               # linear ramp 0-100 %: 20-80 % in 15 ps
SETTLE_BITS = 16            # bits after the pattern reaches the pad that neither the eye nor the count uses
PATTERN_BITS = 560          # bits sent after the idle (about 4.4 PRBS7 periods)



# ----------------------------------------------------------------------------------------------------
# the run folder, the netlist with stand-ins, ngspice



def parse_standin(spec):
    if not spec:
        return []
    names = LEAVES[:] if spec.strip() == "all" else [s.strip() for s in spec.split(",") if s.strip()]
    bad = [n for n in names if n not in LEAVES]
    if bad:
        raise BenchError(f"no stand-in for {bad}; leaves are {LEAVES}")
    return names


def cells_copy(netlist, standins, run_dir):
    """Copy of the cells netlist with the stand-in leaves' .subckt taken out and bench/standin/NAME.sp
    included instead. Every leaf must then be defined once. Returns (path, stand-in count)."""
    text = netlist.read_text()
    lines, out, skip = text.splitlines(), [], None
    for line in lines:
        m = re.match(r"(?i)^\s*\.subckt\s+(\S+)", line)
        if skip is None and m and m[1].lower() in standins:
            skip = m[1].lower()
            continue
        if skip is not None:
            if re.match(r"(?i)^\s*\.ends\b", line):
                skip = None
            continue
        if re.match(r"(?i)^\s*\.end\s*$", line):
            continue
        out.append(line)
    for name in standins:
        out.append(f".include {ROOT / 'bench' / 'standin' / (name + '.sp')}")
    body = "\n".join(out) + "\n"
    defined = [m.lower() for m in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", "\n".join(out))] + standins
    missing = [c for c in LEAVES if c not in defined]
    if missing:
        raise BenchError(f"leaf cells with neither a netlist nor a stand-in: {missing} (use --standin)")
    twice = sorted({c for c in defined if defined.count(c) > 1 and c in LEAVES})
    if twice:
        raise BenchError(f"leaf cells defined twice: {twice}")
    path = run_dir / "cells_lane.spice"
    path.write_text(body)
    return path, len(standins)


def level_files(args):
    """netlist/NAME.sp for each level (a folder given by --levels stands in for levels not written yet)."""
    files = []
    for name in LEVELS:
        cands = [ROOT / "netlist" / f"{name}.sp"] + ([Path(args.levels) / f"{name}.sp"] if args.levels else [])
        hit = next((c for c in cands if c.is_file()), None)
        if hit is None:
            raise BenchError(f"netlist/{name}.sp is missing")
        files.append(hit.resolve())
    return files


def channel_file(args):
    path = Path(args.channel) if args.channel else ROOT / "channel" / "long.sp"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.resolve()


# ----------------------------------------------------------------------------------------------------
# bench pieces

def read_codes(path=None):
    path = Path(path) if path else ROOT / "model" / "codes_tt.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing: run `python3 bench/sweep.py` first")
    codes = {}
    for line in path.read_text().splitlines():
        m = re.match(r"\s*(\w+)\s*=\s*(-?\d+)\s*(#.*)?$", line)
        if m:
            codes[m[1]] = int(m[2])
    for key in ("rcode", "ccode", "pi", "dac"):
        if key not in codes:
            raise BenchError(f"{path} has no '{key} = N' line")
    return codes


def supplies():
    """The supply, the bench reference current, and what the operating point needs. The dividers' and
    the retiming latches' dynamic nodes have no DC path, and the clock path holds ck at mid-rail at DC,
    where the TSPC loops have no well-posed state: at full vdd gmin and source stepping and the transient
    op all fail (at tt with 1 Gohm shunts alone it converged; at ss it did not). So:
    .option rshunt=1e8, a 100 Mohm shunt on every node (7 nA at 0.7 V: below a thousandth of any bias
    current, and a time constant of 0.1 ms or more on every dynamic node, against 125 ps of holding);
    and .ic on the clock nets, which holds ck low, ckb high and the dividers' outputs at a definite state
    while the operating point is found and releases them at t = 0 (no uic: every other node starts from
    the operating point). Converged so at tt, ss, ss with doubled wire loads, and ff. The supply is not
    ramped: a ramp leaves the 100 nF coupling caps and the bias filter (tens of ns) far from their state."""
    return ["* supply, bench reference current; 100 Mohm shunts for the operating point of the dynamic nodes",
            "Vvdd vdd 0 {vdd}", "Iref vdd iref 100u", ".option rshunt=1e8"]


def held_clocks():
    """The .ic of the lane's clock nets (see supplies()): held for the operating point only."""
    return ["* clock nets held for the operating point only, released at t = 0",
            ".ic v(xlane.ck)=0 v(xlane.ckb)={vdd} v(xlane.ck4)=0 v(xlane.ck2)=0 "
            "v(xlane.xclk.ck4b)={vdd} v(xlane.xclk.ck2b)={vdd}"]


def code_sources(codes, vdd):
    lines = ["* codes as static CMOS levels"]
    for prefix, value, nbits in (("r", codes["rcode"], 4), ("c", codes["ccode"], 4),
                                 ("os", codes["dac"], 6), ("pi", codes["pi"], 6)):
        for k in range(nbits):
            lines.append(f"V{prefix}{k} {prefix}{k} 0 {'{vdd}' if (value >> k) & 1 else 0}")
    return lines


def clock_levels(args):
    """The bench clock levels stated in netlist/clkgen.sp (common mode, single-ended peak-to-peak)."""
    vcm, vpp, src = 0.45, 0.25, "default of COMMON.md"
    for cand in [ROOT / "netlist" / "clkgen.sp"] + ([Path(args.levels) / "clkgen.sp"] if args.levels else []):
        if cand.is_file():
            text = cand.read_text()
            m1 = (re.search(r"(?i)([0-9]*\.[0-9]+)\s*V\s*(?:of\s*)?common[ -]mode", text) or
                  re.search(r"(?i)common[ -]mode\s*(?:of|=|:|at|is)?\s*(?:about\s*)?([0-9]*\.[0-9]+)\s*V", text))
            m2 = re.search(r"(?i)([0-9]*\.[0-9]+)\s*V\s*(?:single[- ]ended\s*)?(?:peak[- ]to[- ]peak|p-?p)", text)
            if m1:
                vcm = float(m1[1])
            if m2:
                vpp = float(m2[1])
            src = str(cand.relative_to(ROOT)) if cand.is_relative_to(ROOT) else str(cand)
            break
    return vcm, vpp, src


def clock_sources(vcm, vpp):
    a = vpp / 2
    # I = 0 deg, Q = 90 deg later; sines from t = 0 (so the operating point is a clock level)
    return ["* bench quadrature clocks, 8 GHz sines",
            f"Vip ip 0 SIN({vcm} {a} {FCLK:g} 0 0 0)",
            f"Vin in 0 SIN({vcm} {a} {FCLK:g} 0 0 180)",
            f"Vqp qp 0 SIN({vcm} {a} {FCLK:g} 0 0 -90)",
            f"Vqn qn 0 SIN({vcm} {a} {FCLK:g} 0 0 90)"]


def far_end(bits, t_idle):
    """PWL of the far end: zero differential until t_idle, then bits at 16 Gb/s, 25 ps linear edges."""
    amp = VSRC_OD / 2                 # +-0.2 V differential, open circuit
    pts = [(0.0, 0.0)]
    level = 0.0
    for k, b in enumerate(bits):
        new = amp if b else -amp
        tk = t_idle + k * UI
        if new != level:
            pts.append((tk - EDGE / 2, level))
            pts.append((tk + EDGE / 2, new))
            level = new
    def pwl(sign):
        body = " ".join(f"{t:.4e} {sign * v / 2:.5f}" for t, v in pts)
        words, lines, cur = body.split(" "), [], []
        for i in range(0, len(words), 2):
            cur.append(words[i] + " " + words[i + 1])
            if len(cur) == 8:
                lines.append("+ " + " ".join(cur))
                cur = []
        if cur:
            lines.append("+ " + " ".join(cur))
        return "\n".join(lines)
    return ["* far end: ideal differential source 400 mVppd open circuit, 50 ohm a side, 150 fF pad, 100 nF",
            f"Vfp fsp 0 PWL(\n{pwl(+1)} )",
            f"Vfn fsn 0 PWL(\n{pwl(-1)} )",
            "Rfp fsp fpp 50", "Rfn fsn fpn 50",
            "Cfpp fpp 0 150f", "Cfpn fpn 0 150f",
            "Ccp fpp chp 100n", "Ccn fpn chn 100n"]


def flight_time(run_dir, header, chan):
    """Short channel-only run: a differential step behind 50 ohm into 50 ohm a side; returns the 50 %
    arrival time (the flight time) and the DC gain to the far end's load."""
    deck = "\n".join([
        "* eurus-span lane: channel flight time and DC gain (step, 50 ohm ends)",
        f".include {header}", f".include {chan}",
        "Vp sp 0 PWL(0 0 10p 0 35p 0.1)", "Vn sn 0 PWL(0 0 10p 0 35p -0.1)",
        "Rsp sp ip 50", "Rsn sn in 50",
        "Xch ip in op on chan_long",
        "Rlp op 0 50", "Rln on 0 50",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "tran 2p 30n 0 5p", "let vod = v(op)-v(on)", "wrdata chan_step.dat vod", "echo DONE", ".endc", ".end"])
    run_ngspice(deck, run_dir, "chan_step")
    d = read_wrdata(run_dir / "chan_step.dat")
    t, v = d["time"], d["vod"]
    final = float(v[-1])
    tc = crossings(t, v, 0.5 * final, rising=True)
    if not len(tc) or final <= 0:
        raise BenchError("the channel step never arrived")
    return float(tc[0]), final / 0.2


def lane_deck(args, header, cells, levels, chan, codes, vdd, bits, t_idle, tstop, clk):
    vcm, vpp, _ = clk
    lines = ["* eurus-span lane bench: far end, long channel, rx_lane (written by model/run.py)",
             f".include {header}", f".include {cells}"] + [f".include {f}" for f in levels] + [f".include {chan}"]
    lines += far_end(bits, t_idle)
    lines += ["* long channel", "Xch chp chn padp padn chan_long"] + supplies() + held_clocks()
    lines += clock_sources(vcm, vpp)
    lines += code_sources(codes, vdd)
    lines += ["* the lane",
              "Xlane padp padn iref ip in qp qn r0 r1 r2 r3 c0 c1 c2 c3 os0 os1 os2 os3 os4 os5 pi0 pi1 pi2 pi3 pi4 pi5",
              "+ d0 d1 d2 d3 d4 d5 d6 d7 ck2g vdd 0 rx_lane"]
    srcs = ["vvdd", "vip", "vin", "vqp", "vqn"] + [f"v{p}{k}" for p, n in (("r", 4), ("c", 4), ("os", 6), ("pi", 6))
                                                  for k in range(n)]
    # power delivered by every bench voltage source (Iref's 100 uA is drawn through Vvdd)
    ptot = " + ".join(f"v({'vdd' if s == 'vvdd' else s[1:]})*i({s})" for s in srcs)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.5p {tstop:.6e} 0 1p",
              f"let ptot = -({ptot})",
              "let vpad = v(padp)-v(padn)", "let vsamp = v(xlane.sp)-v(xlane.sn)", "let vck = v(xlane.ck)",
              "wrdata lane.dat vpad vsamp vck v(ck2g) " + " ".join(f"v(d{k})" for k in range(8)) + " ptot",
              "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def lane(args):
    run_dir, header, netlist, vdd, corner = env_setup(args.mode, args.corner)
    standins = parse_standin(args.standin)
    cells, n_standin = cells_copy(netlist, standins, run_dir)
    levels = level_files(args)
    chan = channel_file(args)
    codes = read_codes(args.codes)
    clk = clock_levels(args)
    t_start = time.time()

    flight, hdc = flight_time(run_dir, header, chan)
    t_idle = math.ceil(flight / UI) * UI              # the far end idles through the flight time (DR9)
    nbits = args.bits
    bits = prbs7(nbits)
    tstop = t_idle + flight + nbits * UI
    deck = lane_deck(args, header, cells, levels, chan, codes, vdd, bits, t_idle, tstop, clk)
    if args.analyse_only:      # debugging the analysis on an earlier run's data; never a bench result
        (text, dt) = ("", 0.0)
        print("# ANALYSIS ONLY of an earlier run's lane.dat: not a bench result", file=sys.stderr)
    else:
        text, dt = run_ngspice(deck, run_dir, "lane", timeout=args.minutes * 60)
    d = read_wrdata(run_dir / "lane.dat")
    t = d["time"]
    if t[-1] < tstop * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {t[-1]:.4g} s, short of {tstop:.4g} s")
    res = analyse(d, bits, t_idle, flight, hdc, vdd, next(f for f in levels if f.stem == "slice"))
    print("# levels: " + " ".join(str(f.relative_to(ROOT)) if f.is_relative_to(ROOT) else str(f) for f in levels))
    print(f"# lane at {corner}: codes {codes}, clocks {clk[0]} V cm {clk[1]} V pp ({clk[2]}), "
          f"stand-ins {standins or 'none'}")
    print(f"# flight time {flight * 1e9:.3f} ns, channel DC gain {hdc:.3f}, {nbits} bits sent, "
          f"tstop {tstop * 1e9:.2f} ns ({tstop / UI:.0f} UI), ngspice {dt:.0f} s")
    print(f"# latency {res['latency']} bits, locked {res['locked']}, safe edge of ck2g: {res['safe_edge']} "
          f"({res['edge_source']}, {res['safe_margin_ps']:.0f} ps from any d change), eye centre to sampler-0 clock edge {res['sample_offset_ps']:.1f} ps")
    for key in ("prbs_errors", "prbs_bits", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit",
                "pad_mean_mv", "pad_mean_error_mv", "d_to_ck2g_min_ps", "d_to_ck2g_max_ps"):
        val = res[key]
        print(f"{key} = {val:.4g}" if isinstance(val, float) else f"{key} = {val}")
    print(f"standin_blocks = {n_standin}")
    print(f"lane_run_s = {time.time() - t_start:.0f}")
    if args.png:
        made = time.strftime("%Y-%m-%d %H:%M")
        what = "all leaves transistors" if not standins else f"stand-ins: {','.join(standins)}"
        title = (f"eurus-span lane, sampler input sp-sn, {corner}, long channel, {what}\n"
                 f"codes rcode {codes['rcode']} ccode {codes['ccode']} pi {codes['pi']} dac {codes['dac']}; "
                 f"made by: python3 model/run.py {' '.join(sys.argv[1:])} ({made})")
        eye_png(d, res, Path(args.png), title, args)
    if not res["locked"]:
        print("# the comparison never locked", file=sys.stderr)
    return 3 if args.analyse_only else 0


def slice_edge_statement(path):
    """The capture edge of ck2g as the slice netlist in use states it in its comments, if it does:
    'capture ... on posedge ck2g', 'safe capture edge is the rising edge of ck2g' and the like."""
    if path is None or not Path(path).is_file():
        return None
    text = " ".join(re.sub(r"^\s*\*+", "", ln) for ln in Path(path).read_text().splitlines()
                    if ln.lstrip().startswith("*"))
    text = re.sub(r"\s+", " ", text)
    m = re.search(r"(?i)captur\w*[^.;]{0,40}?\b(posedge|negedge|rising|falling)\b[^.;]{0,20}?ck2g", text)
    if not m:
        return None
    return "rise" if m[1].lower() in ("posedge", "rising") else "fall"


def analyse(d, bits, t_idle, flight, hdc, vdd, slice_file=None):
    t = d["time"]
    res = {}
    # -- where the bits are: at the pad and at the sampler input (correlation at bit centres)
    t_pad = align(t, d["vpad"], bits, t_idle + 0.5 * flight, t_idle + 1.5 * flight + 20 * UI, step=1e-12)
    t_pad = align(t, d["vpad"], bits, t_pad - UI, t_pad + UI, step=0.25e-12)
    t_sp = align(t, d["vsamp"], bits, t_pad - 2 * UI, t_pad + 40 * UI, step=0.5e-12)
    last = int((t[-1] - t_sp) / UI) - 2           # last bit wholly inside the run at sp
    first = SETTLE_BITS
    if last - first < 200:
        raise BenchError("too few bits reached the sampler input to fold an eye")
    eye = eye_of(t, d["vsamp"], bits, t_sp, first, last)
    res["eye_height_mv"] = eye["height"] * 1e3
    res["eye_width_ui"] = eye["width"]
    res["eye"] = eye
    res["t_sp"] = t_sp
    res["first"], res["last"] = first, last
    # -- the sampler-0 clock edge against the eye centre (folded mod 1 UI)
    ck_r = crossings(t, d["vck"], vdd / 2, rising=True)
    ck_r = ck_r[ck_r > t_sp + first * UI]
    if not len(ck_r):
        raise BenchError("no ck edge in the compared window")
    off = ((ck_r - eye["centre"]) / UI + 0.5) % 1.0 - 0.5
    res["sample_offset_ps"] = float(np.median(off) * UI * 1e12)
    # -- ck2g edges, the launching edge, the d changes
    g = d["v(ck2g)"]
    rises = crossings(t, g, vdd / 2, rising=True)
    falls = crossings(t, g, vdd / 2, rising=False)
    if len(rises) < 10 or len(falls) < 10:
        raise BenchError("ck2g does not toggle")
    t_lo = t_sp + first * UI                      # judge timing once the lane carries data
    changes = np.sort(np.concatenate([crossings(t, d[f"v(d{k})"], vdd / 2) for k in range(8)]))
    changes = changes[changes > t_lo]
    if not len(changes):
        raise BenchError("no d bit ever changes in the compared window")
    period = float(np.median(np.diff(rises[rises > t_lo])))
    def dist(edges):
        """Signed time of each d change from the nearest edge of a kind, in [-T/2, T/2)."""
        idx = np.clip(np.searchsorted(edges, changes), 1, len(edges) - 1)
        before, after = changes - edges[idx - 1], changes - edges[idx]
        return np.where(np.abs(before) <= np.abs(after), before, after)
    dr, dfall = dist(rises), dist(falls)
    # the safe edge is the one the d changes keep farthest from; the other launches them
    inferred = "fall" if np.abs(dr).min() < np.abs(dfall).min() else "rise"
    stated = slice_edge_statement(slice_file)
    if stated:
        safe = stated
        res["edge_source"] = f"as {Path(slice_file).name} states"
        if safe != inferred:
            print(f"# warning: slice.sp says capture on the {safe} of ck2g, but the d changes lie nearer it "
                  f"than the other edge", file=sys.stderr)
    else:
        safe = inferred
        res["edge_source"] = "inferred from the d changes"
    launch = dr if safe == "fall" else dfall
    safe_margin = (np.abs(dfall) if safe == "fall" else np.abs(dr)).min()
    res["safe_edge"] = "falling" if safe == "fall" else "rising"
    res["safe_margin_ps"] = float(safe_margin * 1e12)
    res["d_to_ck2g_min_ps"] = float(launch.min() * 1e12)
    res["d_to_ck2g_max_ps"] = float(launch.max() * 1e12)
    edges = falls if safe == "fall" else rises
    edges = edges[edges > t_lo - 16 * UI]         # once data reaches the sampler (the dividers have long started)
    words = np.array([[np.interp(te, t, d[f"v(d{k})"]) > vdd / 2 for k in range(8)] for te in edges], dtype=np.int8)
    rx = unpack_words(words)
    # which received bits lie after settling: every bit, with the sent index first..len-1 compared
    cmp = compare_bits(rx, bits, first=first)
    if cmp["errors"] is None:
        raise BenchError("the received stream is too short to compare")
    res["prbs_errors"] = cmp["errors"]
    res["prbs_bits"] = cmp["bits"]
    res["latency"] = cmp["latency"]
    res["locked"] = cmp["locked"]
    # sent indices compared: first .. first + bits - 1 (the comparison's window)
    k_hi = first + cmp["bits"]
    # -- energy over the compared bits (their time span at the sampler input)
    ta, tb = t_sp + first * UI, t_sp + k_hi * UI
    tb = min(tb, t[-1])
    nb = (tb - ta) / UI
    m = (t >= ta) & (t <= tb)
    energy = np.trapezoid(d["ptot"][m], t[m])
    res["energy_pj_per_bit"] = float(energy / nb * 1e12)
    # -- mean pad differential over the same bits (their span at the pad), against the pattern's mean
    pa, pb = t_pad + first * UI, min(t_pad + k_hi * UI, t[-1])
    mp = (t >= pa) & (t <= pb)
    pad_mean = np.trapezoid(d["vpad"][mp], t[mp]) / (t[mp][-1] - t[mp][0])
    kk = np.arange(first, min(k_hi, int((pb - t_pad) / UI)))
    pattern_mean = hdc * (VSRC_OD / 2) * float(np.mean(2.0 * bits[kk] - 1.0))
    res["pad_mean_mv"] = float(pad_mean * 1e3)
    res["pad_mean_error_mv"] = float(abs(pad_mean - pattern_mean) * 1e3)
    return res


def eye_png(d, res, path, title, args):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v = d["time"], d["vsamp"]
    c = res["eye"]["centre"]
    first, last = res["first"], res["last"]
    fig, ax = plt.subplots(figsize=(6, 4), dpi=80)
    for k in range(first, last):
        tc = c + k * UI
        m = (t >= tc - UI) & (t <= tc + UI)
        ax.plot((t[m] - tc) / UI, v[m] * 1e3, color="tab:blue", lw=0.4, alpha=0.3)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlim(-1, 1)
    ax.set_xlabel("time from eye centre (UI)")
    ax.set_ylabel("sp - sn (mV)")
    import textwrap
    ax.set_title("\n".join(textwrap.fill(part, 95) for part in title.split("\n")), fontsize=7)
    ax.text(0.02, 0.02, f"height {res['eye_height_mv']:.0f} mV, width {res['eye_width_ui']:.2f} UI, "
            f"errors {res['prbs_errors']} of {res['prbs_bits']}", transform=ax.transAxes, fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    print(f"# eye written to {path} ({path.stat().st_size} bytes)")


# ----------------------------------------------------------------------------------------------------

def add_lane_options(ap):
    """The options of the lane bench's runs (the sweep in bench/sweep.py takes the same)."""
    ap.add_argument("--standin", default=os.environ.get("LANE_STANDIN", ""),
                    help="leaf cells to replace by bench/standin/NAME.sp: 'all' or NAME,NAME (default none)")
    ap.add_argument("--levels", default=os.environ.get("LANE_LEVELS", ""),
                    help="a folder for level files not yet in netlist/ (scratch work only)")
    ap.add_argument("--channel", default=os.environ.get("LANE_CHANNEL", ""),
                    help="channel file (default channel/long.sp)")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                    help="corner of the own header when no signoff environment is set (default tt)")
    ap.add_argument("--codes", default="", help="codes file (default model/codes_tt.txt)")
    ap.add_argument("--bits", type=int, default=PATTERN_BITS, help="PRBS7 bits sent after the idle")
    ap.add_argument("--png", default="", help="write the eye at the sampler input to this PNG")
    ap.add_argument("--analyse-only", action="store_true", help=argparse.SUPPRESS)
    ap.add_argument("--minutes", type=float, default=55, help="time-out of one ngspice run")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("LANE_JOBS", "1")), help="sweep: parallel runs")
    return ap


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("mode", choices=["lane"])
    add_lane_options(ap)
    args = ap.parse_args(argv)
    try:
        return lane(args)
    except BenchError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    except subprocess.TimeoutExpired:
        print("error: ngspice timed out", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
