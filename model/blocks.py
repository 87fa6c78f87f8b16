#!/usr/bin/env python3
"""eurus-span: the model's block runs. Writes model_params.txt (the parameter file of the real-number
model, format in the helpers' note "The model's parameter file") at one corner from short ngspice runs of
the transistor cells through the corner header and the cells netlist, the levels of netlist/ and the
channels of channel/.

    python3 model/blocks.py [--corner tt] [--out FILE]
    from blocks import write_params; write_params(run_dir, header, netlist, vdd, corner, out_path)

By hand (no signoff environment) it works in build/blocks_run/ with a header for --corner
(benchlib.env_setup("blocks", corner)); under signoff it takes $SIGNOFF_DIR, $SIGNOFF_HEADER,
$SIGNOFF_NETLIST. Figures typed in here are the specification's assumptions only: the 2 mV rms pad
noise, the 16 GHz noise bandwidth, the UI and the far end's source (0.4 V open circuit, 25 ps 0-100 %
edges, 50 ohm and 150 fF a side, from bench/benchlib.py); the bench clocks' levels are read from bench/clocks.sp
at run time. Every other number is simulated.

The runs (each prints its CPU seconds; ngspice single-threaded, one run at a time: a bench gets one core;
about 3 CPU-min a corner in all):
  chan_ac   far end (50 ohm + 150 fF a side) -> long / short channel -> pads loaded by the afe at boost
            setting 10 (rx_term, rx_iso off, CTLE, LA, os_dac at 32, bias): AC on a linear grid (31.25 MHz
            to 160 GHz), V(pad) / V(source); times the trapezoid pulse's spectrum, IFFT -> ch_long_p,
            ch_short_p (the flight time stays in t0).
  fe_ac     16 afe copies, one per boost setting, the pads driven by an ideal floating differential
            source (the common mode stays rx_term's): AC pad -> cop-con (LA input) -> fe_h_S, fe_gdc,
            fe_noise (through the LA's normalised response too); the LA's AC (outp-outn over cop-con, the two samplers as its load) -> la_h, la_gain;
            the pad current of each copy -> the input admittance of each setting (the check that the
            channel pulses may be taken with setting 10's load).
  la        setting 10, pads at zero differential: op (LA input and output common mode); a DC sweep of the
            pad differential (the LA driven by the CTLE itself, at the CTLE's own output common mode) ->
            la_vin, la_vout; .noise at the LA output and at its input (Sparse solver, never KLU) ->
            la_noise (the afe's own noise at the decision node: the LA input through the LA's normalised
            taps, where the model decides).
  dac       setting 10, pads at zero differential: op at each of the 64 DAC codes -> dac_v; codes 0 and 63
            again at settings 0 and 15 (the CTLE load's dependence on the setting, printed).
  pi        clkgen (pi, c2mos, dividers) driving the slice (samplers, retiming, demuxes), the bias cell,
            rx_lane's wire loads, bench clocks and supplies from bench/benchlib.py; the six code lines step
            0..63 in one transient, 1.5 clock periods a code -> pi_ck, pi_ckb.
  kick      setting 10's afe, pads held at +0.2 V, the two samplers on its outputs clocked by ck's edge
            from the pi run and its mirror at 8 GHz: the disturbance of the sampler inputs after each
            clock edge -> kick_t0, kick_v (the samplers' kickback on the LA output, for a decided 1).
  samp_*    copies of the sampler on an input step shaped like the LA's output (its common mode, its
            limited swing, its linear edge), clocked by ck's own edge from the pi run; the step time at
            which the decision flips, by a coarse and then a fine sweep -> samp_ap.
  check     self-check (only when asked: the bench `model` and this script by hand print it): far end +
            long channel + afe at setting 10, one +1 bit, transient; the pulse at the LA input against
            ch_long_p convolved with fe_h_10 (peak, its time, rms over -4..+8 UI).
"""
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # numpy's BLAS on one thread: a bench process takes one core
import argparse
import math
import re
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "bench"))
import benchlib  # noqa: E402
from benchlib import ROOT, UI, FCLK, BenchError, read_wrdata, boost_table, crossings  # noqa: E402


# ---- the specification's assumptions (the only figures typed in) ----------------------------------
PAD_NOISE = 2e-3            # V rms differential at the pad, white (architecture, "The bench world")
NOISE_BW = 16e9             # Hz, the stated noise bandwidth
DT = UI / 128               # grid of every sampled response
TCLK = 1.0 / FCLK           # the bench I clock's period (benchlib: 8 GHz)
VSRC = benchlib.VSRC_OD / 2  # far end: open-circuit differential level of one bit (+0.2 V)
EDGE = benchlib.EDGE        # far end: 0-100 % linear edge (25 ps)
S_CHECK = 10                # the setting of the self-check and of the channel pulses' load
F_MAX = 160e9               # top of every AC grid: the pulse's spectrum is below 1e-3 of its DC value
                            # there (edges and UI) and the pads' 150 fF short the channel's output
F_MAX_FE = 160e9            # top of the front-end grid (cut at 100 GHz, the CTLE's boost is still there and the
                            # cut rang: 1 % of the taps' sum lay 30-90 ps before t = 0)
T_CH = 32e-9                # channel AC window: 1/df (long flight 5.7 ns plus its tail; wrap-round after 32 ns)
T_FE = 8e-9                 # front-end AC window: 1/df (CTLE and LA responses die within 2 ns)
LEVELS = ["ctle", "la", "afe", "clkgen", "slice"]
CPU = {}                    # run name -> CPU seconds of its ngspice child
PROGRESS = None             # a caller's hook, called with (run name, CPU seconds) after each run


# ----------------------------------------------------------------------------------------------------
# running ngspice (benchlib's log checks; the CPU time of the child from wait4)

def ngspice(deck, run_dir, name, timeout=900):
    """benchlib's runner (its log checks), with the ngspice child's CPU time recorded and printed."""
    text, cpu = benchlib.run_ngspice(deck, run_dir, name, timeout=timeout)
    CPU[name] = cpu
    print(f"# run {name}: {cpu:.1f} CPU-s", flush=True)
    if PROGRESS:
        PROGRESS(name, cpu)
    return text


def echo_values(text, key):
    """Lines 'key = number' echoed by a deck."""
    vals = re.findall(rf"(?m)^{re.escape(key)}\s*=\s*(\S+)", text)
    if not vals:
        raise BenchError(f"the run printed no '{key} = ...' line")
    return [float(v) for v in vals]


# ----------------------------------------------------------------------------------------------------
# deck pieces

def includes(header, netlist, extra=()):
    return ([f".include {header}", f".include {netlist}"] +
            [f".include {ROOT / 'netlist' / (n + '.sp')}" for n in LEVELS] + [f".include {e}" for e in extra])


# (R code, C code) by setting in place of netlist/boost_table.txt when set: bench/boost_sweep.py takes
# 16 candidate pairs at a time through run_fe this way (a design aid; the benches never set it)
CODES = None


def setting_codes(s):
    if CODES is not None:
        return CODES[s]
    table, _ = boost_table()
    if s not in table:
        raise BenchError(f"boost_table.txt has no setting {s}")
    return table[s]


def subckt_ports(level, name=None):
    """The port names of .subckt NAME in netlist/LEVEL.sp (continuation lines joined)."""
    name = name or level
    text = (ROOT / "netlist" / f"{level}.sp").read_text()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not m:
        raise BenchError(f"netlist/{level}.sp has no .subckt {name}")
    return m[1].split()


def instance(inst_name, level, conn):
    """An instance line of a level, its nodes given by port name (so a port added to the level is met by
    name: a port this script does not know fails the run, it is never left open)."""
    ports = subckt_ports(level)
    missing = [p for p in ports if p not in conn]
    if missing:
        raise BenchError(f"netlist/{level}.sp has ports {missing} that model/blocks.py does not connect")
    return f"{inst_name} " + " ".join(conn[p] for p in ports) + f" {level}"


