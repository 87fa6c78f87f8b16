#!/usr/bin/env python3
"""eurus-span bench `headroom`: the worst drain-source headroom Vds - Vdsat of every tail and input-pair
device of the CTLE, the LA, the offset DAC and the PI, from one DC operating point at the corner.

    python3 bench/headroom.py [--run-dir DIR_run] [--corner tt]

Row (signoff/eurus_span.toml, project row headroom_min): headroom.headroom_min_mv >= 50 mV (the worst Vds - Vdsat
over all counted devices). Under signoff it works in $SIGNOFF_DIR with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; by hand, with none of them set, in build/headroom_run (or --run-dir, a folder whose name
ends in _run) with benchlib.env_setup's header for --corner and the cells of build/cells (`make
netlists`). The levels above the cells come from netlist/ctle.sp, la.sp and afe.sp, included unchanged.

Why: design review R4-1 (the CTLE tails sit in triode at ss) and R4-2 (the PI's pairs and tails have no
headroom at ss). A tail in triode no longer sets the current it was sized for; a pair in triode loses its
gain. The bench makes that a number at every corner.

The deck (one ngspice process, `op` only):
  xa0, xa15  two front ends (afe, netlist/afe.sp) at boost settings 0 and 15 (R and C codes from
             netlist/boost_table.txt, static levels tied to vdd or ground), offset DAC at code 32 (its zero:
             os5 high, os0..os4 low), iso low (normal operation); the pads connected to nothing but the
             afe's own termination, so rx_term holds them at its centre tap vcm; the bench reference voltage
             (bench/reference.sp, one source on vref) into each afe's bias cell; outp, outn
             loaded by 6 fF each and nothing more. The afe and its bias are made in ONE function,
             afe_with_bias(), the one place to change when the bias interface changes.
  xpCi, xpCq ten phase interpolators (pi), each loaded by c2mos (ports inp inn ck ckb vdd vss) as in
             bench/pi.sp (0.15 fF x wire on the PI outputs, 10 fF x cscale on ck and ckb), at the code at
             the first code of quadrant 0 and the centre of each quadrant (C = 0, 8, 24, 40, 56; s5 the MSB) times two clock states held as DC
             sources of the instance's own: the I peak (ip = clk_vcm + clk_amp, in = clk_vcm - clk_amp,
             qp = qn = clk_vcm) and the Q peak (ip = in = clk_vcm, qp = clk_vcm + clk_amp,
             qn = clk_vcm - clk_amp). clk_vcm and clk_amp are read from bench/clocks.sp
             (benchlib.bench_clocks()). The PI's tail bias vbn is the vbnp the setting-0 afe exports (its
             bias cell's PI branch: the lane's own bias, as netlist/rx_lane.sp connects it). The c2mos is coupled through its input
             capacitors: at DC it does not load the PI. At a quadrant centre the units split between
             the I and the Q pair; at a quadrant's first code (0, 16, 32, 48) every steered unit is in one
             pair, whose on side then sits lowest (at ss on ba4ef15: code 0, I peak, pair Vds 0.134 V against
             Vdsat 0.184 V, -50.7 mV, where the centres gave -8.9 mV), so both are run (PI_CODES). The
             quadrants' first codes differ only by which gate inputs the swaps exchange: run at all four
             (0, 16, 32, 48) on the cells of this bench's first version at ss, each gave the same worst
             pair to 0.1 mV (-68.3 mV), so code 0 stands for them and the op stays within a CPU-minute.
  One vdd source at {vdd} (the header's .param) feeds everything.

How devices are chosen: a rule per cell (DEVICE_RULES below), applied to the subcircuit definitions read
from the cells netlist and the levels, while walking the hierarchy down from the deck's own instances, so
that each selected device's ngspice name (n.xa15.xctle.x1.n3) and its drain and source nodes
(xa15.xctle.x1.sp) are known:
  ctle_stage  pair: the NMOS whose gate is inp or inn (N1 N2); tail: an NMOS whose source is the cell's
              vss and whose drain is a pair device's source (N3 N4)
  la_gain     pair as above (N1 N2); tail as above (N3)
  la_out      pair as above (N1 N2); tail as above (N3 on vbn and N4 on its own mirror vbr)
  pi          pair: every NMOS whose gate is one of the swapped clock nets gip gin gqp gqn (64); tail: every
              NMOS whose gate is the cell's vbn port (17)
  os_dac      none: the offset DAC has no tail and no input pair. It is a resistor DAC whose NMOS switches
              sit in triode by design (each switch in series with its resistor, the current set by the
              resistor); Vds - Vdsat means nothing for them. The run says so in a printed comment line.
A rule that finds no pair or no tail in its cell, names a gate net the cell lacks, or catches a PMOS fails
the bench. A device counts only when it carries current: |ids| >= 1 uA a fin (a steered-off PI unit's
pair, or the off side of a pair held at a clock peak, carries none); how many were left out so is printed.

The .control prints @DEV[vdssat] and @DEV[ids] of every selected device (the OSDI BSIM-CMG instance has no
vds or vdsat parameter) and v(NODE) of every drain and source node; Vds = v(drain) - v(source). Every value
is parsed strictly: a missing or unparsed one fails the bench (non-zero exit, a message), never a zero.

Printed (one `name = value` line each): headroom_min_mv (worst Vds - Vdsat over all counted devices, mV),
headroom_ctle_mv, headroom_la_mv, headroom_pi_mv (the worst of each group), headroom_devices (devices
counted), cpu_s, wall_s; the worst device of each group and the ten worst overall as `# worst: ...`
comment lines (group, device, condition, Vds, Vdsat, ids). headroom.csv in the run folder holds every
counted device. The op is found by source stepping (bench/reference.sp, included with the reference
voltage, turns gmin stepping off for every deck with a bias cell: the bias loop sent gmin stepping through
singular matrices in other decks); 20-60 CPU-s a corner.
"""
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # numpy's BLAS on one thread: a bench process takes one core
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib  # noqa: E402
from mismatch import read_subckts  # noqa: E402  (the same netlist reader as the mismatch bench's)
from benchlib import (ROOT, BenchError, env_setup, run_ngspice, boost_table, bench_clocks,  # noqa: E402
                      print_times)

