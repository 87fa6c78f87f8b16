#!/usr/bin/env python3
"""Post-processor for bench/slice.sp (the slice with PRBS7 at 16 Gb/s).

Reads slice_wave.txt (written by the deck with wrdata, one time column, vector names in the first
line) from $SIGNOFF_DIR, or from the folder given as the first argument, or the current folder.
Prints, as "name = number":
  slice_errors      bits of d[7:0] (sampled at the rising edge of ck2g, the safe capture edge) that
                    differ from the bits sent, in the order written in netlist/slice.sp (d0 earliest),
                    at the best latency (the search is over latency only, never over order)
  slice_bits        bits compared (every word after start-up)
  slice_latency_ui  the latency found, in UI, from the sampling instant to the ck2g rise that captures
  d_to_ck2g_min_ps  time from the launching (falling) edge of ck2g to the first change of any d
  d_to_ck2g_max_ps  ... to the last change of any d (negative: before the edge)
  d_capture_setup_ps, d_capture_hold_ps  d[7:0] stable before / after the rising (capture) edge
  demux_setup_ps    smallest time from a change of a demux input (r0, r1) to the next ck4 edge
  demux_hold_ps     smallest time from a ck4 edge to the next change of a demux input
Exits non-zero if the file is missing or short.
"""
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # numpy's BLAS on one thread: a bench process takes one core
import sys

import numpy as np

# The PRBS7 generator (x^7 + x^6 + 1, seed 1111111, the sequence the deck's PWL was written from) and the
# crossing finder are the benches' shared ones (bench/benchlib.py).
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchlib import CAPTURE_EDGE, crossings, prbs7  # noqa: E402

UI = float(os.environ.get("SLICE_UI_PS", "62.5")) * 1e-12   # 50 for a 20 Gb/s run
T0 = 100e-12          # first sampling instant (50 % crossing of the first ck rise)
NBITS = 180           # bits in the deck's PWL
T_START = 2.0e-9      # words before this are start-up (dividers settling, pipeline filling)


def margins(changes, edges):
    """Least setup (edge - last change before it) and hold (first change after it - edge) over the edges."""
    setup = hold = 1e9
    for te in edges:
        before = changes[changes < te]
        after = changes[changes > te]
        if len(before):
            setup = min(setup, te - before[-1])
        if len(after):
            hold = min(hold, after[0] - te)
    return setup, hold


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ".")
    path = os.path.join(folder, "slice_wave.txt")
    if not os.path.exists(path):
        print("error: %s not found" % path, file=sys.stderr)
        return 1
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    col = {n: data[:, i] for i, n in enumerate(names)}
    t = col["time"]
    if t[-1] < 10e-9:
        print("error: the run stopped short at %.3g s" % t[-1], file=sys.stderr)
        return 1
    vdd = col["v(ck)"].max()
    half = vdd / 2

    # ---- bits at the capture edge of ck2g (benchlib's CAPTURE_EDGE, the rising edge) ----
    cap = crossings(t, col["v(ck2g)"], half, rising=(CAPTURE_EDGE == "rise"))
    cap = cap[cap > T_START]
    d = [col["v(d%d)" % i] for i in range(8)]
    sent = prbs7(NBITS)
    best = None
    for lat in range(0, 80):
        err = nbits = 0
        for tc in cap:
            m0 = int(round((tc - T0) / UI))        # index of the bit sampled at about tc
            for i in range(8):
                m = m0 - lat - (7 - i)             # d7 is the latest bit, d0 seven UI earlier
                if m < 0 or m >= NBITS:
                    continue
                rx = 1 if np.interp(tc, t, d[i]) > half else 0
                nbits += 1
                err += rx != sent[m]
        if nbits >= 8 * (len(cap) - 3) and (best is None or err < best[0]):
            best = (err, nbits, lat)
    print("slice_errors = %d" % best[0])
    print("slice_bits = %d" % best[1])
    print("slice_latency_ui = %d" % best[2])

    # ---- d[7:0] timing against ck2g: launch on the other edge than the capture edge (the falling one) ----
    fall = crossings(t, col["v(ck2g)"], half, rising=(CAPTURE_EDGE != "rise"))
    fall = fall[fall > T_START]
    dt = []
    for i in range(8):
        for tc in crossings(t, d[i], half):
            if tc < T_START:
                continue
            k = np.argmin(np.abs(fall - tc))
            if abs(tc - fall[k]) < 4 * UI:
                dt.append(tc - fall[k])
    dt = np.array(dt)
    print("d_to_ck2g_min_ps = %.1f" % (dt.min() * 1e12))
    print("d_to_ck2g_max_ps = %.1f" % (dt.max() * 1e12))
    dchg = np.sort(np.concatenate([crossings(t, d[i], half) for i in range(8)]))
    setup, hold = margins(dchg, cap)
    print("d_capture_setup_ps = %.1f" % (setup * 1e12))
    print("d_capture_hold_ps = %.1f" % (hold * 1e12))

    # ---- demux inputs (r0, r1) against the ck4 edges that sample them (both edges) ----
    edges = crossings(t, col["v(ck4)"], half)
    edges = edges[(edges > T_START) & (edges < t[-1] - 150e-12)]
    chg = np.sort(np.concatenate([crossings(t, col[n], half)
                                  for n in ("v(xslice.r0)", "v(xslice.r1)")]))
    setup, hold = margins(chg, edges)
    print("demux_setup_ps = %.1f" % (setup * 1e12))
    print("demux_hold_ps = %.1f" % (hold * 1e12))
    return 0


if __name__ == "__main__":
    sys.exit(main())