def afe_inst(tag, padp, padn, s, out=("", ""), os_nodes=None, samplers=True, code_nodes=False):
    """One afe copy at boost setting s (codes as static levels hi/lo), the bench reference voltage (net vref,
    benchlib.reference_source(), included once by the deck) into its bias cell, os_dac at code 32 unless os_nodes is given, rx_lane's wire caps on its outputs and, as the
    LA's load, the two samplers of the slice with their clock held low (precharge: the input pairs' gates
    as the LA output sees them between decisions)."""
    rc, cc = setting_codes(s)
    osn = (os_nodes or " ".join(["lo"] * 5 + ["hi"])).split()
    op, on = out[0] or f"o{tag}p", out[1] or f"o{tag}n"
    conn = dict(padp=padp, padn=padn, vref="vref", outp=op, outn=on, iso="lo", vbnp=f"vbnp{tag}",
                vdd="vdd", vss="0")
    if code_nodes:          # the deck drives r0..r3, c0..c3 itself
        conn.update({f"{x}{k}": f"{x}{k}" for x in "rc" for k in range(4)})
    else:
        conn.update({f"r{k}": "hi" if (rc >> k) & 1 else "lo" for k in range(4)})
        conn.update({f"c{k}": "hi" if (cc >> k) & 1 else "lo" for k in range(4)})
    conn.update({f"os{k}": osn[k] for k in range(6)})
    lines = [f"* afe copy {tag}: setting {s} (R code {rc}, C code {cc}), iso off (0) where the afe has it",
             instance(f"Xa{tag}", "afe", conn),
             f"Cw{tag}p {op} 0 {{0.15f*wire}}", f"Cw{tag}n {on} 0 {{0.15f*wire}}"]
    if samplers:
        lines += [f"Xs0{tag} {op} {on} lo q0{tag}p q0{tag}n vdd 0 sampler",
                  f"Xs1{tag} {op} {on} lo q1{tag}p q1{tag}n vdd 0 sampler"]
    return lines, op, on


def power_lines(rshunt=False):
    """Supply, the bench reference voltage into every bias cell (benchlib.reference_source(), net vref)
    and static code levels. With rshunt, the lane bench's 100 Mohm shunt on every node
    (bench/benchlib.py, supplies()), for the DAC deck only: there rx_iso's gate nodes gp/gn, which hang on its
    pass switches alone, stopped the operating point after a code change on a singular matrix. (In the
    16-copy front-end deck the shunt itself led gmin stepping through a singular matrix at a DAC
    inverter; without it that deck converges cleanly.) 1e-8 S is beside the CTLE's 5e-3 S loads."""
    return (["Vvdd vdd 0 {vdd}"] + benchlib.reference_source() + ["Vlo lo 0 0", "Vhi hi 0 {vdd}"] +
            ([".option rshunt=1e8"] if rshunt else []))


# ----------------------------------------------------------------------------------------------------
# spectra and taps

def grid(T, fmax=None):
    """Linear AC grid: df = 1/T up to fmax (no point at 0 Hz; the DC value comes from a 1 kHz run)."""
    df = 1.0 / T
    K = int(round((fmax or F_MAX) / df))
    return df, K


def taper(f, fmax):
    """cos^2 taper from 0.7 fmax to fmax: keeps the IFFT of a response cut at fmax free of ringing."""
    x = np.clip((f - 0.7 * fmax) / (0.3 * fmax), 0.0, 1.0)
    return np.cos(0.5 * np.pi * x) ** 2


def to_time(H0, Hf, T, times_dt=False):
    """Continuous-time spectrum (H0 at 0 Hz, Hf on k/T, k = 1..K) -> samples on the DT grid over one
    window T. With times_dt the samples are h(t) * DT (taps), else h(t) (a waveform: the spectrum is
    that of a waveform of finite energy, e.g. the pulse's)."""
    N = int(round(T / DT))
    spec = np.zeros(N // 2 + 1, dtype=complex)
    K = len(Hf)
    if K + 1 > len(spec):
        raise BenchError("AC grid beyond the DT grid's Nyquist frequency")
    spec[0] = H0
    spec[1:K + 1] = Hf * taper(np.arange(1, K + 1) / T, K / T)
    x = np.fft.irfft(spec, n=N)          # = sum H e^{j2pi f t} df * DT ... scaled below
    return x if times_dt else x / DT


def trim(x, rel=1e-4, pre=16, max_len=None):
    """Index range [a, b) of x that holds everything above rel x peak, with pre samples ahead; with
    max_len, only x[:max_len] is searched (the window's end holds the wrapped pre-ringing)."""
    xs = x[:max_len] if max_len else x
    big = np.nonzero(np.abs(xs) > rel * np.abs(x).max())[0]
    a = max(int(big[0]) - pre, 0)
    b = int(big[-1]) + 1
    return a, b


def trim_sum(x, limit, rel=1e-4, tol=1e-3, pre=8):
    """Index range [a, b) of x[:limit] for a response whose sum matters (taps): a as in trim(), b past both
    the last sample above rel x peak and the last point where the running sum is more than tol away
    from the sum over x[:limit] (a slow tail of tiny samples can hold percents of the DC gain)."""
    xs = x[:limit]
    a, b = trim(x, rel=rel, pre=pre, max_len=limit)
    cs = np.cumsum(xs)
    off = np.nonzero(np.abs(cs - cs[-1]) > tol * abs(cs[-1]))[0]
    if len(off):
        b = max(b, int(off[-1]) + 2)
    return a, min(b, limit)


def pulse_spectrum(f):
    """The far end's bit: +VSRC from 0 to UI, 25 ps linear edges centred at 0 and UI (rect of UI
    convolved with a box of EDGE / EDGE)."""
    return VSRC * UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-1j * np.pi * f * UI)


def band_rms(f, h, bw):
    """rms over 0..bw of unit white noise through |h| (trapezoid on the grid)."""
    keep = f <= bw * (1 + 1e-9)
    ff, p = f[keep], np.abs(h[keep]) ** 2
    if ff[-1] < bw * (1 - 1e-6):
        raise BenchError("AC data stop below the noise bandwidth")
    return math.sqrt(float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(ff))) / bw)


# ----------------------------------------------------------------------------------------------------
# run: channel pulses

def run_chan(ctx):
    """Far end -> channel -> pads loaded by the afe at setting S_CHECK. The 100 nF coupling caps of the
    lane are left out: above 1 MHz they are a short (under 0.002 ohm at the grid's first point), and
    their 10 us droop lies far beyond the 32 ns window."""
    df, K = grid(T_CH)
    lines = ["* eurus-span blocks: channel pulses at the pad, AC (written by model/blocks.py)"]
    lines += includes(ctx.header, ctx.netlist, [ROOT / "channel" / "long.sp", ROOT / "channel" / "short.sp"])
    lines += power_lines()
    for ch in ("long", "short"):
        lines += [f"* far end into the {ch} channel: 1 V differential open circuit, 50 ohm and 150 fF a side",
                  f"Vf{ch}p sp{ch} 0 dc 0 ac 0.5", f"Vf{ch}n sn{ch} 0 dc 0 ac -0.5",
                  f"Rf{ch}p sp{ch} fp{ch} 50", f"Rf{ch}n sn{ch} fn{ch} 50",
                  f"Cf{ch}p fp{ch} 0 150f", f"Cf{ch}n fn{ch} 0 150f",
                  f"Xch{ch} fp{ch} fn{ch} pp{ch} pn{ch} chan_{ch}"]
        lines += afe_inst(ch, f"pp{ch}", f"pn{ch}", S_CHECK, samplers=False)[0]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              "ac lin 2 1k 2k",
              "let l0 = real(v(pplong)-v(pnlong))", "let s0 = real(v(ppshort)-v(pnshort))",
              "let l00 = mean(l0)", "let s00 = mean(s0)",
              "echo \"hdc_long = $&l00\"", "echo \"hdc_short = $&s00\"",
              f"ac lin {K} {df:.6e} {K * df:.6e}",
              "let lr = real(v(pplong)-v(pnlong))", "let li = imag(v(pplong)-v(pnlong))",
              "let sr = real(v(ppshort)-v(pnshort))", "let si = imag(v(ppshort)-v(pnshort))",
              "wrdata chan_ac.dat lr li sr si", "echo DONE", ".endc", ".end"]
    text = ngspice("\n".join(lines) + "\n", ctx.run_dir, "chan_ac")
    d = read_wrdata(ctx.run_dir / "chan_ac.dat")
    f = d["frequency"]
    if len(f) != K or abs(f[0] - df) > 1e-3 * df:
        raise BenchError("chan_ac: unexpected frequency grid")
    out = {}
    for ch, r, i, key in (("long", "lr", "li", "hdc_long"), ("short", "sr", "si", "hdc_short")):
        H0 = echo_values(text, key)[0]
        Hf = d[r] + 1j * d[i]
        P0 = H0 * VSRC * UI
        p = to_time(P0, Hf * pulse_spectrum(f), T_CH)
        a, b = trim(p, rel=1e-3, pre=64, max_len=int(round((T_CH - 2e-9) / DT)))
        out[ch] = dict(t0=a * DT, p=p[a:b], hdc=H0, peak=float(p.max()), tpeak=float(np.argmax(p) * DT),
                       tail=float(np.abs(p[int(round(T_CH / DT)) - 200:]).max() / p.max()))
        print(f"# channel {ch}: DC gain to the pad {H0:.4f}, pulse peak {p.max() * 1e3:.2f} mV at "
              f"{np.argmax(p) * DT * 1e9:.4f} ns, t0 {a * DT * 1e9:.4f} ns, {b - a} samples, "
              f"wrap-round residue {out[ch]['tail']:.1e} of the peak")
    return out


# ----------------------------------------------------------------------------------------------------
# run: front end per setting, the LA's AC, input admittance

