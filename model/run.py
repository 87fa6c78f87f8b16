#!/usr/bin/env python3
"""eurus-span benches: the whole transistor lane (`lane`), the model (`model`), the short channel
(`afe_short`) and the doubled wire loads (`wire2x`).

    python3 model/run.py lane  [--standin all|NAME,NAME] [--png docs/eye_tt.png] [--bits N]
    python3 model/run.py model [--png-bathtub F] [--png-trace F]
    python3 model/run.py afe_short [--png F]     (the model's short-channel training, then the afe and
                                                  the samplers in transistors at its codes)
    python3 model/run.py wire2x                  (the model's margin at wire = 1 and wire = 2)
    python3 model/run.py lane20 [--bits N]       (the lane at 20 Gb/s, 10 GHz bench clocks, on the codes
                                                  of the model's training at 20 Gb/s; stretch row)
    (the tt code sweep, a design aid, is bench/sweep.py and takes the same options)

Run from the repository root. Under signoff the environment gives SIGNOFF_DIR (the run folder),
SIGNOFF_HEADER (models, .temp, .param vdd rscale cscale wire), SIGNOFF_NETLIST (the leaf cells),
SIGNOFF_CORNER and SIGNOFF_VDD. By hand, with none of them set, the script writes a header of the same
form for --corner (default tt) and takes the cells of build/cells/ (`make netlists` first), in
build/lane_run/. The header does not load the OSDI model, so each run folder gets a .spiceinit
that does (set num_threads=1, set ng_nomodcheck, osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi).

The lane bench: far end (ideal differential source, 400 mVppd open circuit, 50 ohm a side, 15 ps 20-80 %
edges, 150 fF pad a side, 100 nF coupling caps, PRBS7 from a fixed seed as PWL at 16 Gb/s from a zero
differential start, the pattern at once: bit k's edge centred at PATTERN_T0 + k UI), the channel
(--channel long or short: channel/long.sp or channel/short.sp), rx_lane (netlist/*.sp over the cells),
bench quadrature clocks at 8 GHz, the bench reference voltage into bias, codes from model/codes_tt.txt as static levels. One
transient; d[7:0] are read at the safe edge of ck2g, words unpacked in the one written order (d0 the
earliest bit) and compared with the sent PRBS7 over latency only. Figures printed as "name = number".
"""
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # numpy's BLAS on one thread: a bench process takes one core
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

# The line rate, set before benchlib is imported (its bench clock file and bit time UI follow it): 20 Gb/s
# for the bench lane20, 16 Gb/s for every other mode (main() checks the two agree); imported by another
# script, this file leaves that script's EURUS_RATE as it is.
if __name__ == "__main__":
    os.environ["EURUS_RATE"] = "20g" if "lane20" in sys.argv[1:] else "16g"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
from benchlib import (ROOT, LEAVES, UI, BenchError, prbs7, unpack_words, compare_bits,  # noqa: E402
                      crossings, eye_of, align, env_setup, run_ngspice, read_wrdata, CORNERS,
                      boost_table, print_times, VSRC_OD, EDGE, supplies, clock_levels,
                      clock_sources, PI_LINES, pi_lines)
LEVELS = ["ctle", "la", "afe", "clkgen", "slice", "rx_lane"]     # netlist/NAME.sp, children first
SETTLE_BITS = 16            # bits after the pattern reaches the pad that neither the eye nor the count uses
PATTERN_BITS = 560          # bits sent (about 4.4 PRBS7 periods)
PATTERN_T0 = 0.0            # the far end's bit k has its leading edge centred at PATTERN_T0 + k UI (the model's k UI)
CHANNELS = {"long": ("long.sp", "chan_long"), "short": ("short.sp", "chan_short")}   # channel/FILE, subcircuit
# The lane deck's bench voltage sources by what they feed, for the energy per bit by block: rx_lane's three
# supplies (the afe's, which feeds the bias cell; clkgen's; the slice's), the
# four bench clock sources (each behind 50 ohm into the clock receivers' on-die termination, so their v x i
# is the power the termination and the source resistors take), and the static code lines.
POWER_GROUPS = {
    "p_afe": ["vvdd"],
    "p_clkgen": ["vvddc"],
    "p_slice": ["vvddd"],
    "p_clock_sources": ["vip", "vin", "vqp", "vqn"],
    "p_code_lines": [f"v{p}{k}" for p, n in (("r", 4), ("c", 4), ("os", 6)) for k in range(n)]
                    + [f"vp{n}" for n in PI_LINES],
}
# the node each source drives where its name does not say it: the afe's supply, and the bench clocks'
# ideal sines, each on its own node ahead of its 50 ohm (bench/clocks.sp)
SOURCE_NODE = {"vvdd": "vdd", "vip": "ip_s", "vin": "in_s", "vqp": "qp_s", "vqn": "qn_s"}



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
    """The lane's channel file: --channel long (the default) or short names channel/long.sp or
    channel/short.sp (CHANNELS); any other value is taken as the path of a channel file."""
    spec = (args.channel or "long").strip()
    path = ROOT / "channel" / CHANNELS[spec][0] if spec in CHANNELS else Path(spec)
    if not path.is_file():
        raise BenchError(f"{path} is missing (--channel takes {' or '.join(CHANNELS)}, or a channel file)")
    return path.resolve()


def channel_subckt(path):
    """The name of the one subcircuit a channel file defines (chan_long in channel/long.sp, chan_short in
    channel/short.sp, as CHANNELS states; a file of CHANNELS that defines another name fails)."""
    path = Path(path).resolve()
    names = re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text())
    if len(names) != 1:
        raise BenchError(f"{path} defines {len(names)} subcircuits, not one channel")
    known = {(ROOT / "channel" / f).resolve(): n for f, n in CHANNELS.values()}
    if path in known and names[0].lower() != known[path]:
        raise BenchError(f"{path} defines {names[0]}, not {known[path]}")
    return names[0]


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


def held_clocks():
    """The .ic of the lane's clock nets (see supplies()): held for the operating point only; and a start
    for the bias cell's three branch outputs (their values at tt, within a few mV at ss and ff): with the
    clock nets held, source stepping met a singular matrix at the first divider's output node at ff in
    the CI run of 0f128aa, and with this start it met none in that deck nor in those of tt, ss and ss at
    wire = 2."""
    return ["* clock nets held for the operating point only, released at t = 0",
            ".ic v(xlane.ck)=0 v(xlane.ckb)={vdd} v(xlane.ck4)=0 v(xlane.ck2)=0 "
            "v(xlane.xclk.ck4b)={vdd} v(xlane.xclk.ck2b)={vdd}",
            "* a start for the bias cell's branch outputs (PI, CTLE, LA)",
            ".nodeset v(xlane.vbnp)=0.338 v(xlane.xafe.vbnc)=0.338 v(xlane.xafe.vbnl)=0.393"]


