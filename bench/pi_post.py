#!/usr/bin/env python3
"""Post-processor of bench/pi.sp: reads pi_raw.txt (one row a PI code, written by the deck in its run
folder: $SIGNOFF_DIR under signoff, else the current folder or the folder given as argument), prints the
figures as "name = number", and writes pi_delay.csv (code, delay from the bench I clock's rising zero
crossing to ck's rising 50 % crossing, in ps) beside it for the model. Exits non-zero on missing rows."""
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # numpy's BLAS on one thread: a bench process takes one core
import sys

T_PS = 125.0          # 8 GHz period
NCODE = 64
STEP = T_PS / NCODE   # 1.953 ps


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "pi_raw.txt")
    rows = {}
    with open(path) as fh:
        for line in fh:
            f = line.split()
            if len(f) != 10:
                continue
            rows[int(round(float(f[0])))] = [float(x) for x in f[1:]]
    if sorted(rows) != list(range(NCODE + 1)):
        print("error: pi_raw.txt lacks codes: have %d rows" % len(rows), file=sys.stderr)
        return 1
    delay, duty, skew, edge, swing = [], [], [], [], []
    for k in range(NCODE + 1):
        tr, tf, tb, t20, t80, f80, f20, pmax, pmin = rows[k]
        # times are in ps from a reference that is a whole number of periods after the I clock's
        # rising zero crossing at t = 0
        d = tr % T_PS                              # ck rise after the last I rising crossing
        delay.append(d)
        duty.append(abs((tf - tr) / T_PS * 100.0 - 50.0))
        skew.append(abs((tb - tr) - T_PS / 2.0))
        edge.append(max(t80 - t20, f20 - f80))
        swing.append((pmax - pmin) * 1e3)
    # unwrap: the delay grows with the code over one period
    for k in range(1, NCODE + 1):
        while delay[k] < delay[k - 1] - T_PS / 2:
            delay[k] += T_PS
    # code 64 is code 0 again one period later (the 63 -> 0 wrap); check it, then use d0 + T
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
        print("# pi code %2d delay %.2f ps inl %+.2f dnl %+.2f swing %.0f mVppd" %
              (k, delay[k], inl[k], dnl[k], swing[k]))
    print("# delay table written to %s; wrap check (code 64 vs code 0 + 125 ps) %.2f ps" % (out, wrap_err))
    print("pi_inl_steps = %.3f" % max(abs(x) for x in inl))
    print("pi_dnl_steps = %.3f" % max(abs(x) for x in dnl))
    print("pi_monotonic = %d" % mono)
    print("pi_swing_mvppd = %.1f" % min(swing))
    print("pi_delay_min_ps = %.2f" % min(delay[:NCODE]))
    print("pi_delay_max_ps = %.2f" % max(delay[:NCODE]))
    print("ck_duty_pct = %.3f" % max(duty))
    print("ck_skew_ps = %.3f" % max(skew))
    print("ck_edge_ps = %.2f" % max(edge))
    return 0


if __name__ == "__main__":
    sys.exit(main())