def run_fe(ctx):
    df, K = grid(T_FE, F_MAX_FE)
    lines = ["* eurus-span blocks: pad -> LA input per boost setting, LA AC, AC (written by model/blocks.py)"]
    lines += includes(ctx.header, ctx.netlist)
    lines += power_lines()
    lines += ["* DAC code lines shared by the 16 copies: code 32 (zero)"]
    lines += [f"Vos{k} os{k} 0 dc {ctx.vdd if k == 5 else 0}" for k in range(6)]
    for s in range(16):
        lines += [f"* setting {s}: 1 V ac between the pads (floating: the common mode stays rx_term's vcm)",
                  f"Vpd{s} pp{s} pn{s} dc 0 ac 1"]
        # the samplers load the LA's output of the copy whose LA is measured (three stages away from the
        # LA input, they do not reach the CTLE's load)
        lines += afe_inst(str(s), f"pp{s}", f"pn{s}", s, os_nodes=" ".join(f"os{k}" for k in range(6)),
                          samplers=(s == S_CHECK))[0]
    vecs = []
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for tagrun, cmd in (("dc", "ac lin 2 1k 2k"), ("lin", f"ac lin {K} {df:.6e} {K * df:.6e}")):
        ctl.append(cmd)
        vecs = []
        for s in range(16):
            ctl += [f"let fr{s} = real(v(xa{s}.cop)-v(xa{s}.con))", f"let fi{s} = imag(v(xa{s}.cop)-v(xa{s}.con))",
                    f"let yr{s} = real(-i(vpd{s}))", f"let yi{s} = imag(-i(vpd{s}))"]
            vecs += [f"fr{s}", f"fi{s}", f"yr{s}", f"yi{s}"]
        ctl += [f"let lr = real(v(o{S_CHECK}p)-v(o{S_CHECK}n))", f"let li = imag(v(o{S_CHECK}p)-v(o{S_CHECK}n))"]
        vecs += ["lr", "li"]
        ctl.append(f"wrdata fe_{tagrun}.dat " + " ".join(vecs))
    ctl += ["echo DONE", ".endc", ".end"]
    ngspice("\n".join(lines + ctl) + "\n", ctx.run_dir, "fe_ac")
    d0 = read_wrdata(ctx.run_dir / "fe_dc.dat")
    d = read_wrdata(ctx.run_dir / "fe_lin.dat")
    f = d["frequency"]
    if len(f) != K:
        raise BenchError("fe_ac: unexpected frequency grid")
    res = dict(h={}, t0={}, gdc=[], noise=[], b8=[], Y={})
    f_all = np.concatenate([[0.0], f])
    N = int(round(T_FE / DT))
    for s in range(16):
        H0 = complex(d0[f"fr{s}"][0], d0[f"fi{s}"][0])
        Hf = d[f"fr{s}"] + 1j * d[f"fi{s}"]
        # the IFFT's 0 Hz bin: the grid's first point (125 MHz), not the 1 kHz value. Between 1 kHz and
        # 125 MHz the afe's gain moves by up to about 1 % (a slow tail of nanoseconds and more, which an
        # 8 ns window cannot hold); a 0 Hz bin off the grid's trend would spread that difference over the
        # whole window. fe_gdc stays the 1 kHz value; the taps sum to the gain at 125 MHz.
        Hw = Hf[0].real
        taps = to_time(Hw, Hf, T_FE, times_dt=True)
        # the taps' start: the response rotated by 128 samples (62.5 ps) so that any small pre-ringing of
        # the cut band sits ahead of t = 0 rather than at the window's end
        taps = np.roll(taps, 128)
        a, b = trim_sum(taps, int(round(T_FE / DT)) - 256)
        res["h"][s] = taps[a:b]
        res["t0"][s] = (a - 128) * DT
        res["gdc"].append(H0.real)
        res.setdefault("Hall", {})[s] = np.concatenate([[H0.real], Hf])   # for the noise, below
        h8 = np.interp(8e9, f, np.abs(Hf))
        res["b8"].append(20 * math.log10(h8 / abs(H0.real)))
        res["Y"][s] = d[f"yr{s}"] + 1j * d[f"yi{s}"]
        res.setdefault("sum_dc", []).append(float(np.sum(res["h"][s]) / H0.real - 1.0))
        if abs(np.sum(res["h"][s]) - Hw) > 0.01 * abs(Hw):
            raise BenchError(f"fe setting {s}: trimmed taps sum {np.sum(res['h'][s]):.4f} against the gain at "
                             f"the grid's first point {Hw:.4f}")
    # the LA: outp-outn over cop-con at setting S_CHECK (samplers as its load)
    s = S_CHECK
    Hin0 = complex(d0[f"fr{s}"][0], d0[f"fi{s}"][0])
    Hin = d[f"fr{s}"] + 1j * d[f"fi{s}"]
    Lo0 = complex(d0["lr"][0], d0["li"][0])
    Lo = d["lr"] + 1j * d["li"]
    la0 = (Lo0 / Hin0).real
    Hla = Lo / Hin / la0
    taps = np.roll(to_time(Hla[0].real, Hla, T_FE, times_dt=True), 128)
    a, b = trim_sum(taps, int(round(T_FE / DT)) - 256)
    res["la_gain"] = la0
    res["la_h"] = taps[a:b] / np.sum(taps[a:b])
    res["la_t0"] = (a - 128) * DT
    mag = np.abs(Hla)
    i3 = np.nonzero(mag < 10 ** (-3 / 20))[0]
    res["la_bw"] = float(f[i3[0]]) if len(i3) else float("nan")
    res["la_loss8"] = -20 * math.log10(np.interp(8e9, f, mag))
    res["f"] = f
    res["Hla"] = Hla
    # the pad's noise at the decision node (the LA input through the LA's linear taps, where the model
    # decides): 2 mV rms flat over 0..NOISE_BW at the pad, through each setting's whole response and
    # the LA's normalised response, the same path the signal takes to that node
    hla_all = np.concatenate([[1.0], Hla])
    for k in range(16):
        res["noise"].append(PAD_NOISE * band_rms(f_all, res["Hall"][k] * hla_all, NOISE_BW))
    # input admittance of each setting against setting S_CHECK's, 0..16 GHz
    band = f <= NOISE_BW
    ref = res["Y"][S_CHECK]
    res["ydiff"] = max(float(np.max(np.abs(res["Y"][k][band] - ref[band]) / np.abs(ref[band]))) for k in range(16))
    return res


# ----------------------------------------------------------------------------------------------------
# run: DAC codes, the LA's DC transfer, noise

def run_dac(ctx):
    """One afe copy at setting S_CHECK (no samplers: they draw no DC current), pads at zero differential:
    an operating point at each of the 64 codes. (A DC sweep of a code voltage through B sources was
    tried: every point fell back to gmin stepping, 70 CPU-s; separate op runs cost 0.15 CPU-s each.)"""
    lines = ["* eurus-span blocks: the offset DAC at its 64 codes (written by model/blocks.py)"]
    lines += includes(ctx.header, ctx.netlist)
    lines += power_lines(rshunt=True)
    lines += [f"Vos{k} os{k} 0 dc 0" for k in range(6)]
    osn = " ".join(f"os{k}" for k in range(6))
    lines += ["* pads at zero differential (a floating source; the common mode is rx_term's)", "Vpd pp pn dc 0"]
    rc, cc = setting_codes(S_CHECK)
    lines += [f"V{x}{k} {x}{k} 0 dc {ctx.vdd if (v >> k) & 1 else 0}" for x, v in (("r", rc), ("c", cc))
              for k in range(4)]
    lines += afe_inst("d", "pp", "pn", S_CHECK, os_nodes=osn, samplers=False, code_nodes=True)[0]
    ctl = [".control"]
    def at(code, tag):
        return ([f"alter vos{k} dc = {ctx.vdd if (code >> k) & 1 else 0}" for k in range(6)] +
                ["op", "let dv = v(xad.cop)-v(xad.con)", f"echo \"{tag} {code} $&dv\""])
    for code in range(64):
        ctl += at(code, "dac")
    # the same afe at the weakest and the strongest setting, codes 0 and 63: does the CTLE's load (which
    # turns the DAC current into the voltage) depend on the setting?
    for s in (0, 15):
        r, c = setting_codes(s)
        ctl += [f"alter v{x}{k} dc = {ctx.vdd if (v >> k) & 1 else 0}" for x, v in (("r", r), ("c", c))
                for k in range(4)]
        ctl += at(0, f"dac_s{s}") + at(63, f"dac_s{s}")
    ctl += ["echo DONE", ".endc", ".end"]
    text = ngspice("\n".join(lines + ctl) + "\n", ctx.run_dir, "dac")
    dac = np.full(64, np.nan)
    for m in re.finditer(r"(?m)^dac (\d+) (\S+)", text):
        dac[int(m[1])] = float(m[2])
    if np.isnan(dac).any():
        raise BenchError("dac: not every code printed its voltage")
    span = {S_CHECK: dac[63] - dac[0]}
    for s in (0, 15):
        v = {int(m[1]): float(m[2]) for m in re.finditer(rf"(?m)^dac_s{s} (\d+) (\S+)", text)}
        if sorted(v) != [0, 63]:
            raise BenchError(f"dac: setting {s} did not print codes 0 and 63")
        span[s] = v[63] - v[0]
    return dac, span