def code_sources(codes, vdd, pi=True):
    """The codes as static CMOS levels: the CTLE's R and C codes, the offset DAC's, and (pi) the PI's 18
    thermometer and polarity lines pt0..pt15, pni, pnq from the trained PI code, decoded as the logic does
    (benchlib.pi_lines)."""
    lines = ["* codes as static CMOS levels"]
    for prefix, value, nbits in (("r", codes["rcode"], 4), ("c", codes["ccode"], 4), ("os", codes["dac"], 6)):
        for k in range(nbits):
            lines.append(f"V{prefix}{k} {prefix}{k} 0 {'{vdd}' if (value >> k) & 1 else 0}")
    if pi:
        for name, level in pi_lines(codes["pi"]).items():
            lines.append(f"Vp{name} p{name} 0 {'{vdd}' if level else 0}")
    return lines


def far_end(bits, t0=PATTERN_T0):
    """The far end: bits at 16 Gb/s as a PWL of 25 ps linear edges, bit k's edge centred at t0 + k UI, from
    a zero-differential start: 0 V until t0 (the operating point sees no pattern, DR9), then the second
    half of a full-swing edge centred at t0 (0 V at t0, bit 0's level 12.5 ps later), as if bit 0 followed
    its opposite. The lane starts the pattern at once (t0 = PATTERN_T0 = 0; R3-5).

    Written as a behavioural source of the same PWL, pwl(time, ...), which sets no breakpoints: a PWL
    voltage source makes each corner a breakpoint, and ngspice, whose time is a running sum of its steps,
    takes a point as the breakpoint only within 100 ulps of it. At 1 ps steps the sum lags by about 0.3 ulp
    a step, so after the 412.5 ps without a corner before bit 134 (PRBS7's run of seven ones) the step grid
    landed 129 ulps (2.1e-22 s) short of the corner, and ngspice stepped 2.1e-22 s to reach it. The
    transistor solve does not converge at such a step (1 fF over 2e-22 s is 5e6 S; the unknown named, a
    static code line's source current, is about zero and is checked to 1 pA): "timestep too small" at
    8.8625 ns in the short-channel lane, at 8.4625 ns in a pads + afe + clkgen deck whose pattern began at
    0.1 ns. The sampled pwl() has no corner to reach; its steps stay within the lane's 1 ps maximum.
    Times are written in ps to 1 fs (exact for these edges at any length of run) and checked increasing."""
    amp = VSRC_OD / 2                 # +-0.2 V differential, open circuit
    ui, half, t0p = UI * 1e12, EDGE / 2 * 1e12, round(t0 * 1e12, 3)          # ps
    lev = [amp if b else -amp for b in bits]
    pts = [(0.0, 0.0)] + ([(t0p, 0.0)] if t0p > 0 else []) + [(t0p + half, lev[0])]
    for k in range(1, len(bits)):
        if lev[k] != lev[k - 1]:
            tk = t0p + k * ui
            pts += [(tk - half, lev[k - 1]), (tk + half, lev[k])]
    pts.append((pts[-1][0] + 1e6, pts[-1][1]))    # flat after the pattern (pwl() extends its last segment)
    times = [f"{t:.3f}p" for t, _ in pts]
    tv = [float(x[:-1]) for x in times]
    if any(b <= a for a, b in zip(tv, tv[1:])):
        raise BenchError("the far end's PWL times are not strictly increasing")
    def pwl(sign):
        pairs = [f"{x}, {sign * v / 2:.5f}" for x, (_, v) in zip(times, pts)]
        return ",\n".join("+ " + ", ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8))
    return ["* far end: ideal differential source 400 mVppd open circuit (a PWL of time, no breakpoints),",
            "* 50 ohm a side, 150 fF pad, 100 nF",
            f"Bfp fsp 0 V = pwl(time,\n{pwl(+1)} )",
            f"Bfn fsn 0 V = pwl(time,\n{pwl(-1)} )",
            "Rfp fsp fpp 50", "Rfn fsn fpn 50",
            "Cfpp fpp 0 150f", "Cfpn fpn 0 150f",
            "Ccp fpp chp 100n", "Ccn fpn chn 100n"]


def flight_time(run_dir, header, chan):
    """Short channel-only run: a differential step behind 50 ohm into 50 ohm a side; returns the flight
    time (the 50 % arrival less the step's own 50 % time, 22.5 ps) and the DC gain to the far end's load.
    The channel's subcircuit is the one its file defines (channel_subckt())."""
    deck = "\n".join([
        "* eurus-span lane: channel flight time and DC gain (step, 50 ohm ends)",
        f".include {header}", f".include {chan}",
        "Vp sp 0 PWL(0 0 10p 0 35p 0.1)", "Vn sn 0 PWL(0 0 10p 0 35p -0.1)",
        "Rsp sp ip 50", "Rsn sn in 50",
        f"Xch ip in op on {channel_subckt(chan)}",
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
    return float(tc[0]) - 22.5e-12, final / 0.2


def lane_deck(args, header, cells, levels, chan, codes, vdd, bits, t0, tstop, clk):
    vcm, vpp, _ = clk
    lines = ["* eurus-span lane bench: far end, channel, rx_lane (written by model/run.py)",
             f".include {header}", f".include {cells}"] + [f".include {f}" for f in levels] + [f".include {chan}"]
    lines += far_end(bits, t0)
    lines += [f"* channel: {chan.name}", f"Xch chp chn padp padn {channel_subckt(chan)}"] + supplies() + held_clocks()
    lines += clock_sources(vcm, vpp)
    lines += code_sources(codes, vdd)
    lines += ["* the lane: the afe on vdd (with its bias cell), clkgen on vddc and the slice on vddd, each its own source",
              "Vvddc vddc 0 {vdd}", "Vvddd vddd 0 {vdd}",
              "Viso iso 0 0",
              "Xlane padp padn vref ip in qp qn r0 r1 r2 r3 c0 c1 c2 c3 os0 os1 os2 os3 os4 os5",
              "+ " + " ".join(f"p{n}" for n in PI_LINES) + " iso",
              "+ d0 d1 d2 d3 d4 d5 d6 d7 ck2g vdd vddc vddd 0 rx_lane"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.5p {tstop:.6e} 0 1p"]
    # power delivered by each group of bench voltage sources (POWER_GROUPS; the bias cell draws from
    # Vvdd, the afe's supply; the bench reference voltage drives a gate); ptot is their sum, every source of the deck
    for name, srcs in POWER_GROUPS.items():
        psum = " + ".join(f"v({SOURCE_NODE.get(s, s[1:])})*i({s})" for s in srcs)
        lines.append(f"let {name} = -({psum})")
    lines += ["let ptot = " + " + ".join(POWER_GROUPS),
              "let vpad = v(padp)-v(padn)", "let vsamp = v(xlane.sp)-v(xlane.sn)", "let vck = v(xlane.ck)",
              "let vckb = v(xlane.ckb)", "let vctle = v(xlane.xafe.cop)-v(xlane.xafe.con)",
              "wrdata lane.dat vpad vsamp vck vckb vctle v(ck2g) " + " ".join(f"v(d{k})" for k in range(8))
              + " ptot " + " ".join(POWER_GROUPS),
              "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


WIRE_PARAM = re.compile(r"(?im)^\.param\s+wire\s*=\s*([\d.]+)")


def lane(args):
    run_dir, header, netlist, vdd, corner = env_setup(args.mode, args.corner, args.wire)
    wire = WIRE_PARAM.findall(header.read_text())
    if os.environ.get("SIGNOFF_DIR") and wire and float(wire[-1]) != 1.0:
        # the locked stretch rows eye_height_long_wire2x and eye_width_long_wire2x (gating nothing) ask
        # for this run at ss; it leaves CI as `lane20` did (issue "CI within its time", item 5). main()
        # prints the refusal's own time, as it does for every failed run.
        raise BenchError(f"the lane at wire = {wire[-1]} runs outside CI: `make lane-wire2x` records it in "
                         "docs/recorded/lane_wire2x_ss.txt (the whole CI's 200 CPU-minutes do not hold it; "
                         "its stretch rows stand on signoff/pending with the recorded figures)")
    standins = parse_standin(args.standin)
    cells, n_standin = cells_copy(netlist, standins, run_dir)
    levels = level_files(args)
    chan = channel_file(args)
    clk = clock_levels()
    t_start = time.time()
    progress(f"lane at {corner} in {run_dir}: block runs, training, the transient, the comparison")
    if args.codes:
        # by hand only: codes from a file (bench/sweep.py's tt sweep, a design aid), never signed off
        codes, res_m = read_codes(args.codes), None
        print(f"# codes from {args.codes}, NOT from training: a design aid, not a bench result")
    else:
        # the signed-off codes: the model's block runs at this corner, training through the RTL on the
        # long channel from reset (model case a), the codes read back from its registers
        res_m = model_run(run_dir, header, netlist, vdd, corner, cases=["a"])
        codes = trained_codes(res_m)

    if res_m is not None:
        progress(f"trained at {corner}: setting {codes['boost']}, PI {codes['pi']}, DAC {codes['dac']}")
    flight, hdc = flight_time(run_dir, header, chan)
    t0 = PATTERN_T0              # the pattern starts at once from zero differential; the pads see the flight time idle (R3-5)
    nbits = args.bits
    bits = prbs7(nbits)
    tstop = t0 + flight + nbits * UI
    deck = lane_deck(args, header, cells, levels, chan, codes, vdd, bits, t0, tstop, clk)
    if args.analyse_only:      # debugging the analysis on an earlier run's data; never a bench result
        (text, dt) = ("", 0.0)
        print("# ANALYSIS ONLY of an earlier run's lane.dat: not a bench result", file=sys.stderr)
    else:
        progress(f"transient: the whole lane in transistors, {nbits} bits, {tstop * 1e9:.2f} ns to simulate "
                 f"(about one CPU-second a bit)")
        t_tran = time.time()

        def said(t_sim):
            if t_sim is not None:
                progress(f"transient: {t_sim * 1e9:.2f} of {tstop * 1e9:.2f} ns simulated, "
                         f"{time.time() - t_tran:.0f} s")
        text, dt = run_ngspice(deck, run_dir, "lane", timeout=args.minutes * 60, progress=said if PROGRESS else None)
        progress(f"transient done: {dt:.0f} CPU-s")
    progress("comparison: the bits at d[7:0] against those sent, the eye, the energy, the model's eye")
    d = read_wrdata(run_dir / "lane.dat")
    t = d["time"]
    if t[-1] < tstop * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {t[-1]:.4g} s, short of {tstop:.4g} s")
    res = analyse(d, bits, t0, flight, hdc, vdd, next(f for f in levels if f.stem == "slice"))
    print("# levels: " + " ".join(str(f.relative_to(ROOT)) if f.is_relative_to(ROOT) else str(f) for f in levels))
    print(f"# lane at {corner}: codes {codes}, clocks {clk[0]} V cm {clk[1]} V pp ({clk[2]}), "
          f"stand-ins {standins or 'none'}")
    print(f"# channel {chan.name} ({channel_subckt(chan)}), flight time {flight * 1e9:.3f} ns, channel DC gain {hdc:.3f}, {nbits} bits sent, "
          f"tstop {tstop * 1e9:.2f} ns ({tstop / UI:.0f} UI), ngspice {dt:.0f} CPU-s")
    print(f"# latency {res['latency']} bits, locked {res['locked']}, safe edge of ck2g: {res['safe_edge']} "
          f"({res['edge_source']}, {res['safe_margin_ps']:.0f} ps from any d change), eye centre to sampler-0 clock edge {res['sample_offset_ps']:.1f} ps")
    for key in ("prbs_errors", "prbs_bits", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit",
                "pad_mean_mv", "pad_mean_error_mv", "d_to_ck2g_min_ps", "d_to_ck2g_max_ps"):
        val = res[key]
        print(f"{key} = {val:.4g}" if isinstance(val, float) else f"{key} = {val}")
    for blk, (e_pj, p_mw) in res["energy_by_block"].items():
        print(f"energy_{blk}_pj_per_bit = {e_pj:.4g}")
        print(f"power_{blk}_mw = {p_mw:.4g}")
    print(f"standin_blocks = {n_standin}")
    if res_m is not None:
        cmp = model_compare(d, bits, res, res_m, codes, t0, vdd)
        print_code_set(codes)
        print(f"# eye height at the sampler input: model {cmp['samp_eye_m_mv']:.1f} mV, transistors "
              f"{cmp['samp_eye_t_mv']:.1f} mV; at the CTLE output (LA input, before limiting): model "
              f"{cmp['ctle_eye_m_mv']:.1f} mV, transistors {cmp['ctle_eye_t_mv']:.1f} mV")
        print(f"model_eye_error_pct = {abs(cmp['samp_err_signed_pct']):.3g}")
        print(f"model_eye_error_signed_pct = {cmp['samp_err_signed_pct']:.3g}")
        print(f"ctle_eye_error_pct = {abs(cmp['ctle_err_signed_pct']):.3g}")
        print(f"ctle_eye_error_signed_pct = {cmp['ctle_err_signed_pct']:.3g}")
        print(f"# transistor sampling instant (clock at the pin + aperture) from the transistor eye centre: "
              f"0 deg {cmp['sample_err_0_ps']:+.2f} ps, 180 deg {cmp['sample_err_180_ps']:+.2f} ps")
        print(f"sample_centre_error_ps = {cmp['sample_centre_error_ps']:.3g}")
        print(f"model_clock_path_error_0_ps = {cmp['clock_path_err_0_ps']:.3g}")
        print(f"model_clock_path_error_180_ps = {cmp['clock_path_err_180_ps']:.3g}")
        print(f"model_data_path_error_ps = {cmp['data_path_err_ps']:.3g}")
    print(f"lane_run_s = {time.time() - t_start:.0f}")
    print_times()
    if args.png:
        made = time.strftime("%Y-%m-%d %H:%M")
        what = "all leaves transistors" if not standins else f"stand-ins: {','.join(standins)}"
        title = (f"eurus-span lane, sampler input sp-sn, {corner}, channel {chan.stem}, {what}\n"
                 f"codes rcode {codes['rcode']} ccode {codes['ccode']} pi {codes['pi']} dac {codes['dac']}; "
                 f"made by: python3 model/run.py {' '.join(sys.argv[1:])} ({made})")
        eye_png(d, res, Path(args.png), title, args)
    if not res["locked"]:
        print("# the comparison never locked", file=sys.stderr)
    progress(f"done: {res['prbs_errors']} errors in {res['prbs_bits']} bits, {time.time() - t_start:.0f} s")
    return 3 if args.analyse_only else 0


def slice_edge_statement(path=None):
    """The capture edge of ck2g, 'rise' or 'fall': CAPTURE_EDGE of bench/benchlib.py, the one place it is
    written (netlist/slice.sp's comments describe the circuit and point there; path is not read)."""
    from benchlib import CAPTURE_EDGE
    if CAPTURE_EDGE not in ("rise", "fall"):
        raise BenchError(f"benchlib.CAPTURE_EDGE is {CAPTURE_EDGE!r}, not 'rise' or 'fall'")
    return CAPTURE_EDGE


def sampler_eye(d, bits, t0, flight):
    """Where the bits are at the pad and at the sampler input (correlation at bit centres; bit 0's edge
    leaves the far end at t0 and reaches the pad about a flight time later), and the eye at the sampler
    input folded over the bits after SETTLE_BITS (the lane's and afe_short's)."""
    t = d["time"]
    res = {}
    t_pad = align(t, d["vpad"], bits, t0 + 0.5 * flight, t0 + 1.5 * flight + 20 * UI, step=1e-12)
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
    res["t_pad"], res["t_sp"] = t_pad, t_sp
    res["first"], res["last"] = first, last
    return res


def analyse(d, bits, t0, flight, hdc, vdd, slice_file=None):
    t = d["time"]
    res = sampler_eye(d, bits, t0, flight)
    t_pad, t_sp, first, last, eye = res["t_pad"], res["t_sp"], res["first"], res["last"], res["eye"]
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
    # ... and before the run's last ck2g edges: a d change in the run's last few ps has its launching edge
    # after the end (the short-channel lane's last change came 2 ps before the end, 497 ps after a fall)
    changes = changes[(changes > t_lo) & (changes < min(rises[-1], falls[-1]))]
    if not len(changes):
        raise BenchError("no d bit ever changes in the compared window")
    def dist(edges):
        """Signed time of each d change from the nearest edge of a kind, in [-T/2, T/2)."""
        idx = np.clip(np.searchsorted(edges, changes), 1, len(edges) - 1)
        before, after = changes - edges[idx - 1], changes - edges[idx]
        return np.where(np.abs(before) <= np.abs(after), before, after)
    dr, dfall = dist(rises), dist(falls)
    # the edge the d changes keep farthest from; it must be the capture edge, and the other launches them
    inferred = "fall" if np.abs(dr).min() < np.abs(dfall).min() else "rise"
    safe = slice_edge_statement(slice_file)
    res["edge_source"] = "CAPTURE_EDGE of bench/benchlib.py"
    if safe != inferred:
        raise BenchError(f"the d changes lie nearer the capture edge of ck2g ({safe}) than the other edge: "
                         f"{np.abs(dr if safe == 'rise' else dfall).min() * 1e12:.1f} ps from it against "
                         f"{np.abs(dfall if safe == 'rise' else dr).min() * 1e12:.1f} ps")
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
    # ... and by block (POWER_GROUPS), with each group's mean power; the groups sum to ptot
    res["energy_by_block"] = {}
    for name in POWER_GROUPS:
        if name not in d:
            raise BenchError(f"lane.dat has no column {name}")
        e = float(np.trapezoid(d[name][m], t[m]))
        res["energy_by_block"][name[2:]] = (e / nb * 1e12, e / (t[m][-1] - t[m][0]) * 1e3)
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

# ----------------------------------------------------------------------------------------------------
# the model: block runs at the corner, the real-number model and the RTL, training (benches model, lane)

def _model_modules():
    """model/blocks.py (block runs -> model_params.txt) and model/rnm.py (the Verilator model's runner)."""
    sys.path.insert(0, str(ROOT / "model"))
    import blocks
    import rnm
    return blocks, rnm


PROGRESS = False            # --progress (make lane): a line at each phase for a user at the terminal


def progress(msg):
    """A line of progress (--progress only: under signoff the benches print what they always printed)."""
    if PROGRESS:
        print(f"-- {time.strftime('%H:%M:%S')} {msg}", flush=True)


def model_run(run_dir, header, netlist, vdd, corner, cases=None, wave_case="a", exe=None, check=False):
    """Block runs of the transistor cells at this corner (with check, the self-check too), then the
    real-number model with the RTL unchanged (exe: a binary rnm.build() made, else built here): training
    from reset on the cases given (all by default). The block runs' own report goes to blocks.log in the
    run folder; figures printed here come from the model's results."""
    import contextlib
    blocks, rnm = _model_modules()
    bdir = run_dir / "blocks"
    bdir.mkdir(parents=True, exist_ok=True)
    (bdir / ".spiceinit").write_text((run_dir / ".spiceinit").read_text())
    params = run_dir / "model_params.txt"
    progress(f"block runs at {corner}: the cells in ngspice one run at a time, a few CPU-minutes "
             f"(report in {run_dir / 'blocks.log'})")
    out = sys.stdout
    blocks.PROGRESS = (lambda name, cpu: print(f"-- {time.strftime('%H:%M:%S')} block run {name}: {cpu:.0f} CPU-s",
                                               file=out, flush=True)) if PROGRESS else None
    with open(run_dir / "blocks.log", "w") as log, contextlib.redirect_stdout(log):
        res_b = blocks.write_params(bdir, header, netlist, vdd, corner, params, check=check)
    if not params.is_file():
        raise BenchError("the block runs wrote no model_params.txt (see blocks.log)")
    progress(f"training: the model with the RTL (Verilator), case{'s' if not cases or len(cases) > 1 else ''} "
             f"{', '.join(cases) if cases else 'all'}, one at a time")
    try:
        res = rnm.run_model(params, run_dir / "rnm", cases, verbose=False, wave_case=wave_case, exe=exe)
    except rnm.ModelError as err:
        raise BenchError(f"model: {err}")
    res["params"] = rnm.read_params(params)
    res["params_path"] = params
    res["blocks"] = res_b
    for name, r in res["cases"].items():
        print(f"# model case {name}: {r['cfg']['channel']}, finished {r.get('finished')} done {r.get('done')} "
              f"cal_err {r.get('cal_err')} train_err {r.get('train_err')} time {r.get('train_time_us')} us, "
              f"setting {r.get('setting')} PI {r.get('pi_code')} DAC {r.get('dac_code')}, trims {r.get('trims')}")
    return res


def trained_codes(res, case="a"):
    """The code set the RTL's registers hold after training from reset (model case a: the long channel;
    c: the short one; the RTL has no input that names the channel), as tb_top reads it back through the
    register port: RESULT's setting, PI code and that setting's trim code, and TRIM[0..15]; with the
    setting's R and C codes from the boost table. RESULT's trim code must be TRIM[setting], and the live
    code pins (CODES) must carry the set (boost, PI, DAC, iso released)."""
    r = res["cases"].get(case)
    if not r or r.get("finished") != 1 or r.get("done") != 1:
        raise BenchError(f"the model's training (case {case}) did not end done: {r and {k: r.get(k) for k in ('done', 'cal_err', 'train_err')}}")
    table, _ = boost_table()
    setting = int(r["setting"])
    rc, cc = table[setting]
    trims = r.get("trims") or []
    if len(trims) != 16 or any(t is None for t in trims):
        raise BenchError(f"the model's case {case} read back no whole TRIM[0..15]: {trims}")
    codes = dict(boost=setting, rcode=rc, ccode=cc, pi=int(r["pi_code"]), dac=int(r["dac_code"]),
                 trims=[int(t) for t in trims])
    live = (r.get("live_boost"), r.get("live_pi_code"), r.get("live_dac_code"), r.get("live_iso"))
    if codes["dac"] != codes["trims"][setting] or live != (setting, codes["pi"], codes["dac"], 0):
        raise BenchError(f"case {case}: RESULT (setting {setting}, PI {codes['pi']}, trim {codes['dac']}), "
                         f"TRIM[{setting}] = {codes['trims'][setting]} and the live codes {live} disagree")
    return codes


def print_code_set(codes, prefix="trained"):
    """The trained code set as figures: setting, its R and C codes, PI code, DAC code, TRIM[0..15]."""
    print(f"{prefix}_setting = {codes['boost']}")
    print(f"{prefix}_rcode = {codes['rcode']}")
    print(f"{prefix}_ccode = {codes['ccode']}")
    print(f"{prefix}_pi_code = {codes['pi']}")
    print(f"{prefix}_dac_code = {codes['dac']}")
    for s_, t_ in enumerate(codes["trims"]):
        print(f"{prefix}_trim_{s_} = {t_}")


def model(args):
    """Bench `model`: block runs, the model with the RTL, training on both channels, the trim cases and
    the bathtub at the long channel's trained codes."""
    run_dir, header, netlist, vdd, corner = env_setup(args.mode, args.corner)
    res = model_run(run_dir, header, netlist, vdd, corner, check=True)
    fig = res["figures"]
    # the block runs' self-check (one bit through the long channel into the afe in transistors against
    # the model's composed pulse), printed by this bench alone
    _model_modules()[0].print_self_check(res["blocks"]["check"])
    # one trained set per channel, from reset, read back from the registers (cases a and c); a case that
    # did not end done prints what it has and fails below through its flags
    for ch, case in (("long", "a"), ("short", "c")):
        r = res["cases"].get(case, {})
        try:
            print_code_set(trained_codes(res, case), prefix=ch)
        except BenchError as err:
            # no figure then (a value of None is no number); the case's flags and missing figures fail below
            print(f"# {ch} channel (case {case}): no whole code set: {err}; RESULT read setting "
                  f"{r.get('setting')}, PI {r.get('pi_code')}, DAC {r.get('dac_code')}")
    missing = []
    for key in ("timing_margin_ui", "train_time_long_us", "train_time_short_us", "trim_flag_beyond",
                "trim_flag_within", "assertion_failures"):
        val = fig.get(key)
        if val is None:
            missing.append(key)
            continue
        print(f"{key} = {val:.4g}" if isinstance(val, float) else f"{key} = {val}")
    for key in ("timing_margin_0deg_ui", "timing_margin_180deg_ui", "prbs31_trim_max_diff", "train_err_any"):
        if fig.get(key) is not None:
            val = fig[key]
            print(f"{key} = {val:.4g}" if isinstance(val, float) else f"{key} = {val}")
    made = time.strftime("%Y-%m-%d %H:%M")
    if missing:
        raise BenchError(f"the model gave no figure for {missing}")
    if args.png_bathtub and res.get("bathtub"):
        _, rnm = _model_modules()
        rnm.bathtub_png(res["bathtub"], args.png_bathtub,
                        f"eurus-span model bathtub, long channel, {corner}, trained codes "
                        f"(setting {res['cases']['a']['setting']}, PI {res['cases']['a']['pi_code']}); "
                        f"margin {fig.get('timing_margin_ui', float('nan')):.3f} UI\n"
                        f"made by: python3 model/run.py model --corner {corner} --png-bathtub ... ({made})")
        print(f"# bathtub written to {args.png_bathtub}")
    if args.png_trace:
        trace_png(res, Path(args.png_trace), corner, made)
    print_times()
    if missing:
        raise BenchError(f"the model gave no figure for {missing}")
    return 0


def trace_png(res, path, corner, made):
    """The training trace: the 16 x 32 eye-scan map of the long and the short channel (error-free PI codes
    of each setting), the winning setting and the trained PI code marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=90)
    for ax, (ch, case) in zip(axes, (("long", "a"), ("short", "c"))):
        r = res["cases"][case]
        if r.get("done") != 1:
            raise BenchError(f"no training trace: model case {case} did not end done")
        grid = np.array([[(m >> c) & 1 if m is not None else 0 for c in range(32)] for m in r["scan"]])
        ax.imshow(grid, cmap="Greens", aspect="auto", origin="lower", vmin=0, vmax=1.4)
        ax.plot([r["pi_code"] % 32], [r["setting"]], marker="x", color="red", ms=9, mew=2)
        ax.set_xlabel("PI code (mod 32)")
        ax.set_ylabel("boost setting")
        ax.set_title(f"{ch} channel: setting {r['setting']}, PI {r['pi_code']}, DAC {r['dac_code']}, "
                     f"done at {r['train_time_us']:.1f} us", fontsize=8)
    fig.suptitle(f"eurus-span training trace at {corner} (model): error-free codes of the 16 x 32 scan (green), "
                 f"trained codes (x)\nmade by: python3 model/run.py model --corner {corner} --png-trace ... ({made})",
                 fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    print(f"# training trace written to {path}")


def eye_compare(key, tt, v_t, tm, v_m, bits, res_t):
    """The model's eye height against the transistors' over the same bits: each waveform aligned on the
    bits by itself (the transistor one near res_t's sampler-input delay), both folded over first..last.
    Returns KEY_eye_t_mv, KEY_eye_m_mv, KEY_centre_t, KEY_centre_m, KEY_err_signed_pct."""
    first, last = res_t["first"], res_t["last"]
    ta = align(tt, v_t, bits, res_t["t_sp"] - 3 * UI, res_t["t_sp"] + 3 * UI, step=0.25e-12)
    tmod = align(tm, v_m, bits, ta - 4 * UI, ta + 4 * UI, step=0.25e-12)
    eye_t = eye_of(tt, v_t, bits, ta, first, last)
    eye_m = eye_of(tm, v_m, bits, tmod, first, min(last, int((tm[-1] - tmod) / UI) - 2))
    if eye_t["height"] <= 0:
        raise BenchError(f"the transistor eye at {key} is closed ({eye_t['height'] * 1e3:.1f} mV): no agreement to judge")
    return {f"{key}_eye_t_mv": eye_t["height"] * 1e3, f"{key}_eye_m_mv": eye_m["height"] * 1e3,
            f"{key}_centre_t": eye_t["centre"], f"{key}_centre_m": eye_m["centre"],
            f"{key}_err_signed_pct": (eye_m["height"] - eye_t["height"]) / eye_t["height"] * 100}


def model_compare(d, bits, res_t, res_m, codes, t0, vdd):
    """The model against the transistor lane at the trained codes (R3-1, R3-2, DR4): eye heights at the
    sampler input and at the CTLE output (before the LA limits), the transistor sampling instants against
    the transistor eye centre, and the model's clock-path and data-path delays against the transistors'."""
    _, rnm = _model_modules()
    p = res_m["params"]
    out = {}
    # the model's waveforms over the same bits, bit 0's edge at t = 0 (the lane's at t0)
    w = np.loadtxt(res_m["wave"], comments="#", ndmin=2)
    tm = w[:, 0] + t0
    first, last = res_t["first"], res_t["last"]
    for key, col_m, v_t in (("samp", 3, d["vsamp"]), ("ctle", 1, d["vctle"])):
        out.update(eye_compare(key, d["time"], v_t, tm, w[:, col_m], bits, res_t))
    # transistor sampling instants: each sampler's clock crossing at its pin plus the aperture offset
    ap = p["samp_ap"][0]
    t_lo = res_t["t_sp"] + first * UI
    centre = out["samp_centre_t"]
    errs, clk_t = {}, {}
    tclk = p["tclk"][0]
    for name, vec, table in (("0", d["vck"], "pi_ck"), ("180", d["vckb"], "pi_ckb")):
        cr = crossings(d["time"], vec, vdd / 2, rising=True)
        cr = cr[cr > t_lo]
        if not len(cr):
            raise BenchError(f"no clock edge of the {name}-degree sampler in the compared window")
        inst = cr + ap
        off = ((inst - centre) / UI + 0.5) % 1.0 - 0.5
        errs[name] = float(np.median(off) * UI)
        # clock path: delay from the bench I clock's rising zero crossing (n * tclk) to the pin, mod tclk
        clk_t[name] = float(np.median(cr % tclk))
        out[f"clock_path_err_{name}_ps"] = ((p[table][codes["pi"]] - clk_t[name]) / tclk + 0.5) % 1.0 * tclk * 1e12 - tclk / 2 * 1e12
    out["sample_err_0_ps"], out["sample_err_180_ps"] = errs["0"] * 1e12, errs["180"] * 1e12
    out["sample_centre_error_ps"] = max(abs(errs["0"]), abs(errs["180"])) * 1e12
    # data path: the model's eye centre at the sampler input against the transistors', mod 1 UI
    out["data_path_err_ps"] = (((out["samp_centre_m"] - out["samp_centre_t"]) / UI + 0.5) % 1.0 - 0.5) * UI * 1e12
    return out


# ----------------------------------------------------------------------------------------------------
# bench afe_short: the short channel at its trained codes, front end and samplers in transistors (DR4)

AFE_CLOCK_START = 100e-12   # both sampler clocks are held low (precharge) until here: the operating point
                            # is found with both samplers precharged (precharge_nodeset), as the block runs do


def sampler_clock(pts_edge, t_rise0, tclk, tstop, t_start):
    """PWL of an ideal sampler clock (model/blocks.py's replayed_clock: the pi run's settled ck edge) with
    a rise at every t_rise0 + n tclk after t_start whose edge ends within the run. Returns (PWL text, the
    rise times). A PWL voltage source makes each of its points a breakpoint (about 50 a clock period),
    where ngspice cuts its step: afe_short costs about 3.5 times the lane's CPU a device and step (design
    review R6-5). The same points as a behavioural pwl(time) source, which sets no breakpoints, cut the
    transient about four times but moved the printed eye beyond the datasheet check's tolerance at tt and
    ff (docs/failures.md, "CI within its time"), so the breakpoints stay."""
    blocks, _ = _model_modules()
    n0 = int(np.ceil((t_start + 25e-12 - t_rise0) / tclk))
    n1 = int(np.ceil((tstop - 25e-12 - t_rise0) / tclk))
    rises = t_rise0 + np.arange(n0, n1) * tclk
    if not len(rises):
        raise BenchError("afe_short: no sampler clock rise within the run")
    return blocks.replayed_clock(pts_edge[0], pts_edge[1], rises, tclk), rises


def afe_short_deck(header, cells, levels, chan, codes, bits, t0, tstop, ck_pwl, ckb_pwl):
    """Far end, the short channel, the afe (rx_term, rx_iso, CTLE, LA with its DAC, bias) at the trained
    codes, rx_lane's wire caps on the LA outputs and the slice's two samplers on them, clocked by ideal
    sources at the trained PI code's instants; each sampler's outputs carry wire caps."""
    lines = ["* eurus-span afe_short bench: far end, short channel, afe and both samplers (written by model/run.py)",
             f".include {header}", f".include {cells}"] + [f".include {f}" for f in levels] + [f".include {chan}"]
    lines += far_end(bits, t0)
    lines += [f"* channel: {chan.name}", f"Xch chp chn padp padn {channel_subckt(chan)}"] + supplies()
    lines += code_sources(codes, None, pi=False)     # no PI here
    lines += ["Viso iso 0 0",
              "Xafe padp padn vref sp sn r0 r1 r2 r3 c0 c1 c2 c3 os0 os1 os2 os3 os4 os5 iso vbnp vdd 0 afe",
              "* rx_lane's wire caps between the blocks",
              "Cwsp sp 0 {0.15f*wire}", "Cwsn sn 0 {0.15f*wire}", "Cwvbnp vbnp 0 {0.15f*wire}",
              "Cwck ck 0 {0.15f*wire}", "Cwckb ckb 0 {0.15f*wire}",
              "* the slice's two samplers (0 deg on ck, 180 deg on ckb), ideal clocks at the trained PI code",
              "Xs0 sp sn ck s0p s0n vdd 0 sampler", "Xs180 sp sn ckb s1p s1n vdd 0 sampler",
              "Cws0p s0p 0 {0.15f*wire}", "Cws0n s0n 0 {0.15f*wire}",
              "Cws1p s1p 0 {0.15f*wire}", "Cws1n s1n 0 {0.15f*wire}",
              f"Vck ck 0 PWL({ck_pwl})", f"Vckb ckb 0 PWL({ckb_pwl})"]
    blocks, _ = _model_modules()
    lines += [blocks.precharge_nodeset([("xs0", "s0p", "s0n", 0), ("xs180", "s1p", "s1n", 0)])]
    # the lane's maximum step, 1 ps. The eye printed at the sampler input moves by up to 1.5 % in height
    # and 0.008 UI in width with the time grid alone (these clocks' breakpoints against a pwl(time) source
    # at 1, 0.5 or 0.25 ps, at tt, ss and ff; sp-sn within 0.4 mV rms of each other): its worst bit lies
    # at the samplers' kickback, and the bench's alignment takes the best of a 0.5 ps grid, where a flat
    # correlation peak can pick the neighbouring point
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.5p {tstop:.6e} 0 1p",
              "let vpad = v(padp)-v(padn)", "let vsamp = v(sp)-v(sn)",
              "let q0 = v(s0p)-v(s0n)", "let q1 = v(s1p)-v(s1n)",
              "wrdata afe_short.dat vpad vsamp q0 q1", "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def afe_short(args):
    """Bench afe_short: the model's block runs and its training on the short channel (case c) at this
    corner; then the transistor front end and samplers on the short channel at the codes training left
    (setting, DAC code; the PI code through the PI block run's phase law: ck rises at pi_ck[code] +
    n tclk, ckb at pi_ckb[code] + n tclk, the same absolute time axis as the lane, DR4). Prints the eye at
    the sampler input, the samplers' decisions against the bits sent, and the model's eye against it."""
    run_dir, header, netlist, vdd, corner = env_setup(args.mode, args.corner)
    cells, _ = cells_copy(netlist, [], run_dir)
    levels = level_files(args)
    chan = (ROOT / "channel" / CHANNELS["short"][0]).resolve()
    t_start = time.time()
    res_m = model_run(run_dir, header, netlist, vdd, corner, cases=["c"], wave_case="c")
    codes = trained_codes(res_m, "c")
    p = res_m["params"]
    tclk = p["tclk"][0]
    edge = (np.array(p["ck_edge_t"]), np.array(p["ck_edge_v"]))
    flight, hdc = flight_time(run_dir, header, chan)
    t0 = PATTERN_T0
    nbits = args.bits
    bits = prbs7(nbits)
    tstop = t0 + flight + nbits * UI
    ck_pwl, rises0 = sampler_clock(edge, p["pi_ck"][codes["pi"]], tclk, tstop, AFE_CLOCK_START)
    ckb_pwl, rises1 = sampler_clock(edge, p["pi_ckb"][codes["pi"]], tclk, tstop, AFE_CLOCK_START)
    deck = afe_short_deck(header, cells, levels, chan, codes, bits, t0, tstop, ck_pwl, ckb_pwl)
    text, dt = run_ngspice(deck, run_dir, "afe_short", timeout=args.minutes * 60)
    d = read_wrdata(run_dir / "afe_short.dat")
    t = d["time"]
    if t[-1] < tstop * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {t[-1]:.4g} s, short of {tstop:.4g} s")
    res = sampler_eye(d, bits, t0, flight)
    # the decisions: each sampler's latched output just before its next evaluation (3 ps before its
    # clock's next rise), in the order of the rises; both samplers merged by time into one stream
    dec = []
    for rises, q in ((rises0, d["q0"]), (rises1, d["q1"])):
        for tr in rises:
            tq = tr + tclk - 3e-12
            if tq <= t[-1]:
                dec.append((tr, int(np.interp(tq, t, q) > 0)))
    dec.sort()
    # only decisions from the first bit the eye uses on: before it the far end's start is still settling
    t_first = res["t_sp"] + res["first"] * UI - UI
    rx = [b for tr, b in dec if tr >= t_first]
    cmp = compare_bits(rx, bits, first=res["first"])
    if cmp["errors"] is None:
        raise BenchError("the samplers' stream is too short to compare")
    out_m = eye_compare("samp", t, d["vsamp"], *model_wave(res_m, t0), bits, res)
    print(f"# afe_short at {corner}: short channel ({chan.name}), model training case c: setting {codes['boost']} "
          f"(R {codes['rcode']}, C {codes['ccode']}), PI {codes['pi']}, DAC {codes['dac']}; flight {flight * 1e9:.3f} ns, "
          f"{nbits} bits, ngspice {dt:.0f} CPU-s")
    print(f"# sampler clocks: ideal, the pi run's ck edge at pi_ck[{codes['pi']}] = {p['pi_ck'][codes['pi']] * 1e12:.2f} ps and "
          f"pi_ckb = {p['pi_ckb'][codes['pi']] * 1e12:.2f} ps + n x {tclk * 1e12:.1f} ps; decisions read 3 ps before each next rise")
    print(f"# samplers: latency {cmp['latency']} bits, locked {cmp['locked']}; eye at the sampler input: model "
          f"{out_m['samp_eye_m_mv']:.1f} mV, transistors {out_m['samp_eye_t_mv']:.1f} mV")
    print(f"eye_height_mv = {res['eye_height_mv']:.4g}")
    print(f"eye_width_ui = {res['eye_width_ui']:.4g}")
    print(f"sampler_errors = {cmp['errors']}")
    print(f"sampler_bits = {cmp['bits']}")
    print_code_set(codes)
    print(f"model_eye_error_pct = {abs(out_m['samp_err_signed_pct']):.3g}")
    print(f"model_eye_error_signed_pct = {out_m['samp_err_signed_pct']:.3g}")
    print(f"afe_short_run_s = {time.time() - t_start:.0f}")
    print_times()
    if args.png:
        made = time.strftime("%Y-%m-%d %H:%M")
        title = (f"eurus-span afe_short, sampler input sp-sn, {corner}, short channel, transistors (afe + samplers)\n"
                 f"trained codes: setting {codes['boost']} PI {codes['pi']} DAC {codes['dac']}; "
                 f"made by: python3 model/run.py {' '.join(sys.argv[1:])} ({made})")
        res.update(prbs_errors=cmp["errors"], prbs_bits=cmp["bits"])
        eye_png(d, res, Path(args.png), title, args)
    return 0


def model_wave(res_m, t0):
    """The model's waveform file of the case asked for: (time on the bench's axis, sampler input)."""
    w = np.loadtxt(res_m["wave"], comments="#", ndmin=2)
    return w[:, 0] + t0, w[:, 3]


# ----------------------------------------------------------------------------------------------------
# bench wire2x: the timing margin with every wire load doubled against the nominal (R3-1)

def header_with_wire(header, wire, out):
    """A copy of the corner's header with `.param wire` set to wire (the header must hold one such line)."""
    text = Path(header).read_text()
    pat = re.compile(r"(?im)^(\s*\.param\s+wire\s*=\s*)\S+\s*$")
    if len(pat.findall(text)) != 1:
        raise BenchError(f"{header} does not hold exactly one '.param wire = ...' line")
    Path(out).write_text(pat.sub(lambda m: f"{m[1]}{wire}", text))
    return Path(out).resolve()


def wire2x(args):
    """Bench wire2x: in one run, the model's block runs and its training on the long channel (case a)
    with the bathtub, at wire = 1 and at wire = 2 (each from its own copy of the corner's header; the
    model built once, as its build reads no parameter file); prints both margins, margin_delta_ui =
    |margin at wire = 2 - margin at wire = 1| (the row's absolute value, R3-1) and the signed difference
    beside it."""
    run_dir, header, netlist, vdd, corner = env_setup(args.mode, args.corner)
    _, rnm = _model_modules()
    try:
        exe = rnm.build(run_dir, run_dir / "build_log.txt")
    except rnm.ModelError as err:
        raise BenchError(f"model: {err}")
    m = {}
    for w in (1, 2):
        sub = run_dir / f"wire{w}"
        sub.mkdir(parents=True, exist_ok=True)
        (sub / ".spiceinit").write_text((run_dir / ".spiceinit").read_text())
        hw = header_with_wire(header, w, sub / "header.spice")
        res = model_run(sub, hw, netlist, vdd, corner, cases=["a"], exe=exe)
        r = res["cases"]["a"]
        fig = res["figures"]
        if fig.get("timing_margin_ui") is None:
            raise BenchError(f"the model gave no timing margin at wire = {w}")
        m[w] = fig["timing_margin_ui"]
        print(f"# wire = {w}: trained setting {r.get('setting')} PI {r.get('pi_code')} DAC {r.get('dac_code')}; "
              f"margin 0 deg {fig['timing_margin_0deg_ui']:.4f} UI, 180 deg {fig['timing_margin_180deg_ui']:.4f} UI")
    delta = m[2] - m[1]
    print(f"margin_wire1_ui = {m[1]:.4g}")
    print(f"margin_wire2_ui = {m[2]:.4g}")
    print(f"margin_delta_ui = {abs(delta):.4g}")
    print(f"margin_delta_signed_ui = {delta:.4g}")
    print_times()
    return 0


# ----------------------------------------------------------------------------------------------------
# bench lane20: the stretch row "PRBS7 error-free at 20 Gb/s on the long channel at typical, bits compared
# at the demultiplexer outputs"

def lane20(args):
    """Bench lane20: the lane bench (lane()) at 20 Gb/s. EURUS_RATE=20g, set above before benchlib is
    imported, gives bench/clocks_10g.sp (10 GHz quadrature clocks at bench/clocks.sp's levels) and a bit
    time of 50 ps to every piece: the far end's PWL, the model's block runs (model/blocks.py: channel
    pulses of a 50 ps bit, the PI's phase law, the sampler's clock edge and the kickback at 10 GHz) and
    the model (its UI, word time and ck2g from the parameter file). So the codes are the RTL's training
    at 20 Gb/s on the long channel from reset in the model (case a), read back from its registers; then
    the whole transistor lane at 20 Gb/s on them, d[7:0] read at ck2g's capture edge and compared with
    the bits sent in the one written order, over latency only, as the lane bench does."""
    from benchlib import RATE, CLOCKS_SP, FCLK
    if RATE != "20g" or abs(UI - 50e-12) > 1e-18:
        raise BenchError(f"lane20 runs at 20 Gb/s: benchlib has EURUS_RATE {RATE}, UI {UI * 1e12:g} ps")
    print(f"# lane20: {1e-9 / UI:g} Gb/s, UI {UI * 1e12:g} ps, bench clocks {FCLK / 1e9:g} GHz from "
          f"{CLOCKS_SP.relative_to(ROOT)}; " + ("codes from the file given by hand, NOT from training"
          if args.codes else "codes from the model's training at 20 Gb/s (case a, long channel, from reset), "
          "read from its registers; not from a sweep"))
    return lane(args)


def add_lane_options(ap):
    """The options of the lane bench's runs (the sweep in bench/sweep.py takes the same)."""
    ap.add_argument("--standin", default=os.environ.get("LANE_STANDIN", ""),
                    help="leaf cells to replace by bench/standin/NAME.sp: 'all' or NAME,NAME (default none)")
    ap.add_argument("--levels", default=os.environ.get("LANE_LEVELS", ""),
                    help="a folder for level files not yet in netlist/ (scratch work only)")
    ap.add_argument("--channel", default=os.environ.get("LANE_CHANNEL", ""),
                    help="long or short (channel/long.sp, channel/short.sp), or a channel file (default long)")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS),
                    help="corner of the own header when no signoff environment is set (default tt)")
    ap.add_argument("--wire", type=int, default=1, choices=[1, 2],
                    help="wire load of the own header when no signoff environment is set (make lane-wire2x: 2)")
    ap.add_argument("--codes", default="", help="codes file (default model/codes_tt.txt)")
    ap.add_argument("--bits", type=int, default=PATTERN_BITS, help="PRBS7 bits sent")
    ap.add_argument("--png", default="", help="write the eye at the sampler input to this PNG")
    ap.add_argument("--analyse-only", action="store_true", help=argparse.SUPPRESS)
    ap.add_argument("--minutes", type=float, default=55, help="time-out of one ngspice run")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("LANE_JOBS", "1")), help="sweep: parallel runs")
    return ap


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("mode", choices=["lane", "model", "afe_short", "wire2x", "lane20"])
    add_lane_options(ap)
    ap.add_argument("--png-bathtub", default="", help="model: write the bathtub at the trained codes to this PNG")
    ap.add_argument("--png-trace", default="", help="model: write the training trace (scan maps) to this PNG")
    ap.add_argument("--progress", action="store_true",
                    help="print a line at each phase and the transient's simulated time as it goes (make lane)")
    args = ap.parse_args(argv)
    global PROGRESS
    PROGRESS = args.progress
    try:
        from benchlib import RATE
        if (RATE == "20g") != (args.mode == "lane20"):
            raise BenchError(f"mode {args.mode} with EURUS_RATE {RATE}: lane20 alone runs at 20 Gb/s")
        return {"lane": lane, "model": model, "afe_short": afe_short, "wire2x": wire2x,
                "lane20": lane20}[args.mode](args)
    except BenchError as err:
        print(f"error: {err}", file=sys.stderr)
    except subprocess.TimeoutExpired:
        print("error: ngspice timed out", file=sys.stderr)
    print_times()
    return 1


if __name__ == "__main__":
    sys.exit(main())
