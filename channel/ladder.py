#!/usr/bin/env python3
"""The eurus-span channels: their physical RLGC, and the lumped ladders that stand for them in ngspice.

Each side of a channel is a single-ended 50 ohm odd-mode line referred to node 0 (the pair is two such
lines, uncoupled and identical). Per metre a line has
    R(f) = Rdc + Rs sqrt(f / 1 GHz)      skin effect (with its internal inductance Rs sqrt(f/1GHz) / w)
    L    = z0 * sqrt(er) / c0
    G(f) = w C tand                      dielectric loss, rising with f
    C    = sqrt(er) / (c0 z0)
check.py builds scikit-rf's line from exactly these (rlgc() below).

In ngspice the flight delay is taken out and carried by one lossless T line (rel=10); the loss sits in
a lumped half-ladder at each end of it. A half-ladder is a pi: a shunt arm, a series arm, a shunt arm.
Series arm: the DC resistance share and R||L branches (R rises with f, as skin loss does); shunt arm:
G+C branches (G rises with f, as dielectric loss does). A lump that held only the skin loss in series and
only the dielectric loss in shunt would be badly mismatched (its series reactance and shunt susceptance
do not balance when lumped), and the reflections between the two ends give ripple of several dB. So
both arms are fitted together, by least squares, to the whole line's |S21| and S11 between 50 ohm ends;
each lump then stays matched. The T line's delay is fitted too (within a few ps of the flight time).

Run `python3 channel/ladder.py` to rewrite channel/long.sp and channel/short.sp; commit them together.
"""
import os
import numpy as np
from scipy.optimize import least_squares

C0 = 299792458.0
Z0 = 50.0

# Each line: er (sets its delay), tand, Rdc and Rs (ohm/m; Rs is the skin R at 1 GHz), z0 (ohm).
LINES = {
    # FR4-class stripline, 4 mil (0.1 mm) wide, half-ounce (17.5 um) copper: Rdc = 1/(5.8e7 * 0.1 mm *
    # 17.5 um) = 9.85 ohm/m. Skin R at 1 GHz: 8.25 mohm/sq on both faces, Rs/(2w) = 41 ohm/m, +35 % for
    # the return current in the planes, x1.36 for standard (ED) copper roughness: 76 ohm/m.
    # er 4.2 and tand 0.02 are ordinary FR4 at GHz. Loss at 8 GHz: 49 dB/m (1.25 dB/inch).
    "trace": dict(er=4.2, tand=0.020, Rdc=9.85, Rs=76.0, z0=50.0),
    # 28 AWG silver-plated twinax (0.32 mm conductor: Rdc 0.213 ohm/m), foamed-FEP dielectric
    # (er 1.7, tand 7e-4). Skin R at 1 GHz: 8.25 mohm/sq / (pi d) = 8.2 ohm/m, x1.8 for proximity in
    # the pair and the shield's return current: 15 ohm/m. Loss at 8 GHz: 4.4 dB/m.
    "twinax": dict(er=1.7, tand=0.0007, Rdc=0.213, Rs=15.0, z0=50.0),
    # Board connector, 60 ohm odd mode, 4 mm long (a usual mated height): lossless at this length;
    # er_eff 3.0 (LCP housing, partly air).
    "conn": dict(er=3.0, tand=0.0, Rdc=0.0, Rs=0.0, z0=60.0),
}

# Channels: the segments in order, (line, length in m). The 50 ohm lossy segments are lumped together.
CHANNELS = {
    "long": [("trace", 0.200), ("twinax", 1.000)],
    "short": [("conn", 0.004), ("trace", 0.060), ("conn", 0.004)],
}

J = 4                                    # branches in each arm
FIT = np.linspace(0.05e9, 16e9, 800)     # 20 MHz steps: fine enough for the long channel's 88 MHz ripple
W_S11 = 1.0                              # weight of |S11 - S11 of the line| against dB of |S21|


def rlgc(name, f):
    """R, L, G, C per metre of a line at frequencies f, as scikit-rf takes them (arrays)."""
    p = LINES[name]
    w = 2 * np.pi * f
    td = np.sqrt(p["er"]) / C0
    L, C = p["z0"] * td, td / p["z0"]
    skin = p["Rs"] * np.sqrt(f / 1e9)
    return p["Rdc"] + skin, L + skin / w, w * C * p["tand"], C + 0 * f