def run_la(ctx):
    """Setting S_CHECK with the samplers as the LA's load, DAC at code 32, pads driven by a floating
    source: the op (LA input and output common mode), a DC sweep of the pad differential over +-0.3 V
    (three times the far end's largest pad signal; the LA driven by the CTLE itself, at the CTLE's own
    output common mode: LA input vs LA output; at tt the LA input then spans +-0.125 V. At +-0.4 V the
    LA at 1.2 mA fell 0.4 uV over the sweep's first step, fully limited, and the model's monotonic table
    refused it), and two .noise runs
    (Sparse solver, the default here; KLU breaks .noise): at the LA output and at the LA input.
    The sweep runs at reltol 1e-4, the noise at the default 1e-3: fully limited, the LA output rises 0.2 to
    0.7 uV a step, and at the default the sweep's first point, an operating point from scratch, stopped
    37 nV above the next (tt, la_out's output common mode at vdd - 0.22 V); at 1e-5 that first point found
    no operating point at ss devices at 0 C."""
    s = S_CHECK
    lines = ["* eurus-span blocks: LA DC transfer from the CTLE, noise (written by model/blocks.py)"]
    lines += includes(ctx.header, ctx.netlist)
    lines += power_lines()
    lines += [f"Vpd{s} pp{s} pn{s} dc 0 ac 1"]
    lines += afe_inst(str(s), f"pp{s}", f"pn{s}", s)[0]
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "op",
           f"let cmi = (v(xa{s}.cop)+v(xa{s}.con))/2", f"let cmo = (v(o{s}p)+v(o{s}n))/2",
           "echo \"la_in_cm = $&cmi\"", "echo \"la_out_cm = $&cmo\"",
           "option reltol=1e-4", f"dc vpd{s} -0.3 0.3 0.003",
           f"let vin = v(xa{s}.cop)-v(xa{s}.con)", f"let vout = v(o{s}p)-v(o{s}n)",
           f"let cmin = (v(xa{s}.cop)+v(xa{s}.con))/2",
           "wrdata la_dc.dat vin vout cmin", "option reltol=1e-3",
           f"noise v(o{s}p,o{s}n) vpd{s} lin 256 62.5meg 16g",
           "setplot previous", "wrdata la_noise_out.dat onoise_spectrum",
           f"noise v(xa{s}.cop,xa{s}.con) vpd{s} lin 256 62.5meg 16g",
           "setplot previous", "wrdata la_noise_in.dat onoise_spectrum",
           "echo DONE", ".endc", ".end"]
    text = ngspice("\n".join(lines + ctl) + "\n", ctx.run_dir, "la")
    d = read_wrdata(ctx.run_dir / "la_dc.dat")
    vin, vout = d["vin"], d["vout"]
    if not (np.all(np.diff(vin) > 0) and np.all(np.diff(vout) > 0)):
        raise BenchError("la: the LA's DC transfer is not monotonic")
    no = read_wrdata(ctx.run_dir / "la_noise_out.dat")
    ni = read_wrdata(ctx.run_dir / "la_noise_in.dat")
    return dict(in_cm=echo_values(text, "la_in_cm")[0], out_cm=echo_values(text, "la_out_cm")[0],
                vin=vin, vout=vout, cmin=d["cmin"], nf=no["frequency"], nout=no["onoise_spectrum"],
                nin=ni["onoise_spectrum"])


def la_noise(la, fe):
    """The afe's own noise (CTLE, DAC, LA, bias; the pads held by an ideal source, so the termination's
    noise is the pad noise's part) at the decision node (the LA input through the LA's normalised linear
    taps): the LA-output PSD over the LA's DC gain squared, integrated 0..NOISE_BW (the 0..62.5 MHz bin
    at the first point's density). Also the part that is the CTLE's (the PSD at cop-con through the
    LA's normalised response) and the LA's alone (the difference)."""
    f = la["nf"]
    hla = np.interp(f, fe["f"], np.abs(fe["Hla"]))
    psd_tot = (la["nout"] / fe["la_gain"]) ** 2
    psd_ctle = (la["nin"] * hla) ** 2
    ff = np.concatenate([[0.0], f])
    def integ(p):
        pp = np.concatenate([[p[0]], p])
        return math.sqrt(float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(ff))))
    tot, ctle = integ(psd_tot), integ(psd_ctle)
    return tot, ctle, math.sqrt(max(tot ** 2 - ctle ** 2, 0.0))


# ----------------------------------------------------------------------------------------------------
# run: PI and clocks on the real load

