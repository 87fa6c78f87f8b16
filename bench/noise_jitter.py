#!/usr/bin/env python3
"""noise_jitter: timing jitter from the model's 2 mV rms input noise, referred through the front end's
full frequency response (eurus-span post-processor for bench/noise_jitter.sp and a lane waveform).

    python3 bench/noise_jitter.py [LANE_DAT] [--ac noise_jitter_h.dat] [--corner tt]
                                  [--eye-ui 0.856] [--eye-mv 310]

LANE_DAT defaults to $SIGNOFF_DIR/lane.dat, the AC data to noise_jitter_h.dat in $SIGNOFF_DIR (else the
current folder).

Definitions
  noise      2 mV rms DIFFERENTIAL AT THE PAD, white (flat one-sided PSD) over 0..B; B = 16 GHz (twice
             the Nyquist frequency, the figure used) and also 0..8 GHz (reported). At the sampler input
             it is  sigma_out = 2 mV * sqrt( (1/B) * integral_0^B |H(f)|^2 df ),  H the small-signal
             transfer pad differential -> sampler-input differential of each boost setting
             (bench/noise_jitter.sp; flat below its first point, 10 MHz). The LA compresses the signal
             but not small noise riding on it through the crossing, where every stage is near balance,
             so the small-signal H is the noise gain at the crossing.
  slope      |dv/dt| of the lane's vsamp (sampler-input differential) at its zero crossings, i.e. at
             the eye's transitions, which bound the eye in time: every crossing from 16 UI after the
             data reaches the sampler input to the end, kept if its phase (folded on the UI, against
             the ck edges that set the sampling instants) lies within +-0.35 UI of the crossings'
             median phase. The slope is a least-squares line over +-2 ps about the crossing.
             Reported: the median (the figure used) and the 10th percentile, and the median of the
             crossings that form the walls (the earliest and latest 10 % of phases).
  jitter     sigma_t = sigma_out / slope; total = sqrt(sigma_t^2 + 0.5 ps^2) (the model's RJ);
             at 1e-12, per side, 7.03 x total.
  budget     half eye needed = margin 9.4 + 7.03 x total + centring 1.95 + skew/2 0.75 + INL 1 ps
             (architecture "Budgets", timing row); noise-free eye width needed = 2 x that / UI; and the
             margin left by a measured noise-free eye (--eye-ui) = eye/2 - (7.03 x total + 3.7 ps).
"""
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # numpy's BLAS on one thread: a bench process takes one core
import argparse
import math
import sys
from pathlib import Path

import numpy as np

UI = 62.5e-12                  # 16 Gb/s
VDD = {"tt": 0.70, "ss": 0.665, "ff": 0.735}
NOISE_PAD = 2e-3               # V rms, differential, at the pad
RJ = 0.5e-12                   # s rms
Q12 = 7.03                     # 1e-12, one side
MARGIN, CENTRING, SKEW2, INL = 9.4e-12, 1.95e-12, 0.75e-12, 1.0e-12
SETTLE_BITS = 16


class BenchError(Exception):
    pass


def read_wrdata(path):
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names):
        raise BenchError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    return {n: data[:, i] for i, n in enumerate(names)}


# --------------------------------------------------------------------------------------------------
# noise at the sampler input

def band_noise(f, h, bw):
    """rms at the output of 1 V rms white over 0..bw through |h| (h flat below f[0])."""
    if f[-1] < bw * (1 - 1e-9):
        raise BenchError(f"the AC data stop at {f[-1]:.3g} Hz, below the {bw:.3g} Hz band")
    keep = f < bw
    ff = np.concatenate([[0.0], f[keep], [bw]])
    hh = np.concatenate([[h[0]], h[keep], [np.interp(bw, f, h)]])
    p = hh ** 2
    return math.sqrt(float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(ff))) / bw)


# --------------------------------------------------------------------------------------------------
# slope at the crossings

def zero_crossings(t, v):
    s = np.signbit(v)
    idx = np.nonzero(s[:-1] != s[1:])[0]
    fr = v[idx] / (v[idx] - v[idx + 1])
    return idx, t[idx] + fr * (t[idx + 1] - t[idx])