def line_abcd(z0, theta):
    c, s = np.cosh(theta), np.sinh(theta)
    return np.array([[c, z0 * s], [s / z0, c]])


def mul(*ms):
    out = ms[0]
    for m in ms[1:]:
        out = np.einsum("ijf,jkf->ikf", out, m)
    return out


def sparams(m):
    """S11 and S21 of an ABCD between Z0 ends."""
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    den = a + b / Z0 + c * Z0 + d
    return (a + b / Z0 - c * Z0 - d) / den, 2 / den


def reference(chan, f):
    """ABCD of the channel's line from its RLGC (the same product scikit-rf forms)."""
    parts = []
    for name, length in CHANNELS[chan]:
        R, L, G, C = rlgc(name, f)
        z, y = R + 2j * np.pi * f * L, G + 2j * np.pi * f * C
        parts.append(line_abcd(np.sqrt(z / y), np.sqrt(z * y) * length))
    return mul(*parts)


def lossy(chan):
    """The lossy 50 ohm part of a channel: DC resistance, skin R at 1 GHz, G per Hz, flight delay."""
    rdc = rs = gk = td = 0.0
    for name, length in CHANNELS[chan]:
        p = LINES[name]
        if p["Rdc"] > 0:
            t = np.sqrt(p["er"]) / C0
            rdc, rs, td = rdc + p["Rdc"] * length, rs + p["Rs"] * length, td + t * length
            gk += 2 * np.pi * (t / p["z0"]) * p["tand"] * length
    return rdc, rs, gk, td


def unpack(x, chan):
    """Fit vector -> element values of one half-ladder and the T line's delay."""
    rdc, rs, gk, td = lossy(chan)
    v = np.exp(x[:4 * J]).reshape(4, J)
    return dict(r0=rdc / 2, rl=[(r, r / (2 * np.pi * fc)) for r, fc in zip(v[0], v[1])],
                gc=[(g, g / (2 * np.pi * fc)) for g, fc in zip(v[2], v[3])], td=td + x[-1] * 1e-12)


def side(p, chan, f):
    """ABCD of one side of the subcircuit, as ngspice's AC sees it."""
    jw = 2j * np.pi * f
    one, zero = np.ones_like(f), np.zeros_like(f)
    z = p["r0"] + sum(r * jw * l / (r + jw * l) for r, l in p["rl"]) + zero
    y = sum(g * jw * c / (g + jw * c) for g, c in p["gc"]) + zero
    ser, sh = np.array([[one, z], [zero, one]]), np.array([[one, zero], [y, one]])
    parts, done = [], False
    for name, length in CHANNELS[chan]:
        q = LINES[name]
        if q["Rdc"] == 0:
            parts.append(line_abcd(q["z0"], jw * np.sqrt(q["er"]) / C0 * length))
        elif not done:
            parts += [sh, ser, sh, line_abcd(Z0, jw * p["td"]), sh, ser, sh]
            done = True
    return mul(*parts)


def fit(chan):
    """Both arms' branches and the delay, least squares on |S21| (dB) and S11 against the line."""
    rdc, rs, gk, td = lossy(chan)
    s11_ref, s21_ref = sparams(reference(chan, FIT))
    # Start: the line's first-order loss as a series resistance, Rs sqrt(f) + Z0^2 G, half of it in the
    # series arms and half in the shunt arms, shared among branches with corners from 0.1 to 40 GHz.
    fc = np.geomspace(0.1e9, 40e9, J)
    zeq = np.diff(np.r_[0, rs * np.sqrt(fc / 1e9) + Z0 ** 2 * gk * fc])
    x0 = np.log(np.r_[zeq / 4, fc, zeq / 8 / Z0 ** 2, fc])
    x0 = np.r_[x0, 0.0]
    lo = np.r_[np.log(np.r_[np.full(J, 1e-3), np.full(J, 5e7), np.full(J, 1e-7), np.full(J, 5e7)]), -50]
    hi = np.r_[np.log(np.r_[np.full(J, 1e4), np.full(J, 3e11), np.full(J, 1.0), np.full(J, 3e11)]), 50]

    def res(x):
        s11, s21 = sparams(side(unpack(x, chan), chan, FIT))
        return np.r_[20 * np.log10(abs(s21 / s21_ref)), W_S11 * abs(s11 - s11_ref)]

    sol = least_squares(res, x0, bounds=(lo, hi), max_nfev=3000)
    p = unpack(sol.x, chan)
    s11, s21 = sparams(side(p, chan, FIT))
    return p, float(np.max(abs(20 * np.log10(abs(s21 / s21_ref))))), float(20 * np.log10(np.max(abs(s11))))