def run_pi(ctx, data_cm, data_diff, maxstep=2e-12, n_first=6, per=6.5):
    """clkgen (pi, c2mos, the first divider) driving the slice's samplers and retiming latches, the bias
    cell giving vbn (its PI branch vbnp, as in the lane), rx_lane's wire caps on ck, ckb, ck4, ck2; the slice's data inputs static at the LA
    output's common mode +-data_diff/2; bench clocks and supplies as bench/benchlib.py makes them. The 18
    code lines step through codes 0, 1, .. 63 together (10 ps edges, as from one register) in one transient.

    clkgen and the slice are taken from netlist/ as written, less what hangs on ck4 and ck2 alone and so
    loads neither ck nor ckb: the slice's two demultiplexers and its ck2g buffer, clkgen's second
    divider. Left out (with the former PI), with no load put in their place, the phase law moved by at
    most 0.0014 ps at tt, ss and ff (0.0005 ps at ss and ff with doubled wire loads) and the time points
    stayed the same; the CPU time fell to 0.55 of the whole deck's at tt. The operating point converged
    at all five (a deck without the demultiplexers once met a singular matrix at a divider node at ff).
    The retiming latches do load ck and ckb: without them the law moved by up to 0.17 ps.

    Cost and windows: clkgen has 134 devices (the PI 80); its PI's tails follow a code line through a
    smoothing filter (cells/pi.sch: near 220 ps at tt, 300 ps at ss, 150 ps at ff), so each code holds for
    W = 6.5 clock periods + one PI step (T/64), 2.7 time constants at ss: the windows slide with the phase
    law, so the PI output's zero crossings sit at the same offsets u, u + T/2, u + T after every code change
    (ck and ckb in turn). The first change is placed so that u is near a quarter period (the change falls
    between two crossings, never on one: a change on a crossing bends that edge and the c2mos input coupling
    carries the error on). Of each code the rises in the last period of its window, from (per - 0.74) T to
    (per + 0.26) T after its change, are taken, one ck and one ckb; the run fails if a window holds any other
    count. The run ends with code 63's window. At tt the law from 4.5 periods a code lay within 0.25 ps of
    this one (INL 0.331 against 0.323 step); 6.5 periods cost 97 CPU-s at tt at max step 2 ps.
    (With the former PI, 300 devices and no smoothing, 1.5 periods a code sufficed.)"""
    vcm, vpp, src = benchlib.clock_levels()
    T = TCLK
    W = per * T + T / 64
    # the rises taken, as offsets after the code change: the code's last two crossings (u + (per - 1) T + T/2
    # and u + per T; u and u + T/2 with per 1; u about T/4), plus the path's delay behind the PI; a window
    # of one period T holds one ck and one ckb rise. Written as fractions of T, so they hold at 10 GHz
    # (the 20 Gb/s stretch) too.
    if per == 1:
        take = (0.32 * T, 1.28 * T)
    elif per >= 1.5 and (2 * per) % 1 == 0:
        take = ((per - 0.74) * T, (per + 0.26) * T)
    else:
        raise BenchError(f"pi: a code must hold one period or a whole number of half periods from 1.5 on, not {per}")
    t_first = n_first * T - 0.24 * T        # code 0 until here (c2mos self-bias and dividers start); the
                                            # PI's crossings of code 0 lie near t = n T/2 (its phase law)
    tr = 10e-12
    tchg = [t_first + (k - 1) * W for k in range(1, 64)]    # change to code k at tchg[k-1]
    tstop = tchg[-1] + take[1] + 5e-12      # the end of code 63's window
    def trimmed(level, drop):
        """.subckt LEVEL of netlist/LEVEL.sp, renamed LEVEL_pi, less the element lines for which drop(words)
        holds; its ports stay (those left unused hang open, held by rshunt)."""
        text = re.sub(r"\n\+", " ", (ROOT / "netlist" / f"{level}.sp").read_text())
        m = re.search(rf"(?ims)^[ \t]*\.subckt\s+{level}\s.*?^[ \t]*\.ends\b", text)
        if not m:
            raise BenchError(f"netlist/{level}.sp has no .subckt {level}")
        out = [ln for ln in m[0].splitlines() if not (ln.split() and drop(ln.split()))]
        out[0] = re.sub(rf"(?i)\.subckt\s+{level}\s", f".subckt {level}_pi ", out[0])
        out[-1] = f".ends {level}_pi"
        return out
    # what hangs on ck4 and ck2 alone: the slice's demux14 instances and its ck2g buffer (the devices and
    # wire caps on g1, g2, ck2g), clkgen's second divider (the tspc_div2 clocked by ck4)
    slc = trimmed("slice", lambda w: (w[0][0] in "Xx" and w[-1] == "demux14") or
                  (w[0][0] in "NnCc" and bool({"g1", "g2", "ck2g"} & set(w[1:4]))))
    clk = trimmed("clkgen", lambda w: w[0][0] in "Xx" and w[-1] == "tspc_div2" and w[1] == "ck4")
    lines = ["* eurus-span blocks: PI + c2mos + first divider driving the slice's samplers and retiming, 64 codes "
             "(written by model/blocks.py)"]
    lines += includes(ctx.header, ctx.netlist)
    lines += ["* netlist/clkgen.sp less its second divider, netlist/slice.sp less its demultiplexers and ck2g"
              " buffer (none of them loads ck or ckb)"] + clk + slc
    lines += benchlib.supplies()
    lines += ["Xbias vref vbnc vbnl vbn vcm vdd 0 bias", "Cwvbn vbn 0 {0.15f*wire}",
              "Cwvbnc vbnc 0 {0.15f*wire}", "Cwvbnl vbnl 0 {0.15f*wire}", "Cwvcm vcm 0 {0.15f*wire}"]
    lines += benchlib.clock_sources(vcm, vpp)
    lines += ["* the PI's 18 code lines (thermometer and polarity, the logic's decode: benchlib.pi_lines), stepping",
              "* codes 0..63 (static CMOS levels between steps)"]
    for name in benchlib.PI_LINES:
        lev = benchlib.pi_lines(0)[name]
        pts = [(0.0, lev)]
        for code in range(1, 64):
            b = benchlib.pi_lines(code)[name]
            if b != lev:
                tc = tchg[code - 1]
                pts += [(tc - tr / 2, lev), (tc + tr / 2, b)]
                lev = b
        body = " ".join(f"{t:.6e} {ctx.vdd if v else 0}" for t, v in pts)
        lines.append(f"Vp{name} p{name} 0 PWL({body})")
    lines += ["* the slice's data inputs, static: LA output common mode, a held differential",
              f"Vsp sp 0 {data_cm + data_diff / 2:.6f}", f"Vsn sn 0 {data_cm - data_diff / 2:.6f}",
              instance("Xclk", "clkgen", {**{p: p for p in subckt_ports("clkgen")}, "vss": "0"}) + "_pi",
              instance("Xslc", "slice", {**{p: p for p in subckt_ports("slice")}, "inp": "sp", "inn": "sn",
                                         "vss": "0"}) + "_pi",
              "* rx_lane's wire loads on the nets between the blocks",
              "Cwck ck 0 {0.15f*wire}", "Cwckb ckb 0 {0.15f*wire}", "Cwck4 ck4 0 {0.15f*wire}",
              "Cwck2 ck2 0 {0.15f*wire}", "Cwsp sp 0 {0.15f*wire}", "Cwsn sn 0 {0.15f*wire}",
              "* clock nets held for the operating point only, released at t = 0 (as the lane bench)",
              ".ic v(ck)=0 v(ckb)={vdd} v(ck4)=0 v(ck2)=0 v(xclk.ck4b)={vdd} v(xclk.ck2b)={vdd}",
              ".control", "set wr_singlescale", "set wr_vecnames",
              "TRAN_LINE",
              "* the I clock at its ideal sources, ahead of their 50 ohm (bench/clocks.sp)",
              "let vi = v(ip_s)-v(in_s)",
              "wrdata pi.dat v(ck) v(ckb) vi", "echo DONE", ".endc", ".end"]
    # max step 2 ps, 1.5 ps at ff: there the 2 ps run of the whole deck stopped on "timestep too small"
    # (19 ps in; 21 ps in with doubled wire loads), so ff's law was made at 1.5 ps; the trimmed deck ran
    # through at 2 ps at ff once, but its law lay up to 0.23 ps from the 1.5 ps one. Where ngspice stops
    # on "timestep too small" the run is repeated with a smaller max step (1.5 ps, then 1 ps, the lane's
    # own). A stopped attempt's CPU time is not in CPU (benchlib's runner raises before returning it).
    first = min(maxstep, 1.5e-12) if ctx.corner == "ff" else maxstep
    steps = [first] + [s for s in (1.5e-12, 1e-12) if s < first]
    for i, ms in enumerate(steps):
        deck = "\n".join(lines).replace("TRAN_LINE", f"tran {min(ms, 1e-12):.3e} {tstop:.6e} 0 {ms:.3e}") + "\n"
        try:
            ngspice(deck, ctx.run_dir, "pi" if i == 0 else f"pi_retry{i}")
            used = ms
            break
        except BenchError as err:
            if "too small" not in str(err) or i == len(steps) - 1:
                raise
            print(f"# pi: max step {ms * 1e12:.1f} ps stopped on a too small time step; again at a smaller one")
    d = read_wrdata(ctx.run_dir / "pi.dat")
    t = d["time"]
    if t[-1] < tstop * (1 - 1e-6):
        raise BenchError("pi: the transient stopped short")
    # the I clock's rising zero crossings: at n * TCLK by construction; checked here
    zi = crossings(t, d["vi"], 0.0, rising=True)
    zerr = float(np.max(np.abs(zi - np.round(zi / T) * T)))
    if zerr > 0.05e-12:
        raise BenchError(f"pi: the I clock's rising zero crossings are {zerr * 1e12:.3f} ps off n x tclk")
    vh = ctx.vdd / 2
    rk = crossings(t, d["v(ck)"], vh, rising=True)
    rb = crossings(t, d["v(ckb)"], vh, rising=True)
    ck, ckb, offs = np.zeros(64), np.zeros(64), []
    starts = [t_first - W] + tchg                      # code 0's window: as if changed W before its first change
    for code in range(64):
        lo, hi = starts[code] + take[0], starts[code] + take[1]
        a = rk[(rk >= lo) & (rk < hi)]
        b = rb[(rb >= lo) & (rb < hi)]
        if len(a) != 1 or len(b) != 1:
            raise BenchError(f"pi: code {code}: {len(a)} ck and {len(b)} ckb rises {take[0] * 1e12:.0f}-"
                             f"{take[1] * 1e12:.0f} ps after its change "
                             f"(expected one each)")
        lo = starts[code]
        ck[code] = a[0] % T
        ckb[code] = b[0] % T
        offs += [a[0] - lo, b[0] - lo]
    # an edge of a settled code, for the sampler's clock (code 0)
    tr0 = rk[(rk >= t_first - W + take[0]) & (rk < t_first - W + take[1])][0]
    half = min(40e-12, 0.32 * T)            # +-40 ps at 8 GHz; short of the neighbouring falls at 10 GHz
    m = (t >= tr0 - half) & (t <= tr0 + half)
    edge = dict(t=t[m] - tr0, v=d["v(ck)"][m])
    return dict(ck=ck, ckb=ckb, edge=edge, levels=(vcm, vpp, src), zerr=zerr,
                offs=(min(offs), max(offs)), maxstep=used)


def unwrap_steps(delay):
    """Steps of a delay law over the codes (mod one clock period)."""
    st = np.diff(np.concatenate([delay, [delay[0] + TCLK]]))
    return (st + TCLK / 2) % TCLK - TCLK / 2


# ----------------------------------------------------------------------------------------------------
# run: sampler aperture

SAMP_TC = 100e-12           # the sampler decks' clock crossing (see samp_deck)


def precharge_nodeset(copies):
    """A .nodeset line (a first guess for the operating point, not held) at the precharged state of
    sampler copies given as (instance name, qp node, qn node, the bit the latch holds): ma, mb, oa, ob
    at vdd, ia, ib at 0, the SR latch holding that bit. In precharge the latch's two states both solve
    the operating point; with the 64-fin pair Newton's first steps from zero met singular matrices."""
    parts = []
    for inst, qp, qn, bit in copies:
        parts.append(f"v({inst}.ma)={{vdd}} v({inst}.mb)={{vdd}} v({inst}.oa)={{vdd}} v({inst}.ob)={{vdd}} "
                     f"v({inst}.ia)=0 v({inst}.ib)=0 v({qp})={'{vdd}' if bit else 0} v({qn})={0 if bit else '{vdd}'}")
    return ".nodeset " + " ".join(parts)
