"""eurus-span: the tt code sweep behind model/codes_tt.txt (`python3 bench/sweep.py`).

Chosen by simulation at tt, not by training (training replaces this later):
  1. boost: for each setting of netlist/boost_table.txt, a short run of the far end, the long channel and
     afe (loaded by the two samplers, clock held low), PRBS7 after the idle; the setting with the largest
     eye at the sampler input (sp - sn), height x width, wins (ties: the taller, then the weaker setting);
  2. PI code: for codes 0..31, a short run of clkgen (bias from the afe's bias cell, slice as its load)
     gives the time of ck's rising mid-swing crossing; the code whose edge lies nearest the winning eye's
     centre (modulo 1 UI, both runs on one time axis) wins;
  3. DAC code 32 (offset binary zero: no mismatch at tt).
Runs go in $SIGNOFF_DIR/sweep (default build/sweep); the header and netlist come as for `lane`.
"""
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # numpy's BLAS on one thread: a bench process takes one core
import concurrent.futures as cf
import datetime
import math
import shutil
from pathlib import Path

import numpy as np

import sys
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import benchlib as B  # noqa: E402
import run as R  # noqa: E402  (the lane bench's deck pieces: far end, supplies, clocks, codes)

SWEEP_BITS = 254            # two PRBS7 periods after the idle


def _folder(base, name):
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(base / ".spiceinit", folder / ".spiceinit")
    return folder