LEVELS = ["ctle", "la", "afe"]          # netlist/NAME.sp, children first
SETTINGS = (0, 15)                      # boost settings of the two afe copies
DAC_CODE = 32                           # os_dac's zero (offset binary): os5 high, os0..os4 low
PI_CODES = (0, 8, 24, 40, 56)   # the first code of quadrant 0 and the centre of each quadrant
OUT_LOAD = "6f"                         # each afe output's only load
IDS_MIN_PER_FIN = 1e-6                  # A: a device below this a fin carries no current and is not counted
N_WORST = 10
NG_TIMEOUT = 600                        # s: the op takes 30-45 CPU-s; a hung run fails well before signoff's limit
MOS_MODEL = re.compile(r"^([np])mos_\w+$", re.I)

# ---- which devices: cell -> (group, pair rule, tail rule) -------------------------------------------
#   ("gate", nets)   an NMOS whose gate is one of the cell's nets `nets`
#   ("feeds_pair",)  an NMOS whose source is the cell's vss port and whose drain is a pair device's source
# os_dac has neither (None, None): a resistor DAC with switches in triode by design (see the docstring).
# When the bias splits into several branches, the PI's tail rule names the new gate net(s) here.
DEVICE_RULES = {
    "ctle_stage": ("ctle", ("gate", ("inp", "inn")), ("feeds_pair",)),
    "la_gain": ("la", ("gate", ("inp", "inn")), ("feeds_pair",)),
    "la_out": ("la", ("gate", ("inp", "inn")), ("feeds_pair",)),
    "pi": ("pi", ("gate", ("gip", "gin", "gqp", "gqn")), ("gate", ("vbn",))),
    "os_dac": ("dac", None, None),
}
GROUPS = ("ctle", "la", "pi")           # groups with devices (and a figure each)
OS_DAC_NOTE = ("os_dac (offset DAC): no tail and no input pair; a resistor DAC whose NMOS switches sit in "
               "triode by design, so none of its devices is counted")


# ----------------------------------------------------------------------------------------------------
# netlists