def local_slope(t, v, tc, half=2e-12):
    lo, hi = np.searchsorted(t, [tc - half, tc + half])
    lo, hi = max(lo, 0), min(hi, len(t))
    if hi - lo < 3:
        lo, hi = max(lo - 1, 0), min(hi + 1, len(t))
    tt = t[lo:hi] - tc
    return float(np.polyfit(tt, v[lo:hi], 1)[0])


def slopes(d, vdd):
    t, v = d["time"], d["vsamp"]
    ck = d["vck"] - vdd / 2
    _, ck_r = zero_crossings(t, ck)
    ck_r = ck_r[(ck[np.searchsorted(t, ck_r)] > 0)]          # rising ck edges (0 deg sampling instants)
    if len(ck_r) < 20:
        raise BenchError("ck does not toggle in the lane data")
    # data reach the sampler input: vsamp moves 50 mV away from its idle level
    idle = np.median(v[t < 2e-9])
    moved = np.nonzero(np.abs(v - idle) > 0.05)[0]
    if not len(moved):
        raise BenchError("vsamp never moves: no data at the sampler input")
    t_start = t[moved[0]] + SETTLE_BITS * UI
    idx, tc = zero_crossings(t, v)
    keep = tc > t_start
    idx, tc = idx[keep], tc[keep]
    if len(tc) < 100:
        raise BenchError(f"only {len(tc)} crossings after settling")
    # phase of each crossing against the nearest earlier rising ck edge, folded on the UI
    j = np.clip(np.searchsorted(ck_r, tc) - 1, 0, len(ck_r) - 1)
    ph = ((tc - ck_r[j]) / UI) % 1.0
    # circular median of the phases, then keep the cluster of the eye's transitions
    ang = np.angle(np.mean(np.exp(2j * np.pi * ph))) / (2 * np.pi)
    rel = (ph - ang + 0.5) % 1.0 - 0.5
    c = float(np.median(rel))
    rel = rel - c
    clus = np.abs(rel) <= 0.35
    tc, rel = tc[clus], rel[clus]
    sl = np.array([abs(local_slope(t, v, x)) for x in tc])
    lo_q, hi_q = np.quantile(rel, [0.1, 0.9])
    wall = (rel <= lo_q) | (rel >= hi_q)
    return dict(n=len(tc), n_dropped=int((~clus).sum()), median=float(np.median(sl)),
                p10=float(np.quantile(sl, 0.1)), wall_median=float(np.median(sl[wall])),
                spread_ui=float(rel.max() - rel.min()), crossing_phase_ui=float((ang + c) % 1.0),
                t_start=float(t_start))


