#!/usr/bin/env python3
"""Post-processor of bench/pi_step.sp (clkgen while the PI code steps across the four quadrant wraps, both
ways, and jumps 16 codes between them, with its 18 code lines skewed; the deck's comments give the sequence). Reads pi_step_par.txt and
pi_step_wave.txt (written by the deck with wrdata: one time column, vector names in the first line) from
$SIGNOFF_DIR, or the folder given as the first argument, or the current folder.

Prints, as "name = number", over t >= tskip:
  ck_min_pulse_ps      shortest high or low pulse of ck or ckb (50 % crossings), the jumps included (R6-6)
  div_count_errors     sum over the toggle intervals of ck4 (and of ck2) of |ck (ck4) rises in it - 1|:
                       each ck rise must toggle ck4 once, each ck4 rise ck2 once
  pi_step_max_jump_ps  largest change of the ck rise time from one clock period to the next, less the
                       ideal one PI step (tper / 64 = 1.953 ps); 0 when none exceeds one step; outside
                       the jump windows
A jump window runs from a 16-code jump between regions (not a sequencer step) to the first step after it
(two events, eight clock periods); it is left out of pi_step_max_jump_ps only (a jump moves the phase a quarter period by design), and its
shortest pulse is printed apart as a diagnostic. The dividers are counted over the whole run.
Lines starting with '#' are diagnostics. Exits non-zero, printing no figure, when the run stopped short, a
file is missing or short, the code sequence seen is not the one intended, or a figure can't be computed.
"""
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # numpy's BLAS on one thread: a bench process takes one core
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchlib import crossings as level_crossings, read_deck_params, BenchError  # noqa: E402

PULSE_BOUND_PS = 57.0      # the acceptance bound stated in bench/pi_step.sp
REGION = 12                # events a region: a 16-code jump (none in the first), a hold, five steps up
                           # across a wrap, five down


def fail(msg):
    print("error: pi_step_post: " + msg, file=sys.stderr)
    sys.exit(1)