KICK_T0 = -2e-12            # the kick table's start and span after a sampler clock's vdd/2 crossing (run_kick)
KICK_SPAN = min(60e-12, 0.48 * TCLK)   # 60 ps at 8 GHz, 48 ps at 10 GHz: ends before the other sampler's edge


def samp_deck(ctx, name, steps, la, edge, t_ramp):
    """Copies of the sampler, copy j with its input step (LA-like: the LA's output common mode, -A to +A
    differential, a linear ramp of t_ramp) centred at steps[j]; all clocked by one ideal source that
    replays ck's edge from the pi run, its vdd/2 crossing at T_C.

    The operating point (clock low: precharge) has a node set at the precharged state of each copy
    (precharge_nodeset), the latch holding a 0 (the decision of the input before its step); without it
    the operating point met singular matrices at ss, tt and ff, and so did a clock high at t = 0."""
    T_C = SAMP_TC
    amp = la["swing"] / 2                       # differential half swing (V)
    cm = la["out_cm"]
    te, ve = edge["t"] + T_C, edge["v"]
    pts = [(0.0, ve[0])] + list(zip(te, ve)) + [(T_C + 110e-12, ve[-1])]
    clk = " ".join(f"{t:.6e} {v:.5f}" for t, v in pts)
    lines = [f"* eurus-span blocks: sampler aperture, {len(steps)} copies (written by model/blocks.py)",
             f".include {ctx.header}", f".include {ctx.netlist}", "Vvdd vdd 0 {vdd}",
             f"Vck ck 0 PWL({clk})"]
    for j, ts in enumerate(steps):
        a, b = ts - t_ramp / 2, ts + t_ramp / 2
        lines += [f"Vp{j} p{j} 0 PWL(0 {cm - amp / 2:.6f} {a:.6e} {cm - amp / 2:.6f} {b:.6e} {cm + amp / 2:.6f})",
                  f"Vn{j} n{j} 0 PWL(0 {cm + amp / 2:.6f} {a:.6e} {cm + amp / 2:.6f} {b:.6e} {cm - amp / 2:.6f})",
                  f"Xs{j} p{j} n{j} ck qp{j} qn{j} vdd 0 sampler",
                  f"Cqp{j} qp{j} 0 {{0.15f*wire}}", f"Cqn{j} qn{j} 0 {{0.15f*wire}}"]
    lines += [precharge_nodeset([(f"xs{j}", f"qp{j}", f"qn{j}", 0) for j in range(len(steps))])]
    lines += [".control", f"tran 0.5p {(T_C + 100e-12) * 1e12:.0f}p 0 1p"]
    lines += [f"let dq{j} = v(qp{j})-v(qn{j})" for j in range(len(steps))]
    lines += [f"let e{j} = dq{j}[length(dq{j})-1]" for j in range(len(steps))]
    lines += [f"echo \"dec {j} $&e{j}\"" for j in range(len(steps))]
    lines += ["echo DONE", ".endc", ".end"]
    text = ngspice("\n".join(lines) + "\n", ctx.run_dir, name)
    dq = np.full(len(steps), np.nan)
    for m in re.finditer(r"(?m)^dec (\d+) (\S+)", text):
        dq[int(m[1])] = float(m[2])
    if np.isnan(dq).any():
        raise BenchError(f"{name}: not every copy printed its decision")
    return dq, T_C


def run_samp(ctx, la, edge, t_ramp):
    """Coarse: step times 2 ps apart over -24..+16 ps from the clock's crossing; fine: 0.1 ps apart
    between the last 'input high' and the first 'input low' decision. Returns the flip time minus the
    clock's vdd/2 crossing."""
    vd = ctx.vdd / 2
    coarse = np.arange(-24, 18, 2) * 1e-12
    dq, _ = samp_deck(ctx, "samp_coarse", tc_shift(coarse), la, edge, t_ramp)
    hi = np.nonzero(dq > vd)[0]
    lo = np.nonzero(dq < -vd)[0]
    if not len(hi) or not len(lo) or hi[0] != 0 or lo[-1] != len(dq) - 1 or hi[-1] > lo[0]:
        raise BenchError(f"samp_coarse: the decision does not flip once over the sweep: {np.sign(dq)}")
    a, b = coarse[hi[-1]], coarse[lo[0]]
    fine = np.linspace(a, b, int(round((b - a) / 0.1e-12)) + 1)
    dq2, _ = samp_deck(ctx, "samp_fine", tc_shift(fine), la, edge, t_ramp)
    hi2 = np.nonzero(dq2 > vd)[0]
    lo2 = np.nonzero(dq2 < -vd)[0]
    if not len(hi2) or not len(lo2) or hi2[-1] > lo2[0]:
        raise BenchError("samp_fine: the decision does not flip once")
    flip = 0.5 * (fine[hi2[-1]] + fine[lo2[0]])
    undecided = int(lo2[0] - hi2[-1] - 1)
    return flip, undecided, (b - a)


def replayed_clock(edge_t, edge_v, rises, tclk):
    """PWL text of an ideal sampler clock: a rising edge (time from its vdd/2 crossing, voltage; the pi
    run's, cut to +-25 ps, or to a quarter period less 1 ps where that is shorter, so that a rise and the
    fall after it never overlap) replayed at each time of rises, and mirrored for the fall half a period
    later; the edge's low level before the first (run_kick, and model/run.py's afe_short)."""
    cut = np.abs(edge_t) <= min(25e-12, tclk / 4 - 1e-12)
    te, ve = np.asarray(edge_t)[cut], np.asarray(edge_v)[cut]
    lo, hi = float(ve[0]), float(ve[-1])
    vf = lo + hi - ve                          # the falling edge: the rising one mirrored
    pts = [(0.0, lo)]
    for tr in rises:
        pts += list(zip(tr + te, ve)) + list(zip(tr + tclk / 2 + te, vf))
    return " ".join(f"{t:.6e} {v:.5f}" for t, v in pts)


def run_kick(ctx, edge):
    """The samplers' kickback on the LA output: one afe copy at setting S_CHECK, its pads held at +0.2 V
    differential (the LA output limited high, both samplers deciding 1), the two samplers of the slice
    on its outputs, clocked by ideal sources that replay ck's rising edge from the pi run (and its
    mirror for the falling edge, each cut to +-25 ps) at 8 GHz, ck and ckb in antiphase. The operating
    point has a node set at each sampler's precharged state holding a 1 (as samp_deck). The
    differential at the sampler inputs after each rising edge of ck and of ckb (the one sampler starts
    to evaluate as the other precharges), less its value 3 ps before that edge, is the kick for a
    decided 1, on the DT grid from KICK_T0 to KICK_T0 + KICK_SPAN after the edge's vdd/2 crossing: the
    mean over the last two edges of each clock (the first ones are left out: the start-up). Returns
    (kick, the ck and ckb tables' largest difference, the peak |kick|)."""
    T1, n_per = 150e-12, 5

    def clock(first_rise):
        return replayed_clock(edge["t"], edge["v"], [first_rise + n * TCLK for n in range(n_per)], TCLK)
    tstop = T1 + (n_per - 1) * TCLK + TCLK / 2 + 10e-12
    lines = ["* eurus-span blocks: the samplers' kickback on the LA output (written by model/blocks.py)"]
    lines += includes(ctx.header, ctx.netlist)
    lines += power_lines()
    al, op, on = afe_inst("k", "pk", "nk", S_CHECK, samplers=False)
    lines += al
    lines += ["Vpdk pk nk dc 0.2",
              f"Vck ck 0 PWL({clock(T1)})", f"Vckb ckb 0 PWL({clock(T1 + TCLK / 2)})",
              f"Xs0k {op} {on} ck q0p q0n vdd 0 sampler", f"Xs1k {op} {on} ckb q1p q1n vdd 0 sampler",
              "Cwq0p q0p 0 {0.15f*wire}", "Cwq0n q0n 0 {0.15f*wire}",
              "Cwq1p q1p 0 {0.15f*wire}", "Cwq1n q1n 0 {0.15f*wire}",
              "Cwck ck 0 {0.15f*wire}", "Cwckb ckb 0 {0.15f*wire}"]
    lines += [precharge_nodeset([(f"xs{j}k", f"q{j}p", f"q{j}n", 1) for j in range(2)])]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.25p {tstop:.6e} 0 0.5p",
              f"let vs = v({op})-v({on})", "wrdata kick.dat vs", "echo DONE", ".endc", ".end"]
    ngspice("\n".join(lines) + "\n", ctx.run_dir, "kick")
    d = read_wrdata(ctx.run_dir / "kick.dat")
    t, vs = d["time"], d["vs"]
    if t[-1] < tstop * (1 - 1e-6):
        raise BenchError("kick: the transient stopped short")
    if not vs[-1] > 0.05:
        raise BenchError(f"kick: the LA output is not limited high ({vs[-1] * 1e3:.1f} mV)")
    tau = KICK_T0 + np.arange(int(round(KICK_SPAN / DT)) + 1) * DT
    tabs = []
    for first in (T1, T1 + TCLK / 2):
        for n in (n_per - 2, n_per - 1):
            t_e = first + n * TCLK
            if t_e + tau[-1] > t[-1]:
                continue
            base = float(np.interp(t_e - 3e-12, t, vs))
            tabs.append(np.interp(t_e + tau, t, vs) - base)
    if len(tabs) < 3:
        raise BenchError("kick: fewer than three settled edges in the run")
    tabs = np.array(tabs)
    kick = tabs.mean(axis=0)
    spread = float(np.max(np.abs(tabs - kick)))
    return kick, spread, float(np.max(np.abs(kick)))