def instance(inst, subs, sub, conn):
    """An instance line, its nodes given by port name: a port the bench does not connect fails the run."""
    if sub not in subs:
        raise BenchError(f"no netlist defines subcircuit {sub}")
    ports = subs[sub][0]
    missing = [p for p in ports if p not in conn]
    if missing:
        raise BenchError(f"subcircuit {sub} has ports {missing} that bench/headroom.py does not connect")
    extra = [p for p in conn if p not in ports]
    if extra:
        raise BenchError(f"subcircuit {sub} has no ports {extra} (bench/headroom.py connects them)")
    return f"{inst} " + " ".join(conn[p] for p in ports) + f" {sub}"


def mos_line(line):
    """(name, d, g, s, b, model, polarity 'n'/'p', nfin) of a MOS device line, or None for another line."""
    w = line.split()
    models = [t for t in w if MOS_MODEL.match(t)]
    if not models:
        return None
    if len(w) < 6 or not MOS_MODEL.match(w[5]) or w[0][0].lower() not in "nm":
        raise BenchError(f"cannot read the MOS device line {line!r}")
    nf = [t for t in w[6:] if t.lower().startswith("nfin=")]
    if len(nf) != 1:
        raise BenchError(f"no nfin= on the MOS device line {line!r}")
    return (w[0].lower(), w[1].lower(), w[2].lower(), w[3].lower(), w[4].lower(), w[5].lower(),
            MOS_MODEL.match(w[5])[1].lower(), int(nf[0].split("=", 1)[1]))


def select_in_cell(subs, cell):
    """The devices of one cell that its rule picks: [(local name, role, d, s, nfin)], checked."""
    group, pair_rule, tail_rule = DEVICE_RULES[cell]
    if pair_rule is None:
        return []
    ports, body = subs[cell]
    mos = [m for m in (mos_line(ln) for ln in body) if m]
    nets = {n for m in mos for n in m[1:5]} | set(ports)
    if "vss" not in ports:
        raise BenchError(f"{cell}: no vss port")

    def by_gate(rule, role):
        for net in rule[1]:
            if net not in nets:
                raise BenchError(f"{cell}: the {role} rule names gate net {net}, which the cell lacks")
        hit = [m for m in mos if m[2] in rule[1]]
        bad = [m[0] for m in hit if m[6] != "n"]
        if bad:
            raise BenchError(f"{cell}: the {role} rule catches PMOS {bad}")
        return hit

    pairs = by_gate(pair_rule, "pair")
    if tail_rule[0] == "gate":
        tails = by_gate(tail_rule, "tail")
    elif tail_rule[0] == "feeds_pair":
        srcs = {m[3] for m in pairs}
        tails = [m for m in mos if m[6] == "n" and m[3] == "vss" and m[1] in srcs and m not in pairs]
    else:
        raise BenchError(f"{cell}: unknown tail rule {tail_rule}")
    if not pairs or not tails:
        raise BenchError(f"{cell}: the rules find {len(pairs)} pair and {len(tails)} tail devices (none may be 0)")
    return [(m[0], "pair", m[1], m[3], m[7]) for m in pairs] + [(m[0], "tail", m[1], m[3], m[7]) for m in tails]


def walk(subs, body, path, netmap, found, seen):
    """Walk the instances of `body` (a subcircuit's lines, or the deck's top level with path ''), record
    each selected device: dict(dev (ngspice name), cell, role, d, s (hierarchical nodes), nfin, top)."""
    def node(n):
        if n in netmap:
            return netmap[n]
        if n in ("0", "gnd"):
            return "0"
        return f"{path}.{n}" if path else n

    for line in body:
        w = line.split()
        head = w[0].lower()
        if not head.startswith("x"):
            continue
        toks = [t.lower() for t in w[1:] if "=" not in t]
        child, conns = toks[-1], toks[:-1]
        if child not in subs:
            raise BenchError(f"instance {head} of {path or 'the deck'}: no netlist defines subcircuit {child}")
        ports = subs[child][0]
        if len(ports) != len(conns):
            raise BenchError(f"instance {head} of {path or 'the deck'}: {len(conns)} nodes for {child}'s {len(ports)} ports")
        ipath = f"{path}.{head}" if path else head
        cmap = {p: node(c) for p, c in zip(ports, conns)}
        seen[child] = seen.get(child, 0) + 1
        if child in DEVICE_RULES:
            for name, role, d, s, nf in select_in_cell(subs, child):
                loc = lambda n: cmap[n] if n in cmap else f"{ipath}.{n}"   # noqa: E731
                found.append(dict(dev=f"{name[0]}.{ipath}.{name}", cell=child, role=role, d=loc(d), s=loc(s),
                                  nfin=nf, top=ipath.split(".")[0]))
        walk(subs, subs[child][1], ipath, cmap, found, seen)


