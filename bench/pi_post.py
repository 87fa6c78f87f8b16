#!/usr/bin/env python3
"""Post-processor of bench/pi.sp (two ckrx, pi, cml_lim and c2mos over all 64 PI codes; the deck's comments
give the sequence). Reads pi_par.txt and pi_wave.txt (written by the deck with wrdata: one time column,
vector names in the first line) from $SIGNOFF_DIR, or the folder given as the first argument, or the current
folder. Counts the edges of ck and ckb itself (no .meas in the deck: a stopped clock must give a failing
figure, not a voided run; design review R8-5), prints the figures as "name = number", and writes
pi_delay.csv (code, delay from the bench I clock's rising zero crossing to ck's rising 50 % crossing, in ps)
beside them for the model.

Figures: pi_inl_steps, pi_dnl_steps (in 1.953 ps steps), pi_monotonic (1 when every step, 63 -> 0 included,
moves ck later), pi_swing_mvppd (smallest differential swing at cml_lim's output, what c2mos sees),
pi_out_swing_mvppd (the same at the PI's own output), pi_delay_min_ps / pi_delay_max_ps, ck_duty_pct,
ck_skew_ps, ck_edge_ps. When ck or ckb has no clean edges in a code's window (a clock that stops), the edge
figures print failing values and a '#' line says why: pi_inl_steps and pi_dnl_steps 32 (half a period: no
phase), pi_monotonic 0, ck_duty_pct 50, ck_skew_ps 62.5, ck_edge_ps 125; the swings are printed as measured.
Exits non-zero, printing no figure, when the run stopped short or a file is missing or short."""
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # numpy's BLAS on one thread: a bench process takes one core
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchlib import crossings, read_deck_params, BenchError  # noqa: E402

NCODE = 64


def fail(msg):
    print("error: pi_post: " + msg, file=sys.stderr)
    sys.exit(1)