def tc_shift(rel):
    return rel + SAMP_TC


# ----------------------------------------------------------------------------------------------------
# run: the self-check transient

def run_check(ctx, t_e=50e-12, flight=None):
    """Far end (the lane's element values; one +1 bit of VSRC from t_e to t_e + UI, 25 ps linear edges,
    zero differential otherwise), 100 nF coupling caps, long channel, afe at setting S_CHECK with its
    samplers' load; v(cop)-v(con) less its value at t = 0."""
    tstop = t_e + flight + 1.2e-9
    a = VSRC / 2
    pw = lambda sgn: (f"PWL(0 0 {t_e - EDGE / 2:.5e} 0 {t_e + EDGE / 2:.5e} {sgn * a} "
                      f"{t_e + UI - EDGE / 2:.5e} {sgn * a} {t_e + UI + EDGE / 2:.5e} 0)")
    lines = ["* eurus-span blocks: self-check, one bit through the long channel into the afe (written by model/blocks.py)"]
    lines += includes(ctx.header, ctx.netlist, [ROOT / "channel" / "long.sp"])
    lines += power_lines()
    lines += [f"Vfp fsp 0 {pw(1)}", f"Vfn fsn 0 {pw(-1)}", "Rfp fsp fpp 50", "Rfn fsn fpn 50",
              "Cfpp fpp 0 150f", "Cfpn fpn 0 150f", "Ccp fpp chp 100n", "Ccn fpn chn 100n",
              "Xch chp chn padp padn chan_long"]
    lines += afe_inst("c", "padp", "padn", S_CHECK)[0]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {tstop:.6e} {t_e + flight - 0.3e-9:.6e} 2p",
              "let vla = v(xac.cop)-v(xac.con)", "let vpad = v(padp)-v(padn)",
              "wrdata check.dat vla vpad", "echo DONE", ".endc", ".end"]
    ngspice("\n".join(lines) + "\n", ctx.run_dir, "check")
    d = read_wrdata(ctx.run_dir / "check.dat")
    return d, t_e


# ----------------------------------------------------------------------------------------------------
# the parameter file

def fmt(name, vals):
    vals = np.atleast_1d(np.asarray(vals, dtype=float))
    if not np.all(np.isfinite(vals)):
        raise BenchError(f"parameter {name} holds a non-finite value")
    body = []
    for i in range(0, len(vals), 8):
        body.append(" ".join(f"{v:.9e}" for v in vals[i:i + 8]))
    return f"{name} {len(vals)} " + " ".join(body) + "\n"


def self_check(ch, fe, chk, t_e):
    """The self-check's figures: the composed pulse at the LA input (ch_long_p convolved with the setting's
    taps) against the transistor transient of run_check, and the channel pulse against its pad
    differential."""
    S = S_CHECK
    comp = np.convolve(ch["long"]["p"], fe["h"][S])
    t_comp = ch["long"]["t0"] + fe["t0"][S] + np.arange(len(comp)) * DT
    tt = chk["time"] - t_e
    v = chk["vla"] - chk["vla"][0]
    pk_m, tp_m = float(comp.max()), float(t_comp[np.argmax(comp)])
    pk_x, tp_x = float(v.max()), float(tt[np.argmax(v)])
    # whole-pulse error over the main cursor +-4 UI, relative to the transistor peak
    tg = np.arange(tp_x - 4 * UI, tp_x + 8 * UI, DT)
    rms_err = float(np.sqrt(np.mean((np.interp(tg, t_comp, comp) - np.interp(tg, tt, v)) ** 2)) / pk_x)
    # the pad itself: the channel pulse against the transient's pad differential
    vpad = chk["vpad"] - chk["vpad"][0]
    pad_pk_err = abs(ch["long"]["peak"] - float(vpad.max())) / float(vpad.max())
    pad_tp_err = abs(ch["long"]["tpeak"] - float(tt[np.argmax(vpad)]))
    cursors = [float(np.interp(tp_x + k * UI, tt, v)) for k in (-1, 1, 2)]
    return dict(pk_m=pk_m, tp_m=tp_m, pk_x=pk_x, tp_x=tp_x, cursors=cursors,
                check_peak_err_pct=abs(pk_m - pk_x) / pk_x * 100, check_peak_time_err_ps=abs(tp_m - tp_x) * 1e12,
                check_rms_err_pct=rms_err * 100, check_pad_peak_err_pct=pad_pk_err * 100,
                pad_time_err_ps=pad_tp_err * 1e12)


def print_self_check(c):
    """The self-check's lines as this script prints them (figures as name = number)."""
    print(f"# self-check, setting {S_CHECK}, LA input: composed peak {c['pk_m'] * 1e3:.2f} mV at {c['tp_m'] * 1e12:.1f} ps, "
          f"transistors {c['pk_x'] * 1e3:.2f} mV at {c['tp_x'] * 1e12:.1f} ps; cursors -1/+1/+2 (transistor) "
          + " ".join(f"{x * 1e3:.2f}" for x in c["cursors"]) + " mV")
    print(f"# rms error over -4..+8 UI about the peak, of the peak; the channel pulse against the pad's "
          f"transient: peak time {c['pad_time_err_ps']:.2f} ps apart")
    print(f"check_peak_err_pct = {c['check_peak_err_pct']:.2f}")
    print(f"check_peak_time_err_ps = {c['check_peak_time_err_ps']:.2f}")
    print(f"check_rms_err_pct = {c['check_rms_err_pct']:.2f}")
    print(f"check_pad_peak_err_pct = {c['check_pad_peak_err_pct']:.2f}")