# ----------------------------------------------------------------------------------------------------
# the deck

# ==== THE AFE AND ITS BIAS: the one place to change when the bias interface changes ==================
# The bench reference voltage (bench/reference.sp, one source on net vref shared by every afe) into each
# afe's vref port; each afe exports its bias cell's PI branch, vbnp, which the PI takes on its vbn port.
# Returns (deck-wide lines, written once however many afe copies ask for them; this afe's lines; the bias
# nets this afe exports for the PI, keyed by the PI's port name).
def afe_with_bias(subs, tag, rcode, ccode):
    conn = dict(padp=f"pad{tag}p", padn=f"pad{tag}n", vref="vref", outp=f"o{tag}p", outn=f"o{tag}n",
                iso="0", vbnp=f"vbnp{tag}", vdd="vdd", vss="0")
    conn.update({f"r{k}": "vdd" if (rcode >> k) & 1 else "0" for k in range(4)})
    conn.update({f"c{k}": "vdd" if (ccode >> k) & 1 else "0" for k in range(4)})
    conn.update({f"os{k}": "vdd" if (DAC_CODE >> k) & 1 else "0" for k in range(6)})
    shared = benchlib.reference_source()
    lines = [instance(f"Xa{tag}", subs, "afe", conn)]
    return shared, lines, {"vbn": f"vbnp{tag}"}
# ======================================================================================================


def build_deck(header, netlist, subs):
    """Deck lines and the top-level conditions: {top instance: 'setting 15' / 'code 24 I peak'}."""
    table, tpath = boost_table()
    for s in SETTINGS:
        if s not in table:
            raise BenchError(f"{tpath.name} has no setting {s}")
    clk = bench_clocks()
    vcm, amp = clk["clk_vcm"], clk["clk_amp"]
    cond = {}
    lines = [f"* eurus-span headroom: DC operating point of {len(SETTINGS)} afe copies and {2 * len(PI_CODES)} pi + "
             "c2mos copies (written by bench/headroom.py)",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'netlist' / (lv + '.sp')}" for lv in LEVELS]
    lines += ["* the one supply", "Vvdd vdd 0 {vdd}"]
    exports = None
    for s in SETTINGS:
        rc, cc = table[s]
        tag = str(s)
        lines.append(f"* afe at boost setting {s} (R code {rc}, C code {cc}), DAC code {DAC_CODE}, iso low; "
                     f"pads on the termination only")
        shared, al, ex = afe_with_bias(subs, tag, rc, cc)
        lines += [ln for ln in shared if ln not in lines]
        lines += al + [f"Co{tag}p o{tag}p 0 {OUT_LOAD}", f"Co{tag}n o{tag}n 0 {OUT_LOAD}"]
        cond[f"xa{tag}"] = f"setting {s}"
        if exports is None:
            exports = ex                # the setting-0 afe's bias feeds every PI
    states = {"i": ("I peak", vcm + amp, vcm - amp, vcm, vcm), "q": ("Q peak", vcm, vcm, vcm + amp, vcm - amp)}
    for code in PI_CODES:
        for key, (label, vip, vin, vqp, vqn) in states.items():
            t = f"{code}{key}"
            lines.append(f"* pi at code {code}, clocks held at the {label} (clk_vcm {vcm:g}, clk_amp {amp:g} "
                         f"from bench/clocks.sp), c2mos as its load as in bench/pi.sp")
            lines += [f"Vip{t} ip{t} 0 dc {vip:.6f}", f"Vin{t} in{t} 0 dc {vin:.6f}",
                      f"Vqp{t} qp{t} 0 dc {vqp:.6f}", f"Vqn{t} qn{t} 0 dc {vqn:.6f}"]
            conn = {"ip": f"ip{t}", "in": f"in{t}", "qp": f"qp{t}", "qn": f"qn{t}", "outp": f"po{t}p",
                    "outn": f"po{t}n", "vdd": "vdd", "vss": "0"}
            conn.update({f"s{k}": "vdd" if (code >> k) & 1 else "0" for k in range(6)})
            conn.update(exports)
            lines.append(instance(f"Xp{t}", subs, "pi", conn))
            cconn = {"inp": f"po{t}p", "inn": f"po{t}n", "ck": f"ck{t}", "ckb": f"ckb{t}", "vdd": "vdd", "vss": "0"}
            lines += [instance(f"Xc{t}", subs, "c2mos", cconn),
                      f"Cwp{t} po{t}p 0 {{0.15f*wire}}", f"Cwn{t} po{t}n 0 {{0.15f*wire}}",
                      f"Clp{t} ck{t} 0 {{10f*cscale}}", f"Cln{t} ckb{t} 0 {{10f*cscale}}"]
            cond[f"xp{t}"] = f"code {code} {label}"
    return lines, cond