def write(chan, p, worst, s11max, path):
    rdc, rs, gk, td = lossy(chan)
    out = [f"* chan_{chan}: GENERATED by channel/ladder.py - do not edit; commit it together with channel/ladder.py.",
           "* Regenerate: python3 channel/ladder.py. Checked by: python3 channel/check.py.",
           "* Segments: " + ", ".join(f"{n} {l * 1e3:g} mm" for n, l in CHANNELS[chan]) + " (RLGC in ladder.py).",
           "* Each side: a single-ended 50 ohm odd-mode line referred to node 0; the sides are identical and",
           "* uncoupled. A lossless T line carries the flight delay; a pi half-ladder at each of its ends holds",
           "* the loss: series arm = DC share + R||L branches (R rising with f), shunt arms = G+C branches (G rising",
           "* with f), fitted to the RLGC line's |S21| and S11 between 50 ohm ends (see ladder.py).",
           f"* Fit (numpy, 0.05-16 GHz): worst |S21| error {worst:.3f} dB; worst S11 {s11max:.1f} dB.",
           f".subckt chan_{chan} inp inn outp outn"]
    for s, a, b in (("p", "inp", "outp"), ("n", "inn", "outn")):
        out.append(f"* ---- side {s}")
        k = [0]
        nodes = []

        def new():
            k[0] += 1
            return f"{s}{k[0]}"

        def shunt(node):
            out.append("* shunt arm: G+C branches to node 0 (dielectric-type loss, G rising with f)")
            for g, c in p["gc"]:
                m = new()
                out.append(f"R{m} {node} {m} {1 / g:.6g}")
                out.append(f"C{m} {m} 0 {c:.6g}")

        def series(node, end):
            out.append("* series arm: DC share, then R||L branches (skin-type loss, R rising with f)")
            chain = [(p["r0"], None)] + list(p["rl"])
            for i, (r, l) in enumerate(chain):
                nxt = end if i == len(chain) - 1 else new()
                name = new() if nxt == end else nxt
                out.append(f"R{name} {node} {nxt} {r:.6g}")
                if l is not None:
                    out.append(f"L{name} {node} {nxt} {l:.6g}")
                node = nxt
            return node

        def tline(node, end, z0, t, what):
            out.append(f"* {what}: {z0:g} ohm, {t * 1e12:.3f} ps")
            out.append(f"T{new()} {node} 0 {end} 0 Z0={z0:g} TD={t * 1e12:.3f}p rel=10")

        segs = CHANNELS[chan]
        node, done = a, False
        for i, (name, length) in enumerate(segs):
            q = LINES[name]
            last = all(LINES[n]["Rdc"] > 0 for n, _ in segs[i + 1:]) if q["Rdc"] > 0 else i == len(segs) - 1
            if q["Rdc"] == 0:
                end = b if i == len(segs) - 1 else new()
                tline(node, end, q["z0"], np.sqrt(q["er"]) / C0 * length, "connector step")
                node = end
            elif not done:
                done = True
                shunt(node)
                node = series(node, new())
                shunt(node)
                end = new()
                tline(node, end, Z0, p["td"], "flight delay of the lossy line")
                node = end
                shunt(node)
                node = series(node, b if last else new())
                shunt(node)
    out += [f".ends chan_{chan}", ""]
    with open(path, "w") as fh:
        fh.write("\n".join(out))


def flight(chan):
    return sum(np.sqrt(LINES[n]["er"]) / C0 * l for n, l in CHANNELS[chan])


if __name__ == "__main__":
    here = os.path.dirname(os.path.abspath(__file__))
    for chan in CHANNELS:
        p, worst, s11max = fit(chan)
        write(chan, p, worst, s11max, os.path.join(here, f"{chan}.sp"))
        loss = -20 * np.log10(abs(sparams(reference(chan, np.array([8e9])))[1][0]))
        print(f"{chan}: line loss at 8 GHz {loss:.3f} dB; ladder fit worst {worst:.3f} dB, S11 {s11max:.1f} dB; "
              f"flight {flight(chan) * 1e9:.4f} ns, T line {p['td'] * 1e9:.4f} ns")
