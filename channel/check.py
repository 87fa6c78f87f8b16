#!/usr/bin/env python3
"""The `channel` bench (run from the repo root; no corner bears on it).

For each channel (channel/long.sp, channel/short.sp) it writes and runs its own ngspice decks:
  - AC, differential, between 50 ohm ends (50 ohm a side, 100 ohm differential): S21 from 10 MHz to
    100 GHz in 10 MHz steps, and the DC transfer from the operating point;
  - a transient pulse: one UI (62.5 ps, 50 % to 50 %) with 15 ps edges, 1 V open-circuit differential
    behind 50 ohm a side, into 50 ohm a side, at most 0.5 ps a step.
It then compares
  - |S21| of the ladder (ngspice AC) with scikit-rf's line of the same RLGC (DistributedCircuit with the
    R(f), L(f), G(f), C of channel/ladder.py, segments cascaded), 0.05 to 16 GHz: worst |difference| in dB;
  - the transient pulse's peak with the peak of the IFFT of the ngspice AC S21 times the pulse's own
    spectrum: difference in % of the peak (worst of the two channels).
It prints the five figures, and nothing it did not compute: any ngspice failure, abort, error in a log,
transient that stopped short, or figure that cannot be computed ends it with a non-zero exit.
`--plot` also writes docs/channel_loss.png (|S21| in dB, both channels, ladder and scikit-rf).
Diagnostics go to stderr and to report.txt in the run folder.
"""
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # numpy's BLAS on one thread: a bench process takes one core
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.dont_write_bytecode = True         # no __pycache__ in the repo
sys.path.insert(0, HERE)
import ladder  # noqa: E402  (the RLGC of the lines and the channels' segments)
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import benchlib as R  # noqa: E402  (the ngspice runner and its log checks, shared by the benches)

UI, EDGE, T0 = 62.5e-12, 15e-12, 100e-12
DF, NAC = 10e6, 10000                   # AC: 10 MHz to 100 GHz
TSTOP = {"long": 12e-9, "short": 4e-9}
BAND = (0.05e9, 16e9)


def fail(msg):
    print(f"channel/check.py: FAIL: {msg}", file=sys.stderr)
    R.print_times()
    sys.exit(1)


def info(msg, rep=[]):
    print(msg, file=sys.stderr)
    rep.append(msg)
    return rep


def run_ngspice(run, name, body):
    """Run one deck with the lane bench's runner (the same log checks); exit non-zero on any failure."""
    try:
        text, _ = R.run_ngspice(body, Path(run), name, timeout=900)
    except (R.BenchError, OSError, subprocess.TimeoutExpired) as e:
        fail(str(e))
    return text


def read(path, ncol):
    try:
        a = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        fail(f"cannot read {path}: {e}")
    if a.shape[1] < ncol or len(a) < 2 or not np.all(np.isfinite(a)):
        fail(f"{path} is empty or holds non-numbers")
    return a


def head(chan):
    sp = os.path.join(HERE, f"{chan}.sp")
    if not os.path.isfile(sp):
        fail(f"{sp} is missing")
    return (f"* channel bench: chan_{chan} between 50 ohm ends\n.include {sp}\n"
            "Rsp sp inp 50\nRsn sn inn 50\nX1 inp inn outp outn chan_" + chan + "\n"
            "Rlp outp 0 50\nRln outn 0 50\n")


def ac(run, chan):
    body = head(chan) + (
        "Vp sp 0 dc 0.5 ac 0.5\nVn sn 0 dc -0.5 ac -0.5\n.control\nop\n"
        "let dc21 = 2*(v(outp)-v(outn))\nprint dc21\n"
        f"ac lin {NAC} {DF:g} {DF * NAC:g}\nlet s21 = 2*(v(outp)-v(outn))\n"
        f"wrdata {chan}_ac.txt s21\necho DONE\n.endc\n.end\n")
    text = run_ngspice(run, f"{chan}_ac", body)
    m = re.search(r"^dc21\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not m:
        fail(f"no DC transfer in {chan}_ac.log")
    a = read(os.path.join(run, f"{chan}_ac.txt"), 3)
    if len(a) != NAC or abs(a[-1, 0] - DF * NAC) > 1:
        fail(f"{chan} AC sweep has {len(a)} points, not {NAC}")
    return float(m.group(1)), a[:, 0], a[:, 1] + 1j * a[:, 2]


def tran(run, chan):
    pw = UI - EDGE
    tstop = TSTOP[chan]
    body = head(chan) + (
        f"Vp sp 0 pulse(0 0.5 {T0:g} {EDGE:g} {EDGE:g} {pw:g} 1)\n"
        f"Vn sn 0 pulse(0 -0.5 {T0:g} {EDGE:g} {EDGE:g} {pw:g} 1)\n"
        f".control\ntran 0.25p {tstop:g} 0 0.5p\nlet vd = v(outp)-v(outn)\n"
        f"wrdata {chan}_tran.txt vd\necho DONE\n.endc\n.end\n")
    run_ngspice(run, f"{chan}_tran", body)
    a = read(os.path.join(run, f"{chan}_tran.txt"), 2)
    if a[-1, 0] < tstop * (1 - 1e-6):
        fail(f"{chan} transient stopped at {a[-1, 0]:.4g} s, short of {tstop:g} s")
    return a[:, 0], a[:, 1]


def skrf_s21(chan, f):
    import skrf
    from skrf.media import DistributedCircuit
    freq = skrf.Frequency.from_f(f, unit="Hz")
    net = None
    for name, length in ladder.CHANNELS[chan]:
        R, L, G, C = ladder.rlgc(name, f)
        seg = DistributedCircuit(freq, z0_port=50, R=R, L=L, G=G, C=C).line(length, unit="m")
        net = seg if net is None else net ** seg
    return net.s[:, 1, 0]


def pulse_spectrum(f):
    """Spectrum of the 1 V open-circuit trapezoid: a UI-wide box smoothed by an edge-wide box."""
    return UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * (T0 + EDGE + (UI - EDGE) / 2))