def write_params(run_dir, header, netlist, vdd, corner, out_path, check=False):
    """The block runs at one corner, one ngspice run at a time, and the parameter file; with check, the
    self-check run too (its figures printed and returned under "check", else None)."""
    run_dir, out_path = Path(run_dir), Path(out_path)
    run_dir.mkdir(parents=True, exist_ok=True)
    ctx = SimpleNamespace(run_dir=run_dir, header=Path(header), netlist=Path(netlist), vdd=float(vdd), corner=corner)
    spiceinit = run_dir / ".spiceinit"
    if not spiceinit.is_file() or "num_threads=1" not in spiceinit.read_text():
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        spiceinit.write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    CPU.clear()
    t_start = time.time()
    # one run at a time, in the order of their needs: the PI's data inputs need the LA's output common
    # mode, the self-check the flight time, the sampler and the kick ck's edge from the pi run
    la = run_la(ctx)
    ch = run_chan(ctx)
    diff = float(la["vout"][-1])             # a limited +1 at the sampler inputs
    pi = run_pi(ctx, la["out_cm"], diff)
    fe = run_fe(ctx)
    la["dac"], la["dac_span"] = run_dac(ctx)
    chk = run_check(ctx, 50e-12, ch["long"]["t0"]) if check else None
    # LA-like input for the sampler: the limited swing, the output common mode, the LA's edge (its
    # linear step's 20-80 % time / 0.6 as a 0-100 % ramp)
    la["swing"] = float(la["vout"][-1] - la["vout"][0])
    step = np.cumsum(fe["la_h"])
    t20 = np.interp(0.2, step, np.arange(len(step)) * DT)
    t80 = np.interp(0.8, step, np.arange(len(step)) * DT)
    t_ramp = (t80 - t20) / 0.6
    flip, undecided, coarse_gap = run_samp(ctx, la, pi["edge"], t_ramp)
    kick, kick_spread, kick_peak = run_kick(ctx, pi["edge"])
    wall = time.time() - t_start

    # ---- derived figures
    tot, ctle_n, la_only = la_noise(la, fe)
    samp_ap = flip - 0.0                         # the clock's vdd/2 crossing is at T_C: steps are relative to it
    checked = self_check(ch, fe, *chk) if chk else None

    # ---- the file
    made = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    hdr = [f"# eurus-span model parameters, corner {corner}, vdd {ctx.vdd} V, written {made}",
           f"# by: python3 model/blocks.py (header {ctx.header}, cells {ctx.netlist})",
           "# runs: chan_ac (ch_*), fe_ac (fe_*, la_gain, la_h), la (la_vin/la_vout, la_noise), dac (dac_v), "
           "pi (pi_ck, pi_ckb), samp_coarse + samp_fine (samp_ap), kick (kick_t0, kick_v)"
           + ("; check: the self-check" if checked else ""),
           (f"# self-check (far end + long channel + afe at setting {S_CHECK}, transistors, against ch_long_p "
            f"convolved with fe_h_{S_CHECK}): see the script's printout" if checked else
            "# self-check: not run (the bench `model` runs it)"),
           f"# channel pulses loaded by the afe at setting {S_CHECK}; input admittance of any setting within "
           f"{fe['ydiff'] * 100:.2f} % of it over 0-16 GHz",
           f"# la_noise: the afe's own noise (CTLE {ctle_n * 1e3:.3f} mV, LA and the rest {la_only * 1e3:.3f} mV) "
           f"at the decision node (LA input through the LA's taps), 0-16 GHz; samplers' noise not included",
           f"# bench clocks from bench/clocks.sp: sources at {pi['levels'][0]} V DC, {pi['levels'][1]} V pp open circuit a side, behind 50 ohm ({pi['levels'][2]})"]
    out = [h + "\n" for h in hdr]
    out.append(fmt("ui", UI))
    out.append(fmt("dt", DT))
    out.append(fmt("tclk", TCLK))
    out.append(fmt("vdd", ctx.vdd))
    out.append(fmt("ch_long_t0", ch["long"]["t0"]))
    out.append(fmt("ch_long_p", ch["long"]["p"]))
    out.append(fmt("ch_short_t0", ch["short"]["t0"]))
    out.append(fmt("ch_short_p", ch["short"]["p"]))
    t0s = [fe["t0"][s] for s in range(16)]
    if len(set(t0s)) != 1:
        # one fe_t0 for all settings: pad the later-starting tap arrays with leading zeros
        t0m = min(t0s)
        for s in range(16):
            n = int(round((fe["t0"][s] - t0m) / DT))
            fe["h"][s] = np.concatenate([np.zeros(n), fe["h"][s]])
            fe["t0"][s] = t0m
    out.append(fmt("fe_t0", fe["t0"][0]))
    for s in range(16):
        out.append(fmt(f"fe_h_{s}", fe["h"][s]))
    out.append(fmt("fe_gdc", fe["gdc"]))
    out.append(fmt("fe_noise", fe["noise"]))
    out.append(fmt("pad_noise", PAD_NOISE))
    out.append(fmt("noise_bw", NOISE_BW))
    out.append(fmt("la_gain", fe["la_gain"]))
    out.append(fmt("la_t0", fe["la_t0"]))
    out.append(fmt("la_h", fe["la_h"]))
    out.append(fmt("la_vin", la["vin"]))
    out.append(fmt("la_vout", la["vout"]))
    out.append(fmt("la_noise", tot))
    out.append(fmt("dac_v", la["dac"]))
    out.append(fmt("pi_ck", pi["ck"]))
    out.append(fmt("pi_ckb", pi["ckb"]))
    out.append(fmt("samp_ap", samp_ap))
    # ck's rising edge of a settled code from the pi run (time from its vdd/2 crossing, voltage): not read
    # by the model; the transistor benches that clock the samplers without the PI (afe_short) replay it
    out.append(fmt("ck_edge_t", pi["edge"]["t"]))
    out.append(fmt("ck_edge_v", pi["edge"]["v"]))
    out.append(fmt("kick_t0", KICK_T0))
    out.append(fmt("kick_v", kick))
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text("".join(out))

    # ---- report
    dacs = la["dac"]
    lsb = (dacs[63] - dacs[0]) / 63
    ck_steps = unwrap_steps(pi["ck"])
    print(f"# corner {corner}: parameters written to {out_path}")
    for s in (0, 10, 15):
        print(f"fe_gdc_s{s} = {fe['gdc'][s]:.4f}   # boost 8 GHz over DC {fe['b8'][s]:.2f} dB, "
              f"fe_noise {fe['noise'][s] * 1e3:.3f} mV rms")
    print("# fe boost dB per setting: " + " ".join(f"{b:.2f}" for b in fe["b8"]))
    print("# fe DC gain per setting: " + " ".join(f"{g:.3f}" for g in fe["gdc"]))
    print(f"fe_noise_s10_mv = {fe['noise'][10] * 1e3:.3f}")
    print("# fe taps' sum against fe_gdc (1 kHz), %: " + " ".join(f"{x * 100:+.2f}" for x in fe["sum_dc"]))
    print(f"la_gain = {fe['la_gain']:.4f}   # {20 * math.log10(fe['la_gain']):.2f} dB; -3 dB at "
          f"{fe['la_bw'] / 1e9:.1f} GHz, {fe['la_loss8']:.2f} dB down at 8 GHz")
    slope0 = float(np.interp(0.0, la["vin"], np.gradient(la["vout"], la["vin"])))
    print(f"# LA DC transfer: input {la['vin'][0] * 1e3:.1f}..{la['vin'][-1] * 1e3:.1f} mV at input cm "
          f"{la['cmin'].min():.4f}..{la['cmin'].max():.4f} V (op {la['in_cm']:.4f} V = vdd - {ctx.vdd - la['in_cm']:.4f}), "
          f"output {la['vout'][0] * 1e3:.1f}..{la['vout'][-1] * 1e3:.1f} mV, slope at 0 {slope0:.3f}, out cm {la['out_cm']:.4f} V")
    print(f"la_noise_mv = {tot * 1e3:.3f}   # CTLE {ctle_n * 1e3:.3f}, LA and rest {la_only * 1e3:.3f}")
    print(f"dac_lsb_mv = {abs(lsb) * 1e3:.4f}   # code 0 {dacs[0] * 1e3:.2f} mV, 32 {dacs[32] * 1e3:.3f} mV, "
          f"63 {dacs[63] * 1e3:.2f} mV (setting {S_CHECK})")
    sp = la["dac_span"]
    print(f"# DAC span (code 63 - code 0), mV: setting 0 {sp[0] * 1e3:.3f}, {S_CHECK} {sp[S_CHECK] * 1e3:.3f}, "
          f"15 {sp[15] * 1e3:.3f}; largest difference from setting {S_CHECK} "
          f"{max(abs(sp[0] - sp[S_CHECK]), abs(sp[15] - sp[S_CHECK])) / abs(sp[S_CHECK]) * 100:.2f} %")
    print("pi_ck_ps(0,16,32,48) = " + " ".join(f"{pi['ck'][c] * 1e12:.2f}" for c in (0, 16, 32, 48)))
    print("pi_ckb_ps(0,16,32,48) = " + " ".join(f"{pi['ckb'][c] * 1e12:.2f}" for c in (0, 16, 32, 48)))
    print(f"# PI run: max step {pi['maxstep'] * 1e12:.1f} ps; measured rises {pi['offs'][0] * 1e12:.1f} to "
          f"{pi['offs'][1] * 1e12:.1f} ps after their code change")
    print(f"# PI steps {ck_steps.min() * 1e12:.3f}..{ck_steps.max() * 1e12:.3f} ps (ideal {TCLK / 64 * 1e12:.3f}); "
          f"I-clock crossings within {pi['zerr'] * 1e15:.1f} fs of n x tclk")
    print(f"kick_peak_mv = {kick_peak * 1e3:.2f}   # the samplers' kickback on the LA output for a decided 1; "
          f"ck and ckb edges within {kick_spread * 1e3:.2f} mV of the mean")
    print(f"samp_ap_ps = {samp_ap * 1e12:.3f}   # input ramp {t_ramp * 1e12:.1f} ps (0-100 %), "
          f"swing {la['swing'] * 1e3:.0f} mVppd at cm {la['out_cm']:.3f} V; {undecided} undecided copies in the fine sweep")
    print(f"flight_long_ns = {ch['long']['t0'] * 1e9:.4f}   # t0 of the long pulse; peak at {ch['long']['tpeak'] * 1e9:.4f} ns")
    print(f"flight_short_ns = {ch['short']['t0'] * 1e9:.4f}   # peak at {ch['short']['tpeak'] * 1e9:.4f} ns")
    if checked:
        print_self_check(checked)
    for k in sorted(CPU):
        print(f"# cpu {k}: {CPU[k]:.1f} s")
    total = sum(CPU.values())
    print(f"blocks_cpu_s = {total:.1f}")
    print(f"# wall {wall:.0f} s")
    if total > 180:
        print("# warning: block runs above the 3 CPU-minute budget", file=sys.stderr)
    return dict(total_cpu=total, check=checked)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt", choices=sorted(benchlib.CORNERS))
    ap.add_argument("--out", default="", help="parameter file (default RUN_DIR/model_params.txt)")
    a = ap.parse_args(argv)
    try:
        run_dir, header, netlist, vdd, corner = benchlib.env_setup("blocks", a.corner)
        out = Path(a.out) if a.out else run_dir / "model_params.txt"
        write_params(run_dir, header, netlist, vdd, corner, out, check=True)
    except BenchError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