FLOAT = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def parse(text, found, nodes):
    """The printed values: {node: V}, {dev: (vdssat, ids)}; any missing or unparsed one fails."""
    volt = {}
    for m in re.finditer(r"(?m)^v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", text):
        if not re.fullmatch(FLOAT, m[2]):
            raise BenchError(f"unparsed node voltage v({m[1]}) = {m[2]!r}")
        volt[m[1].lower()] = float(m[2])
    par = {}
    for m in re.finditer(r"(?m)^@(\S+)\[(vdssat|ids)\]\s*=\s*(\S+)\s*$", text):
        if not re.fullmatch(FLOAT, m[3]):
            raise BenchError(f"unparsed @{m[1]}[{m[2]}] = {m[3]!r}")
        par[(m[1].lower(), m[2])] = float(m[3])
    volt["0"] = 0.0
    miss = [f"v({n})" for n in nodes if n not in volt]
    miss += [f"@{d['dev']}[{p}]" for d in found for p in ("vdssat", "ids") if (d["dev"], p) not in par]
    if miss:
        raise BenchError(f"ngspice printed no value for {len(miss)} vectors, e.g. {', '.join(miss[:4])}")
    return volt, par


# ----------------------------------------------------------------------------------------------------

def fmt_dev(r):
    return (f"{r['group']} {r['dev']} ({r['role']}) {r['cond']} Vds {r['vds']:.3f} V Vdsat {r['vdsat']:.3f} V "
            f"ids {r['ids'] * 1e6:.0f} uA, headroom {r['hr'] * 1e3:.1f} mV")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", help="by hand only: the header's corner")
    ap.add_argument("--run-dir", help="by hand only: the run folder, its name ending in _run (default build/headroom_run)")
    args = ap.parse_args(argv)
    mode = "headroom"
    if args.run_dir:
        if os.environ.get("SIGNOFF_DIR"):
            raise BenchError("--run-dir is for runs by hand; signoff gives $SIGNOFF_DIR")
        rd = Path(args.run_dir).resolve()
        if not rd.name.endswith("_run"):
            raise BenchError("--run-dir: the folder's name must end in _run")
        mode = str(rd)[:-len("_run")]           # env_setup makes ROOT/build/{mode}_run; an absolute mode is kept
    run_dir, header, netlist, vdd, corner = env_setup(mode, args.corner)
    if "num_threads=1" not in (run_dir / ".spiceinit").read_text():
        raise BenchError("the run folder's .spiceinit does not set num_threads=1")

    text = Path(netlist).read_text()
    for lv in LEVELS:
        text += "\n" + (ROOT / "netlist" / f"{lv}.sp").read_text()
    subs = read_subckts(text)
    for need in ("afe", "pi", "c2mos", *DEVICE_RULES):
        if need not in subs:
            raise BenchError(f"no subcircuit {need} in the cells and levels")

    lines, cond = build_deck(header, netlist, subs)
    found, seen = [], {}
    walk(subs, [ln for ln in lines if ln[:1] in "Xx"], "", {}, found, seen)
    for cell in DEVICE_RULES:
        if not seen.get(cell):
            raise BenchError(f"the deck holds no instance of {cell}")
    print(f"# headroom at {corner}, vdd {vdd:g} V: {len(found)} selected devices in "
          + ", ".join(f"{seen[c]} {c}" for c in DEVICE_RULES) + f"; run folder {run_dir}", flush=True)
    for cell, (group, pr, tr) in DEVICE_RULES.items():
        if pr is None:
            continue
        sel = select_in_cell(subs, cell)
        names = lambda role: " ".join(n.upper() for n, r, *_ in sel if r == role)   # noqa: E731
        np_, nt = sum(1 for x in sel if x[1] == "pair"), sum(1 for x in sel if x[1] == "tail")
        short = lambda s: s if len(s) < 60 else " ".join(s.split()[:8]) + " ..."  # noqa: E731
        print(f"# rule {cell}: {np_} pair ({short(names('pair'))}), {nt} tail ({short(names('tail'))})")
    print(f"# {OS_DAC_NOTE} ({seen['os_dac']} instances in the deck)")

    nodes = sorted({n for d in found for n in (d["d"], d["s"]) if n != "0"})
    ctl = [".control", "op", "* node voltages of every selected device's drain and source"]
    ctl += [f"print v({n})" for n in nodes]
    ctl += ["* saturation voltage and drain current of every selected device"]
    ctl += [f"print @{d['dev']}[{p}]" for d in found for p in ("vdssat", "ids")]
    ctl += ["echo DONE", ".endc", ".end"]
    log, cpu_ng = run_ngspice("\n".join(lines + ctl) + "\n", run_dir, "headroom", timeout=NG_TIMEOUT)
    print(f"# op: {cpu_ng:.1f} CPU-s in ngspice", flush=True)
    volt, par = parse(log, found, nodes)

    counted, excluded = [], {g: 0 for g in GROUPS}
    for d in found:
        group = DEVICE_RULES[d["cell"]][0]
        vds = volt[d["d"]] - volt[d["s"]]
        vdsat, ids = par[(d["dev"], "vdssat")], par[(d["dev"], "ids")]
        if abs(ids) < IDS_MIN_PER_FIN * d["nfin"]:
            excluded[group] += 1
            continue
        counted.append(dict(group=group, dev=d["dev"], cell=d["cell"], role=d["role"], cond=cond[d["top"]],
                            nfin=d["nfin"], vds=vds, vdsat=vdsat, hr=vds - vdsat, ids=ids))
    print(f"# left out, under {IDS_MIN_PER_FIN * 1e6:g} uA a fin (steered-off PI units, off sides of pairs "
          f"held at a clock peak): {sum(excluded.values())} of {len(found)} ("
          + ", ".join(f"{g} {excluded[g]}" for g in GROUPS) + ")")
    for g in GROUPS:
        if not any(r["group"] == g for r in counted):
            raise BenchError(f"no {g} device carries current: the operating point is wrong")
    rev = [r for r in counted if r["vds"] < 0 or r["ids"] < 0]
    if rev:
        print(f"# note: {len(rev)} counted devices conduct source to drain as netlisted, e.g. {fmt_dev(rev[0])}")

    csv = run_dir / "headroom.csv"
    with open(csv, "w") as fh:
        fh.write("group,role,cell,device,condition,nfin,vds_v,vdsat_v,headroom_mv,ids_ua\n")
        for r in sorted(counted, key=lambda r: r["hr"]):
            fh.write(f"{r['group']},{r['role']},{r['cell']},{r['dev']},{r['cond']},{r['nfin']},{r['vds']:.6f},"
                     f"{r['vdsat']:.6f},{r['hr'] * 1e3:.2f},{r['ids'] * 1e6:.3f}\n")

    worst = sorted(counted, key=lambda r: r["hr"])
    for g in GROUPS:
        w = min((r for r in counted if r["group"] == g), key=lambda r: r["hr"])
        print(f"# worst: {fmt_dev(w)}")
    print(f"# the {N_WORST} worst devices:")
    for r in worst[:N_WORST]:
        print(f"# worst: {fmt_dev(r)}")
    print(f"# every counted device in {csv}")
    print(f"headroom_min_mv = {worst[0]['hr'] * 1e3:.1f}")
    for g in GROUPS:
        print(f"headroom_{g}_mv = {min(r['hr'] for r in counted if r['group'] == g) * 1e3:.1f}")
    print(f"headroom_devices = {len(counted)}")
    print_times()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as err:
        print(f"error: {err}", file=sys.stderr)
        print_times()
        sys.exit(1)