def ifft_pulse(f, s21, dc21):
    """Differential voltage at the load: S21 times half the open-circuit spectrum, back in time."""
    fpad = 1e12                                            # zero-pad to 1 THz: 0.5 ps samples
    n = int(round(2 * fpad / DF))
    spec = np.zeros(n // 2 + 1, complex)
    spec[0] = dc21 * UI / 2
    spec[1:len(f) + 1] = s21 * pulse_spectrum(f) / 2
    v = np.fft.irfft(spec, n) * n * DF
    return np.arange(n) / (n * DF), v


def peak(t, v):
    i = int(np.argmax(v))
    if 0 < i < len(v) - 1:                                 # parabola through the top three samples
        a, b, c = v[i - 1], v[i], v[i + 1]
        d = a - 2 * b + c
        return b - (a - c) ** 2 / (8 * d) if d < 0 else b, t[i]
    return v[i], t[i]


def main():
    plot = "--plot" in sys.argv[1:]
    run = os.environ.get("SIGNOFF_DIR") or os.path.join(os.getcwd(), "build", "channel")
    os.makedirs(run, exist_ok=True)
    with open(os.path.join(run, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\n")
    rep = info(f"channel/check.py: run folder {run}")
    figs, curves = {}, {}
    perr = []
    for chan in ("long", "short"):
        dc21, f, s21 = ac(run, chan)
        band = (f >= BAND[0] - 1) & (f <= BAND[1] + 1)
        ref = skrf_s21(chan, f[band])
        db_lad, db_ref = 20 * np.log10(abs(s21[band])), 20 * np.log10(abs(ref))
        i8 = int(np.argmin(abs(f - 8e9)))
        if abs(f[i8] - 8e9) > 1:
            fail("no 8 GHz point in the AC sweep")
        figs[f"{chan}_loss_8g_db"] = -20 * np.log10(abs(s21[i8]))
        figs[f"{chan}_skrf_error_db"] = float(np.max(abs(db_lad - db_ref)))
        curves[chan] = (f[band], db_lad, db_ref)
        info(f"{chan}: ngspice DC transfer {dc21:.4f}; skrf loss at 8 GHz "
             f"{-db_ref[np.argmin(abs(f[band] - 8e9))]:.3f} dB; worst |S21| gap at "
             f"{f[band][np.argmax(abs(db_lad - db_ref))] / 1e9:.2f} GHz", rep)

        tt, vt = tran(run, chan)
        tf, vf = ifft_pulse(f, s21, dc21)
        pt, at_t = peak(tt, vt)
        pf, at_f = peak(tf, vf)
        if not (np.isfinite(pt) and np.isfinite(pf) and pf > 0):
            fail(f"{chan}: pulse peak cannot be computed")
        err = abs(pt - pf) / pf * 100
        perr.append(err)
        # for information: the same against scikit-rf's S21 (its phase is the RLGC's, not the ladder's)
        s_sk = skrf_s21(chan, f)
        ts, vs = ifft_pulse(f, s_sk, dc21)
        ps, at_s = peak(ts, vs)
        vfi = np.interp(tt, tf, vf)
        info(f"{chan}: pulse peak transient {pt * 1e3:.3f} mV at {at_t * 1e9:.4f} ns; IFFT of ngspice AC S21 "
             f"{pf * 1e3:.3f} mV at {at_f * 1e9:.4f} ns ({err:.3f} %); worst waveform gap "
             f"{np.max(abs(vt - vfi)) / pf * 100:.2f} % of the peak; (IFFT of scikit-rf S21: {ps * 1e3:.3f} mV at "
             f"{at_s * 1e9:.4f} ns)", rep)
    figs["pulse_fft_error_pct"] = max(perr)
    for k, v in figs.items():
        if not np.isfinite(v):
            fail(f"{k} is not a number")
    with open(os.path.join(run, "report.txt"), "w") as fh:
        fh.write("\n".join(rep) + "\n" + "".join(f"{k} = {v:.4f}\n" for k, v in figs.items()))
    if plot:
        make_plot(curves)
    print(f"long_loss_8g_db = {figs['long_loss_8g_db']:.3f}")
    print(f"short_loss_8g_db = {figs['short_loss_8g_db']:.3f}")
    print(f"long_skrf_error_db = {figs['long_skrf_error_db']:.3f}")
    print(f"short_skrf_error_db = {figs['short_skrf_error_db']:.3f}")
    print(f"pulse_fft_error_pct = {figs['pulse_fft_error_pct']:.3f}")
    R.print_times()


def make_plot(curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    for chan, col in (("long", "tab:red"), ("short", "tab:blue")):
        f, lad, ref = curves[chan]
        ax.plot(f / 1e9, lad, color=col, lw=1.2, label=f"{chan}: ngspice ladder")
        ax.plot(f / 1e9, ref, color="k", lw=0.8, ls="--", label=f"{chan}: scikit-rf RLGC line")
    ax.set_xlim(0, 16)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| differential (dB)")
    ax.axvline(8, color="0.7", lw=0.6)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title("eurus-span channels, made by channel/check.py --plot", fontsize=9)
    fig.tight_layout()
    out = os.path.join(os.getcwd(), "docs", "channel_loss.png")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    fig.savefig(out)
    print(f"channel/check.py: wrote {out} ({os.path.getsize(out) // 1024} kB)", file=sys.stderr)


if __name__ == "__main__":
    main()
