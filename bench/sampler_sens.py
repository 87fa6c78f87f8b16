#!/usr/bin/env python3
"""eurus-span design aid (not in CI): how far each device of a sampler moves its threshold.

    python3 bench/sampler_sens.py NAME [N0=8,N3=16,...] [--jobs 2] [--corner tt] [--cm 0.484]

For the sampler cell of build/cells (`make netlists`), with the fin counts given overridden (Nk=fins, in
a copy of the netlist only), at the corner (tt unless given) with the LA output's common mode (--cm, V;
bench la's la_out_cm_v: 0.484 at tt, 0.457 at ss, 0.507 at ff): the threshold of the 0-degree sampler
with no mismatch, then with +10 mV of delvtrand on one device at a time, each from bench/mismatch.py's
threshold run (run S: both samplers on one input behind la_out's resistors, a coarse loop then 0.5 mV
staircases). Prints each device's threshold shift per mV of its own and its share of the offset sigma
(shift x 20 mV / sqrt(nfin)), and their root-sum-square. Used to choose the sampler's tail and latch
sizes and la_out's output common mode (cells/sampler.sch, cells/la_out.sch; docs/failures.md, "Offset
trim over mismatch" and "Offset after trim at ss"). Runs in build/sens_NAME_run.
"""
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # numpy's BLAS on one thread: a bench process takes one core
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mismatch as M                       # noqa: E402

STEP = 0.010                               # V of delvtrand on the device under test
LA_CM = 0.484                              # V: the LA output's common mode at tt (bench la: la_out_cm_v)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("name")
    ap.add_argument("fins", nargs="?", default="", help="Nk=fins,... overrides in the sampler")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cm", type=float, default=LA_CM, help="the LA output's common mode, V")
    a = ap.parse_args(argv)
    over = {k.upper(): int(v) for k, v in (x.split("=") for x in a.fins.split(",") if x)}
    run_dir, header, netlist, vdd, corner = M.env_setup(f"sens_{a.name}", a.corner)

    def patch(m):
        sub = m.group(0)
        for dev, nf in over.items():
            sub, n = re.subn(rf"(?m)^({dev} .*nfin=)\d+", rf"\g<1>{nf}", sub)
            if n != 1:
                raise M.BenchError(f"the sampler has no device {dev}")
        return sub
    text = re.sub(r"(?s)\.subckt sampler .*?\.ends", patch, Path(netlist).read_text())
    nl = run_dir / "cells_var.spice"
    nl.write_text(text)
    ctx = M.Ctx()
    ctx.header, ctx.netlist, ctx.vdd, ctx.corner = header, nl, vdd, corner
    ctx.design = M.Design(nl)
    zero = {n: 0.0 for n, _ in ctx.design.devs}
    devs = ctx.design.s0_devs
    spinit = (run_dir / ".spiceinit").read_text()

    def one(k):
        w = run_dir / f"w{k}"
        w.mkdir(exist_ok=True)
        (w / ".spiceinit").write_text(spinit)
        dv = dict(zero)
        if k >= 0:
            dv[devs[k][0]] = STEP
        r, _ = M.run_s(ctx, f"d{k}", w, dv, a.cm)
        return k, r["thr"][0]
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(one, [-1] + list(range(len(devs)))))
    base = res[0][1]
    tot = 0.0
    for k, t in res[1:]:
        c = abs(t - base) / STEP * M.SIGMA_1FIN / devs[k][1] ** 0.5
        tot += c * c
        print(f"{devs[k][0]:14s} nfin {devs[k][1]:3d}  shift per mV {(t - base) / STEP:+.3f}  sigma share {c * 1e3:.2f} mV")
    print(f"# {a.name} {a.fins or '(as drawn)'}: root-sum-square of the shares {tot ** 0.5 * 1e3:.2f} mV")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except M.BenchError as err:
        print(f"error: {err}", file=sys.stderr)
        sys.exit(1)