# --------------------------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("lane", nargs="?", default="", help="lane wrdata file (default $SIGNOFF_DIR/lane.dat)")
    ap.add_argument("--ac", default="", help="wrdata of bench/noise_jitter.sp (noise_jitter_h.dat)")
    ap.add_argument("--corner", default="tt", choices=sorted(VDD))
    ap.add_argument("--eye-ui", type=float, default=0.856, help="the lane's noise-free eye width (UI)")
    ap.add_argument("--eye-mv", type=float, default=310.0, help="the lane's noise-free eye height (mV)")
    a = ap.parse_args(argv)
    sd = os.environ.get("SIGNOFF_DIR", "")
    lane = Path(a.lane) if a.lane else Path(sd) / "lane.dat"
    acf = Path(a.ac) if a.ac else (Path(sd) if sd else Path(".")) / "noise_jitter_h.dat"
    for p in (lane, acf):
        if not p.is_file():
            raise BenchError(f"missing {p}")

    ac = read_wrdata(acf)
    f = ac["frequency"]
    if f[0] > 10.01e6 or f[-1] < 31.99e9 or not all(np.all(np.isfinite(ac[k])) for k in ("h0", "h10", "h15")):
        raise BenchError(f"{acf}: AC data must run 10 MHz to 32 GHz, finite")
    sig = {}
    print(f"# corner {a.corner}; noise 2 mV rms differential at the pad, white over 0..B, through |H(f)|^2")
    for s in (0, 10, 15):
        h = ac[f"h{s}"]
        n16 = NOISE_PAD * band_noise(f, h, 16e9)
        n8 = NOISE_PAD * band_noise(f, h, 8e9)
        sig[s] = (n16, n8, h)
        print(f"# setting {s:2d}: |H| 10 MHz {h[0]:.2f} ({20*math.log10(h[0]):.1f} dB), "
              f"8 GHz {np.interp(8e9, f, h):.2f}, 16 GHz {np.interp(16e9, f, h):.2f}, "
              f"peak {h.max():.2f} at {f[np.argmax(h)]/1e9:.1f} GHz; "
              f"noise gain rms 0-16 GHz {n16/NOISE_PAD:.2f}, 0-8 GHz {n8/NOISE_PAD:.2f}")

    d = read_wrdata(lane)
    for k in ("time", "vsamp", "vck"):
        if k not in d:
            raise BenchError(f"{lane}: no column {k}")
    sl = slopes(d, VDD[a.corner])
    slope = sl["median"]                                  # V/s
    print(f"# lane {lane}: {sl['n']} crossings of vsamp after settling (from {sl['t_start']*1e9:.2f} ns; "
          f"{sl['n_dropped']} dropped as off the transition cluster), crossing spread {sl['spread_ui']:.3f} UI, "
          f"median phase {sl['crossing_phase_ui']:.3f} UI after a ck rise")

    def jit(sigma, slope):
        tj = sigma / slope
        tot = math.hypot(tj, RJ)
        return tj, tot, Q12 * tot

    n16, n8, _ = sig[10]
    tj, tot, j12 = jit(n16, slope)
    print(f"noise_out_mv_rms = {n16*1e3:.2f}")
    print(f"noise_out_8g_mv_rms = {n8*1e3:.2f}")
    print(f"slope_mv_per_ps = {slope*1e-9:.2f}")
    print(f"slope_p10_mv_per_ps = {sl['p10']*1e-9:.2f}")
    print(f"slope_wall_mv_per_ps = {sl['wall_median']*1e-9:.2f}")
    print(f"noise_jitter_ps_rms = {tj*1e12:.2f}")
    print(f"total_jitter_ps_rms = {tot*1e12:.2f}")
    print(f"jitter_1e12_ps = {j12*1e12:.2f}")
    for tag, nn, ss in (("8g", n8, slope), ("p10slope", n16, sl["p10"]), ("wallslope", n16, sl["wall_median"])):
        a_tj, a_tot, a_j12 = jit(nn, ss)
        print(f"noise_jitter_{tag}_ps_rms = {a_tj*1e12:.2f}   (total {a_tot*1e12:.2f}, 1e-12 {a_j12*1e12:.2f} ps)")
    # the same noise figure for the other settings (the slope is setting 10's: only the noise is theirs)
    for s in (0, 15):
        print(f"noise_out_mv_rms_s{s} = {sig[s][0]*1e3:.2f}")
        print(f"noise_out_8g_mv_rms_s{s} = {sig[s][1]*1e3:.2f}")
    # the referral the review warns of: the DC gain instead of the full response (setting 10)
    h10 = sig[10][2]
    ndc = NOISE_PAD * h10[0]
    a_tj, a_tot, a_j12 = jit(ndc, slope)
    print(f"noise_out_dcgain_mv_rms = {ndc*1e3:.2f}   (if referred by the DC gain: jitter {a_tj*1e12:.2f} ps rms, "
          f"1e-12 {a_j12*1e12:.2f} ps)")

    # the budget
    fixed = CENTRING + SKEW2 + INL
    half = MARGIN + j12 + fixed
    need_ui = 2 * half / UI
    have_half = a.eye_ui * UI / 2
    margin = have_half - j12 - fixed
    print(f"budget_half_eye_ps = {half*1e12:.2f}   (9.4 + {j12*1e12:.2f} + 1.95 + 0.75 + 1)")
    print(f"eye_width_needed_ui = {need_ui:.3f}   (noise-free; the plan's allowance 7.03 x 0.8 = 5.6 ps gave 0.60)")
    print(f"lane_eye_ui = {a.eye_ui:.3f}   lane_eye_mv = {a.eye_mv:.0f}")
    print(f"margin_at_lane_eye_ps = {margin*1e12:.2f}")
    print(f"margin_at_lane_eye_ui = {margin/UI:.3f}   (target >= 0.15)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as e:
        print(f"noise_jitter: {e}", file=sys.stderr)
        sys.exit(1)