def afe_deck(header, cells, levels, chan, codes, vdd, bits, t_idle, tstop):
    lines = ["* eurus-span sweep: far end, long channel, afe into two samplers (clock low)",
             f".include {header}", f".include {cells}"] + [f".include {f}" for f in levels] + [f".include {chan}"]
    lines += R.far_end(bits, t_idle)
    lines += [f"Xch chp chn padp padn {R.channel_subckt(chan)}"] + B.supplies()
    lines += R.code_sources(codes, vdd)
    lines += ["Viso iso 0 0", "Xafe padp padn vref sp sn r0 r1 r2 r3 c0 c1 c2 c3 os0 os1 os2 os3 os4 os5 iso vbnp vdd 0 afe",
              "Cwsp sp 0 {0.15f*wire}", "Cwsn sn 0 {0.15f*wire}",
              "* the samplers' input load, clock held low (precharge)",
              "Xs0 sp sn 0 q0p q0n vdd 0 sampler", "Xs1 sp sn 0 q1p q1n vdd 0 sampler",
              ".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.5p {tstop:.6e} 0 1p",
              "let vsamp = v(sp)-v(sn)", "wrdata afe.dat vsamp", "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clk_deck(header, cells, levels, codes, vdd, clk, tstop):
    vcm, vpp, _ = clk
    lines = ["* eurus-span sweep: clkgen with the slice as its load, ck edge time for one PI code",
             f".include {header}", f".include {cells}"] + [f".include {f}" for f in levels]
    lines += B.supplies()
    lines += B.clock_sources(vcm, vpp)
    lines += R.code_sources(codes, vdd)
    lines += ["* vbn from the bias cell's PI branch, as in afe", "Xbias vref vbnc vbnl vbn vcm vdd 0 bias",
              "Xclk ip in qp qn " + " ".join(f"p{n}" for n in B.PI_LINES) + " vbn ck ckb ck4 ck2 vdd 0 clkgen",
              "* the slice as the clocks' load, a small static input",
              "Vsp sp 0 {vdd-0.1}", "Vsn sn 0 {vdd-0.11}",
              "Xslc sp sn ck ckb ck4 ck2 d0 d1 d2 d3 d4 d5 d6 d7 ck2g vdd 0 slice",
              "Cwck ck 0 {0.15f*wire}", "Cwckb ckb 0 {0.15f*wire}", "Cwck4 ck4 0 {0.15f*wire}", "Cwck2 ck2 0 {0.15f*wire}",
              ".control", "set wr_singlescale", "set wr_vecnames", f"tran 0.5p {tstop:.6e} 0 1p",
              "wrdata clk.dat v(ck)", "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(args):
    run_dir, header, netlist, vdd, corner = B.env_setup("sweep", args.corner)
    if corner != "tt":
        raise B.BenchError(f"the sweep is made at tt (SIGNOFF_CORNER is {corner})")
    base = run_dir / "sweep"
    base.mkdir(exist_ok=True)
    shutil.copy(run_dir / ".spiceinit", base / ".spiceinit")
    standins = R.parse_standin(args.standin)
    cells, n_standin = R.cells_copy(netlist, standins, base)
    levels = R.level_files(args)
    chan = R.channel_file(args)
    clk = B.clock_levels()
    table, table_path = B.boost_table(os.environ.get("LANE_BOOST_TABLE"))
    flight, _ = R.flight_time(base, header, chan)
    t_idle = math.ceil(flight / B.UI) * B.UI
    bits = B.prbs7(SWEEP_BITS)
    tstop = t_idle + flight + SWEEP_BITS * B.UI
    afe_levels = [f for f in levels if f.stem in ("ctle", "la", "afe")]
    clk_levels = [f for f in levels if f.stem in ("clkgen", "slice")]

    def afe_job(setting):
        rc, cc = table[setting]
        folder = _folder(base, f"afe{setting:02d}")
        codes = dict(rcode=rc, ccode=cc, pi=0, dac=32)
        B.run_ngspice(afe_deck(header, cells, afe_levels, chan, codes, vdd, bits, t_idle, tstop), folder, "afe")
        d = B.read_wrdata(folder / "afe.dat")
        t, v = d["time"], d["vsamp"]
        if t[-1] < tstop * (1 - 1e-6):
            raise B.BenchError(f"afe run {setting} stopped short")
        t0 = B.align(t, v, bits, t_idle + 0.5 * flight, t_idle + 1.5 * flight + 40 * B.UI, step=1e-12)
        t0 = B.align(t, v, bits, t0 - B.UI, t0 + B.UI, step=0.25e-12)
        last = int((t[-1] - t0) / B.UI) - 2
        eye = B.eye_of(t, v, bits, t0, R.SETTLE_BITS, last)
        return setting, eye

    def clk_job(code):
        folder = _folder(base, f"clk{code:02d}")
        codes = dict(rcode=0, ccode=0, pi=code, dac=32)
        B.run_ngspice(clk_deck(header, cells, clk_levels, codes, vdd, clk, 2e-9), folder, "clk")
        d = B.read_wrdata(folder / "clk.dat")
        t, v = d["time"], d["v(ck)"]
        edges = B.crossings(t, v, vdd / 2, rising=True)
        edges = edges[edges > 1.0e-9]
        if len(edges) < 5:
            raise B.BenchError(f"ck does not toggle at PI code {code}")
        ph = (edges % B.UI) / B.UI                     # phase of each edge within a UI (circular mean)
        ang = np.angle(np.mean(np.exp(2j * np.pi * ph)))
        return code, (ang / (2 * np.pi) % 1.0) * B.UI, float(np.std(np.diff(edges)))

    with cf.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        afe_res = dict(pool.map(afe_job, sorted(table)))
        clk_res = {c: (p, s) for c, p, s in pool.map(clk_job, range(32))}

    print("# boost sweep: setting rcode ccode eye_height_mv eye_width_ui centre_mod_ui_ps")
    for s in sorted(afe_res):
        e = afe_res[s]
        print(f"#   {s:2d} {table[s][0]:2d} {table[s][1]:2d} {e['height'] * 1e3:8.1f} {e['width']:.3f} "
              f"{(e['centre'] % B.UI) * 1e12:6.1f}")
    win = max(sorted(afe_res), key=lambda s: (max(afe_res[s]["height"], 0) * afe_res[s]["width"], afe_res[s]["height"], -s))
    centre = afe_res[win]["centre"] % B.UI
    print("# PI sweep: code ck_rise_mod_ui_ps")
    for c in sorted(clk_res):
        print(f"#   {c:2d} {clk_res[c][0] * 1e12:6.2f}")
    def miss(c):
        x = (clk_res[c][0] - centre) / B.UI
        return abs((x + 0.5) % 1.0 - 0.5) * B.UI
    pi = min(sorted(clk_res), key=miss)
    rc, cc = table[win]
    e = afe_res[win]
    stamp = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    cmd = "python3 bench/sweep.py" + (f" --standin {args.standin}" if standins else "")
    text = f"""# eurus-span lane codes at tt.
# CHOSEN BY THIS SWEEP AT TT, NOT BY TRAINING (training replaces this file's use later).
# Made by: {cmd}   ({stamp}, corner {corner}, header {header}, cells {netlist}, stand-ins: {','.join(standins) or 'none'})
# Boost: the setting of {table_path.name} with the largest eye (height x width) at the sampler input in short afe runs
#   through channel/long.sp ({SWEEP_BITS} PRBS7 bits after the idle): setting {win},
#   eye {e['height'] * 1e3:.1f} mV, {e['width']:.3f} UI, centre at {centre * 1e12:.1f} ps modulo 1 UI.
# PI: of codes 0..31 in short clkgen runs (slice as load), the one whose ck rising edge lies nearest
#   that centre (modulo 1 UI): code {pi}, edge at {clk_res[pi][0] * 1e12:.1f} ps, {miss(pi) * 1e12:.1f} ps away.
# DAC: 32, the offset-binary zero (no mismatch at tt).
# run.py lane reads the key = value lines below (codes as integers, bit 0 = r0 / c0 / os0 / pi0).
boost = {win}
rcode = {rc}
ccode = {cc}
pi = {pi}
dac = 32
"""
    out = Path(args.codes) if args.codes else B.ROOT / "model" / "codes_tt.txt"
    out.write_text(text)
    print(text, end="")
    print(f"# written to {out}")
    print(f"standin_blocks = {n_standin}")
    return 0


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    R.add_lane_options(ap)
    args = ap.parse_args(argv)
    args.mode = "sweep"
    try:
        return sweep(args)
    except B.BenchError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