def cde(m, nstep):
    """The code after event m (m = 0 before the first event), as the deck's .func cde: region m // 12
    starts at 13 + 16 x region; j = m mod 12 holds it for j = 0 and 1, counts up five codes (j = 2..6)
    and down five (j = 7..11)."""
    m = max(0, min(nstep, m))
    j = m % REGION
    return (13 + 16 * (m // REGION) + (0 if j <= 1 else j - 1 if j <= 6 else 11 - j)) % 64


def jump_windows(t1, ts, nstep):
    """(start, end) of each jump window: from a 16-code jump (event 12, 24, 36 at t1 + (m - 1) ts) to the
    first step after it (event m + 2): the PI's tail filters spread the jump over about four periods."""
    return [(t1 + (m - 1) * ts, t1 + (m + 1) * ts) for m in range(REGION, nstep + 1, REGION)]


def crossings(t, v, level):
    """Level crossings as (time, +1 rising / -1 falling) in time order, linearly interpolated
    (benchlib's crossing finder, each direction on its own)."""
    t, v = np.asarray(t), np.asarray(v)
    out = [(float(x), 1) for x in level_crossings(t, v, level, rising=True)]
    out += [(float(x), -1) for x in level_crossings(t, v, level, rising=False)]
    return sorted(out)


def pulses(cr, t_from):
    """(width, kind, start) of every complete high and low pulse that starts at or after t_from."""
    out = []
    for (ta, da), (tb, db) in zip(cr, cr[1:]):
        if ta < t_from:
            continue
        if da == db:
            fail("two crossings of the same direction in a row at %.3f ns" % (ta * 1e9))
        out.append((tb - ta, "high" if da > 0 else "low", ta))
    return out


def toggle_errors(toggles, rises, t_from):
    """Each interval (T_j, T_j+1] between consecutive output toggles must hold exactly one input rise
    (the one that caused toggle j+1; the divider's clock-to-q delay is well under one input period)."""
    toggles = [x for x in toggles if x >= t_from]
    if len(toggles) < 10:
        return None, 0
    err, n = 0, 0
    k = 0
    for a, b in zip(toggles, toggles[1:]):
        while k < len(rises) and rises[k] <= a:
            k += 1
        j = k
        while j < len(rises) and rises[j] <= b:
            j += 1
        err += abs((j - k) - 1)
        n += 1
    return err, n


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        par = read_deck_params(os.path.join(folder, "pi_step_par.txt"),
                               ("tper", "ts", "t1", "tskip", "tstop", "nstep", "tend", "vdd"))
    except BenchError as e:
        fail(str(e))
    names, cols = None, None
    try:
        with open(os.path.join(folder, "pi_step_wave.txt")) as fh:
            names = fh.readline().split()
            cols = [[] for _ in names]
            for line in fh:
                f = line.split()
                if len(f) != len(names):
                    continue
                for c, x in zip(cols, f):
                    c.append(float(x))
    except OSError as e:
        fail("no waveform file: %s" % e)
    want = ["v(ck)", "v(ckb)", "v(ck4)", "v(ck2)", "code"]
    idx = {}
    for w in want:
        hits = [i for i, n in enumerate(names) if n.lower() == w]
        if not hits:
            fail("column %s missing from pi_step_wave.txt (have %s)" % (w, " ".join(names)))
        idx[w] = hits[0]
    t = cols[0]
    if len(t) < 1000 or t[-1] < par["tstop"] - 1e-12:
        fail("waveform short: %d rows, last at %.3f ns" % (len(t), t[-1] * 1e9 if t else 0.0))
    cols = [np.asarray(c) for c in cols]
    t = cols[0]
    tper, ts, t1, tskip = par["tper"], par["ts"], par["t1"], par["tskip"]
    nstep = int(round(par["nstep"]))
    vh = 0.5 * par["vdd"]
    step_ps = tper / 64 * 1e12
    if par["tstop"] < t1 + (nstep - 1) * ts + 4 * tper:
        fail("tstop %.3f ns leaves under four clock periods after the last event" % (par["tstop"] * 1e9))

    # the bench itself: the code the PI sees, settled (30 ps after the last line moved and before the next
    # step), must follow the intended sequence
    code = cols[idx["code"]]
    bad = 0
    k = 0
    for m in range(0, nstep + 1):
        tc = (t1 + m * ts - 0.05 * ts) if m < nstep else (t[-1] - 1e-12)
        while k < len(t) - 1 and t[k + 1] <= tc:
            k += 1
        if abs(code[k] - cde(m, nstep)) > 0.01:
            bad += 1
            print("# code check: at %.3f ns code %.3f, want %d" % (tc * 1e9, code[k], cde(m, nstep)))
    if bad:
        fail("the code lines do not follow the intended sequence (%d windows wrong)" % bad)

    cr = {w: crossings(t, cols[idx[w]], vh) for w in want[:4]}
    for w in want[:4]:
        n_exp = (t[-1] - tskip) / (tper * {"v(ck)": 1, "v(ckb)": 1, "v(ck4)": 2, "v(ck2)": 4}[w])
        n_have = len([c for c in cr[w] if c[0] >= tskip and c[1] > 0])
        if n_have < 0.5 * n_exp:
            fail("%s has %d rising edges after %.1f ns, expected about %.0f: clock missing" %
                 (w, n_have, tskip * 1e9, n_exp))

    # shortest pulses of ck and ckb, the jump windows included; those inside them also printed apart
    jw = jump_windows(t1, ts, nstep)

    def in_jump(a, b):
        return any(b > ws and a < we for ws, we in jw)
    allp, jumped = [], []
    for w in ("v(ck)", "v(ckb)"):
        p = pulses(cr[w], tskip)
        jumped += [x for x in p if in_jump(x[2], x[2] + x[0])]
        if len(p) < 100:
            fail("too few pulses of %s to measure (%d)" % (w, len(p)))
        hi = min(x for x in p if x[1] == "high")
        lo = min(x for x in p if x[1] == "low")
        print("# %s shortest high %.2f ps at %.3f ns, shortest low %.2f ps at %.3f ns, %d pulses" %
              (w, hi[0] * 1e12, hi[2] * 1e9, lo[0] * 1e12, lo[2] * 1e9, len(p)))
        allp += [(x[0], w, x[1], x[2]) for x in p]
    if not jumped:
        fail("no pulse in the jump windows: the sequence is not the one intended")
    print("# jump windows (%s ns): %d pulses, shortest %.2f ps (counted in ck_min_pulse_ps)" %
          (", ".join("%.3f-%.3f" % (a * 1e9, b * 1e9) for a, b in jw), len(jumped), min(jumped)[0] * 1e12))
    pmin = min(allp)
    runts = [x for x in allp if x[0] * 1e12 < PULSE_BOUND_PS]
    print("# pulses below the %.0f ps bound: %d" % (PULSE_BOUND_PS, len(runts)))
    for x in sorted(runts)[:10]:
        print("#   %s %s %.2f ps at %.3f ns" % (x[1], x[2], x[0] * 1e12, x[3] * 1e9))

    # dividers: every ck rise toggles ck4, every ck4 rise toggles ck2
    ck_r = [c[0] for c in cr["v(ck)"] if c[1] > 0]
    ck4_t = [c[0] for c in cr["v(ck4)"]]
    ck4_r = [c[0] for c in cr["v(ck4)"] if c[1] > 0]
    ck2_t = [c[0] for c in cr["v(ck2)"]]
    e4, n4 = toggle_errors(ck4_t, ck_r, tskip)
    e2, n2 = toggle_errors(ck2_t, ck4_r, tskip)
    if e4 is None or e2 is None:
        fail("too few divider toggles to check")
    print("# ck4: %d toggle intervals checked, %d errors; ck2: %d intervals, %d errors" % (n4, e4, n2, e2))
    # the ck -> ck4 delay must be under one ck period for the interval count to mean what it says
    d4 = []
    for tt in ck4_t:
        if tt < tskip:
            continue
        before = [r for r in ck_r if r < tt]
        if before:
            d4.append(tt - before[-1])
    if not d4 or max(d4) >= tper:
        fail("ck -> ck4 delay not measurable or over one period")
    print("# ck rise -> ck4 toggle delay %.1f to %.1f ps" % (min(d4) * 1e12, max(d4) * 1e12))

    # period-to-period change of the ck rise time
    rr = [r for r in ck_r if r >= tskip]
    dl = [((b - a) - tper, b) for a, b in zip(rr, rr[1:]) if not in_jump(a, b)]
    if len(dl) < 100:
        fail("too few ck periods to measure")

    def last_event(tt):
        """The last event at or before tt: (m, code before it, code after it, its time)."""
        m = max(0, min(nstep, int((tt - t1) // ts) + 1))
        return m, cde(m - 1, nstep), cde(m, nstep), t1 + (m - 1) * ts
    worst = max(dl, key=lambda x: abs(x[0]))
    # phase moved over each region's five steps up (events 12r + 2 .. 12r + 6) and five down (12r + 7 ..
    # 12r + 11): +-5 steps (9.77 ps) each
    for r in range((nstep + REGION - 1) // REGION):
        m0 = REGION * r
        w_up = (t1 + (m0 + 0.5) * ts, t1 + (m0 + 5.5) * ts)
        w_dn = (w_up[1], t1 + (m0 + 10.5) * ts)
        up = sum(d for d, tb in dl if w_up[0] < tb <= w_up[1])
        dn = sum(d for d, tb in dl if w_dn[0] < tb <= w_dn[1])
        print("# region %d (codes %d..%d): ck phase moved %+.2f ps up, %+.2f ps down (ideal +-%.2f)"
              % (r, cde(m0 + 1, nstep), cde(m0 + 6, nstep), up * 1e12, dn * 1e12, 5 * step_ps))
    big = sorted(dl, key=lambda x: -abs(x[0]))[:8]
    for d, tb in big:
        m, c0, c1, ts_m = last_event(tb)
        print("# period ending %.3f ns: change %+.2f ps; last event %d -> %d at %.3f ns (%.1f ps before)" %
              (tb * 1e9, d * 1e12, c0, c1, ts_m * 1e9, (tb - ts_m) * 1e12))

    print("ck_min_pulse_ps = %.2f" % (pmin[0] * 1e12))
    print("div_count_errors = %d" % (e4 + e2))
    print("pi_step_max_jump_ps = %.3f" % max(0.0, abs(worst[0]) * 1e12 - step_ps))
    print("# bound: ck_min_pulse_ps >= %.0f ps, div_count_errors = 0; %s" %
          (PULSE_BOUND_PS, "met" if pmin[0] * 1e12 >= PULSE_BOUND_PS and e4 + e2 == 0 else "NOT met"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