def read(folder):
    try:
        par = read_deck_params(os.path.join(folder, "pi_par.txt"),
                               ("tper", "win", "tz", "tset", "tstop", "ncode", "tend", "vdd"))
    except BenchError as e:
        fail(str(e))
    try:
        with open(os.path.join(folder, "pi_wave.txt")) as fh:
            names = [n.lower() for n in fh.readline().split()]
            data = np.loadtxt(fh, ndmin=2)
    except (OSError, ValueError) as e:
        fail("no readable waveform file: %s" % e)
    want = ["v(ck)", "v(ckb)", "pid", "lmd", "code"]
    for w in want:
        if w not in names:
            fail("column %s missing from pi_wave.txt (have %s)" % (w, " ".join(names)))
    if data.shape[0] < 1000 or data[-1, 0] < par["tstop"] - 1e-12:
        fail("waveform short: %d rows" % data.shape[0])
    return par, {w: data[:, names.index(w)] for w in want}, data[:, 0]


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    par, col, t = read(folder)
    tper, win, tz, tset, vdd = par["tper"], par["win"], par["tz"], par["tset"], par["vdd"]
    nwin = int(round(par["ncode"]))
    if nwin != NCODE + 1:
        fail("the deck ran %d code windows, not %d" % (nwin, NCODE + 1))
    T_PS = tper * 1e12
    STEP = T_PS / NCODE
    ck, ckb = col["v(ck)"], col["v(ckb)"]
    # the bench itself: the code the lines carry, settled, must be the intended one in each window
    for m in range(nwin):
        tc = tz + (m + 0.5) * win
        c = float(np.interp(tc, t, col["code"]))
        if abs(c - m % NCODE) > 0.01:
            fail("window %d carries code %.3f, not %d: the deck's lines are wrong" % (m, c, m % NCODE))
    cr = {}
    for name, v in (("ck", ck), ("ckb", ckb)):
        for lev, key in ((0.5, ""), (0.2, "20"), (0.8, "80")):
            cr[name + key + "r"] = crossings(t, v, lev * vdd, rising=True)
            cr[name + key + "f"] = crossings(t, v, lev * vdd, rising=False)

    def first(key, after, before=None):
        x = cr[key]
        x = x[x >= after]
        if before is not None:
            x = x[x < before]
        return float(x[0]) if len(x) else None

    delay, duty, skew, edge, swing, pswing, why = [], [], [], [], [], [], []
    for m in range(nwin):
        ta = tz + m * win                       # the code change, a whole number of periods after t = 0
        tm = ta + tset                          # the measured period starts here
        sel = (t >= tm) & (t <= ta + win)
        swing.append((col["lmd"][sel].max() - col["lmd"][sel].min()) * 1e3)
        pswing.append((col["pid"][sel].max() - col["pid"][sel].min()) * 1e3)
        tr = first("ckr", tm, tm + tper)
        tf = first("ckf", tr, tr + tper) if tr else None
        tb = first("ckbr", tr, tr + tper) if tr else None
        prev = first("ckr", tr - 1.2 * tper, tr - 0.8 * tper) if tr else None
        nxt = first("ckr", tr + 0.8 * tper, tr + 1.2 * tper) if tr else None
        if None in (tr, tf, tb, prev, nxt):
            why.append("code %d: ck/ckb edges missing or not one period apart after %.3f ns" % (m % NCODE, tm * 1e9))
            delay.append(None)
            continue
        r20 = first("ck20r", tr - 0.25 * tper, tr)
        r80 = first("ck80r", tr, tr + 0.25 * tper)
        f80 = first("ck80f", tf - 0.25 * tper, tf)
        f20 = first("ck20f", tf, tf + 0.25 * tper)
        if None in (r20, r80, f80, f20):
            why.append("code %d: ck does not reach 20 %% and 80 %% of vdd around its edges" % (m % NCODE))
            delay.append(None)
            continue
        delay.append(((tr - ta) * 1e12) % T_PS)
        duty.append(abs((tf - tr) / tper * 100.0 - 50.0))
        skew.append(abs((tb - tr) * 1e12 - T_PS / 2.0))
        edge.append(max(r80 - r20, f20 - f80) * 1e12)
    print("pi_swing_mvppd = %.1f" % min(swing))
    print("pi_out_swing_mvppd = %.1f" % min(pswing))
    if why:
        print("# the clock is missing or broken in %d of %d code windows, so its edge figures print failing "
              "values (no phase can be read): %s" % (len(why), nwin, "; ".join(why[:3])))
        print("pi_inl_steps = 32.000")
        print("pi_dnl_steps = 32.000")
        print("pi_monotonic = 0")
        print("ck_duty_pct = 50.000")
        print("ck_skew_ps = 62.500")
        print("ck_edge_ps = 125.00")
        return 0
    # unwrap: the delay grows with the code over one period
    for k in range(1, nwin):
        while delay[k] < delay[k - 1] - T_PS / 2:
            delay[k] += T_PS
    wrap_err = abs(delay[NCODE] - (delay[0] + T_PS))
    steps = [delay[k + 1] - delay[k] for k in range(NCODE)]
    dnl = [s / STEP - 1.0 for s in steps]
    inl = [(delay[k] - delay[0] - k * STEP) / STEP for k in range(NCODE)]
    mid = (max(inl) + min(inl)) / 2.0
    inl = [x - mid for x in inl]
    mono = 1 if all(s > 0 for s in steps) else 0
    out = os.path.join(folder, "pi_delay.csv")
    with open(out, "w") as fh:
        fh.write("# code, delay_ps: bench I clock rising zero crossing to ck rising 50 %% crossing\n")
        for k in range(NCODE):
            fh.write("%d, %.3f\n" % (k, delay[k]))
    for k in range(NCODE):
        print("# pi code %2d delay %.2f ps inl %+.2f dnl %+.2f swing %.0f mVppd (PI output %.0f)" %
              (k, delay[k], inl[k], dnl[k], swing[k], pswing[k]))
    print("# delay table written to %s; wrap check (code 64 vs code 0 + %.0f ps) %.2f ps" % (out, T_PS, wrap_err))
    print("pi_inl_steps = %.3f" % max(abs(x) for x in inl))
    print("pi_dnl_steps = %.3f" % max(abs(x) for x in dnl))
    print("pi_monotonic = %d" % mono)
    print("pi_delay_min_ps = %.2f" % min(delay[:NCODE]))
    print("pi_delay_max_ps = %.2f" % max(delay[:NCODE]))
    print("ck_duty_pct = %.3f" % max(duty))
    print("ck_skew_ps = %.3f" % max(skew))
    print("ck_edge_ps = %.2f" % max(edge))
    return 0


if __name__ == "__main__":
    sys.exit(main())
