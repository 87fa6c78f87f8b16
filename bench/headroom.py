#!/usr/bin/env python3
"""eurus-span bench `headroom`: the worst drain-source headroom Vds - Vdsat of every tail and input-pair
device of the CTLE, the LA, the offset DAC and the clock path (clock receivers, PI, limiter) at the corner.

    python3 bench/headroom.py [--run-dir DIR_run] [--corner tt]

Row (signoff/eurus_span.toml, project row headroom_min): headroom.headroom_min_mv >= 50 mV (the worst Vds - Vdsat
over all counted devices). Under signoff it works in $SIGNOFF_DIR with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; by hand, with none of them set, in build/headroom_run (or --run-dir, a folder whose name
ends in _run) with benchlib.env_setup's header for --corner and the cells of build/cells (`make
netlists`). The levels above the cells come from netlist/ctle.sp, la.sp and afe.sp, included unchanged.

Why: design review R4-1 (the CTLE tails sit in triode at ss) and R4-2 (the PI's pairs and tails have no
headroom at ss). A tail in triode no longer sets the current it was sized for; a pair in triode loses its
gain. The bench makes that a number at every corner.

Two decks, run one after the other (one ngspice process at a time):
Deck 1, the front end's DC operating point (`op`):
  xa0, xa15  two front ends (afe, netlist/afe.sp) at boost settings 0 and 15 (R and C codes from
             netlist/boost_table.txt, static levels tied to vdd or ground), offset DAC at code 32 (its zero:
             os5 high, os0..os4 low), iso low (normal operation); the pads connected to nothing but the
             afe's own termination, so rx_term holds them at its centre tap vcm; the bench reference voltage
             (bench/reference.sp, one source on vref) into each afe's bias cell; outp, outn
             loaded by 6 fF each and nothing more. The afe and its bias are made in ONE function,
             afe_with_bias(), the one place to change when the bias interface changes.
  One vdd source at {vdd} (the header's .param) feeds everything.
Deck 2, the clock path in a transient (design review R6-1, R6-7): clkgen (netlist/clkgen.sp: two ckrx, pi,
  cml_lim, c2mos, two tspc_div2) on the bench clocks of bench/clocks.sp (sines behind 50 ohm a side into
  the clock receivers), its tails biased by a bias cell's PI branch vbnp as in the lane, loaded as in
  bench/clkgen.sp, its 18 code lines (the logic's decode, benchlib.pi_lines) held at each of PI_CODES in
  turn for HOLD_PERIODS clock periods: code 0 (a quadrant's first code, all the current in one pair) and
  the centre of each quadrant (8, 24, 40, 56: the units split between the I and the Q pair). The clock
  receivers AC-couple their inputs, so a clock peak cannot be held as DC: every device is judged at every
  time point of the last JUDGED_PERIODS periods of each code's window (the clock's peaks included, its
  tail currents settled), and its worst point counts.

How devices are chosen: a rule per cell (DEVICE_RULES below), applied to the subcircuit definitions read
from the cells netlist and the levels, while walking the hierarchy down from the deck's own instances, so
that each selected device's ngspice name (n.xa15.xctle.x1.n3) and its drain and source nodes
(xa15.xctle.x1.sp) are known:
  ctle_stage  pair: the NMOS whose gate is inp or inn (N1 N2); tail: an NMOS whose source is the cell's
              vss and whose drain is a pair device's source (N3 N4)
  la_gain     pair as above (N1 N2); tail as above (N3)
  la_out      pair as above (N1 N2); tail as above (N3 on vbn and N4 on its own mirror vbr)
  ckrx, pi,   the stack rule: a tail is an NMOS whose source is the cell's vss, not diode-connected, whose
  cml_lim     drain is the source of another NMOS; every NMOS whose source is a tail's drain is a pair device
              (the PI's four pairs and their mirror-output tails; a replica stack counts as well)
  os_dac      none: the offset DAC has no tail and no input pair. It is a resistor DAC whose NMOS switches
              sit in triode by design (each switch in series with its resistor, the current set by the
              resistor); Vds - Vdsat means nothing for them. The run says so in a printed comment line.
A rule that finds no pair or no tail in its cell, names a gate net the cell lacks, or catches a PMOS fails
the bench. A device counts only where it carries current: |ids| >= 1 uA a fin (a PI pair whose sign is
off, or the off side of a pair at a clock peak, carries none); how many were left out so is printed.

Deck 1 prints @DEV[vdssat] and @DEV[ids] of every selected device (the OSDI BSIM-CMG instance has no vds or
vdsat parameter) and v(NODE) of every drain and source node; deck 2 writes the same vectors over time
(wrdata); Vds = v(drain) - v(source). Every value is read strictly: a missing or unparsed one, or a
transient that stopped short, fails the bench (non-zero exit, a message), never a zero.

Printed (one `name = value` line each): headroom_min_mv (worst Vds - Vdsat over all counted devices, mV),
headroom_ctle_mv, headroom_la_mv, headroom_ckrx_mv, headroom_pi_mv, headroom_lim_mv (the worst of each
group), headroom_clock_mv (the worst of the clock path's three), headroom_devices (device conditions
counted), cpu_s, wall_s; the worst device of each group and the ten worst overall as `# worst: ...`
comment lines (group, device, condition, Vds, Vdsat, ids). headroom.csv in the run folder holds every
counted device. Each operating point is found by source stepping (bench/reference.sp, included with the
reference voltage, turns gmin stepping off for every deck with a bias cell: the bias loop sent gmin
stepping through singular matrices in other decks).
"""
import os
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # numpy's BLAS on one thread: a bench process takes one core
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benchlib  # noqa: E402
from mismatch import read_subckts  # noqa: E402  (the same netlist reader as the mismatch bench's)
from benchlib import (ROOT, BenchError, env_setup, run_ngspice, boost_table, bench_clocks,  # noqa: E402
                      print_times)

LEVELS = ["ctle", "la", "afe"]          # netlist/NAME.sp, children first
SETTINGS = (0, 15)                      # boost settings of the two afe copies
DAC_CODE = 32                           # os_dac's zero (offset binary): os5 high, os0..os4 low
PI_CODES = (0, 8, 24, 40, 56)   # the first code of quadrant 0 and the centre of each quadrant
HOLD_PERIODS = 8                        # clock periods each PI code is held in the clock path's transient
JUDGED_PERIODS = 2                      # of which the last ones are judged (the code's tail currents settled)
TCLK = 1.0 / benchlib.FCLK              # the bench clock period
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
#   ("stack",)       the clock path's CML cells (R6-1): a tail is an NMOS whose source is vss, not
#                    diode-connected, whose drain is the source of another NMOS; that NMOS is a pair device
#                    (so a replica stack counts too, as it sets the others' operating point)
DEVICE_RULES = {
    "ctle_stage": ("ctle", ("gate", ("inp", "inn")), ("feeds_pair",)),
    "la_gain": ("la", ("gate", ("inp", "inn")), ("feeds_pair",)),
    "la_out": ("la", ("gate", ("inp", "inn")), ("feeds_pair",)),
    "ckrx": ("ckrx", ("stack",), ("stack",)),
    "pi": ("pi", ("stack",), ("stack",)),
    "cml_lim": ("lim", ("stack",), ("stack",)),
    "os_dac": ("dac", None, None),
}
AFE_GROUPS = ("ctle", "la")             # groups of the front end's operating point (deck 1)
CLOCK_GROUPS = ("ckrx", "pi", "lim")    # groups of the clock path's transient (deck 2)
GROUPS = AFE_GROUPS + CLOCK_GROUPS      # groups with devices (and a figure each)
CLOCK_CELLS = ("ckrx", "pi", "cml_lim")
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

    if pair_rule[0] == "stack":
        nmos = [m for m in mos if m[6] == "n"]
        tails = [m for m in nmos if m[3] == "vss" and m[1] != m[2] and any(o[3] == m[1] for o in nmos if o is not m)]
        drains = {m[1] for m in tails}
        pairs = [m for m in nmos if m[3] in drains and m not in tails]
        if not pairs or not tails:
            raise BenchError(f"{cell}: the stack rule finds {len(pairs)} pair and {len(tails)} tail devices (none may be 0)")
        return [(m[0], "pair", m[1], m[3], m[7]) for m in pairs] + [(m[0], "tail", m[1], m[3], m[7]) for m in tails]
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
    """Deck 1, the front end's operating point: lines and the top-level conditions {top instance: 'setting 15'}."""
    table, tpath = boost_table()
    for s in SETTINGS:
        if s not in table:
            raise BenchError(f"{tpath.name} has no setting {s}")
    cond = {}
    lines = [f"* eurus-span headroom: DC operating point of {len(SETTINGS)} afe copies (written by bench/headroom.py)",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / 'netlist' / (lv + '.sp')}" for lv in LEVELS]
    lines += ["* the one supply", "Vvdd vdd 0 {vdd}"]
    for s in SETTINGS:
        rc, cc = table[s]
        tag = str(s)
        lines.append(f"* afe at boost setting {s} (R code {rc}, C code {cc}), DAC code {DAC_CODE}, iso low; "
                     f"pads on the termination only")
        shared, al, ex = afe_with_bias(subs, tag, rc, cc)
        lines += [ln for ln in shared if ln not in lines]
        lines += al + [f"Co{tag}p o{tag}p 0 {OUT_LOAD}", f"Co{tag}n o{tag}n 0 {OUT_LOAD}"]
        cond[f"xa{tag}"] = f"setting {s}"
    return lines, cond


def code_windows():
    """(start, end) of each PI code's window in the clock path's transient, in s, in PI_CODES order."""
    w = HOLD_PERIODS * TCLK
    return [(k * w, (k + 1) * w) for k in range(len(PI_CODES))]


def build_clock_deck(header, netlist, subs, vdd):
    """Deck 2, the clock path in a transient: clkgen (netlist/clkgen.sp: two ckrx, pi, cml_lim, c2mos, the
    dividers) on the bench clocks (bench/clocks.sp, through their 50 ohm), its tails biased by a bias cell's
    PI branch as in bench/pi.sp, its code lines held at each of PI_CODES in turn."""
    lines = [f"* eurus-span headroom: the clock path on the bench clocks at PI codes {', '.join(map(str, PI_CODES))} "
             "(written by bench/headroom.py)", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'netlist' / 'clkgen.sp'}"]
    lines += ["* the one supply", "Vvdd vdd 0 {vdd}"] + benchlib.reference_source()
    lines += ["* the tail bias from a bias cell's PI branch (vbnp), as the lane's afe exports it",
              "Xbias vref vbnc vbnl vbn vcm vdd 0 bias", "Cwbc vbnc 0 {0.15f*wire}", "Cwbl vbnl 0 {0.15f*wire}",
              "Cwbn vbn 0 {0.15f*wire}", "Cwvcm vcm 0 {0.15f*wire}"]
    vcm, vpp, _ = benchlib.clock_levels()
    lines += benchlib.clock_sources(vcm, vpp)
    wins = code_windows()
    lines.append("* the PI's 18 code lines (the logic's decode, benchlib.pi_lines), each code held for its window, "
                 "10 ps edges")
    for name in benchlib.PI_LINES:
        lev = benchlib.pi_lines(PI_CODES[0])[name]
        pts = [(0.0, lev)]
        for (t0, _), code in zip(wins[1:], PI_CODES[1:]):
            b = benchlib.pi_lines(code)[name]
            if b != lev:
                pts += [(t0 - 5e-12, lev), (t0 + 5e-12, b)]
                lev = b
        lines.append(f"Vp{name} p{name} 0 PWL(" + " ".join(f"{t:.6e} {vdd if v else 0}" for t, v in pts) + ")")
    ports = subs["clkgen"][0]
    conn = {p: p for p in ports}
    conn.update(vss="0")
    lines += [instance("Xclk", subs, "clkgen", conn),
              "* loads as in bench/clkgen.sp: samplers and retiming latches on ck and ckb, demultiplexers on ck4, ck2",
              "Cl1 ck 0 {10f*cscale}", "Cl2 ckb 0 {10f*cscale}", "Cl3 ck4 0 {5f*cscale}", "Cl4 ck2 0 {5f*cscale}",
              "* clock nets held for the operating point only, released at t = 0 (as the lane bench)",
              ".ic v(ck)=0 v(ckb)={vdd} v(ck4)=0 v(ck2)=0 v(xclk.ck4b)={vdd} v(xclk.ck2b)={vdd}"]
    return lines, wins[-1][1]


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
    for lv in LEVELS + ["clkgen"]:
        text += "\n" + (ROOT / "netlist" / f"{lv}.sp").read_text()
    subs = read_subckts(text)
    for need in ("afe", "clkgen", "bias", *DEVICE_RULES):
        if need not in subs:
            raise BenchError(f"no subcircuit {need} in the cells and levels")

    lines, cond = build_deck(header, netlist, subs)
    found, seen = [], {}
    walk(subs, [ln for ln in lines if ln[:1] in "Xx"], "", {}, found, seen)
    clines, tstop = build_clock_deck(header, netlist, subs, vdd)
    cfound = []
    walk(subs, [ln for ln in clines if ln[:1] in "Xx"], "", {}, cfound, seen)
    for cell in DEVICE_RULES:
        if not seen.get(cell):
            raise BenchError(f"the decks hold no instance of {cell}")
    print(f"# headroom at {corner}, vdd {vdd:g} V: {len(found) + len(cfound)} selected devices in "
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

    # deck 1: the front end's operating point
    nodes = sorted({n for d in found for n in (d["d"], d["s"]) if n != "0"})
    ctl = [".control", "op", "* node voltages of every selected device's drain and source"]
    ctl += [f"print v({n})" for n in nodes]
    ctl += ["* saturation voltage and drain current of every selected device"]
    ctl += [f"print @{d['dev']}[{p}]" for d in found for p in ("vdssat", "ids")]
    ctl += ["echo DONE", ".endc", ".end"]
    log, cpu_ng = run_ngspice("\n".join(lines + ctl) + "\n", run_dir, "headroom", timeout=NG_TIMEOUT)
    print(f"# front end op: {cpu_ng:.1f} CPU-s in ngspice", flush=True)
    volt, par = parse(log, found, nodes)
    samples = []        # (device, condition, vds, vdsat, ids) of every judged point
    for d in found:
        samples.append((d, cond[d["top"]], volt[d["d"]] - volt[d["s"]], par[(d["dev"], "vdssat")],
                        par[(d["dev"], "ids")]))

    # deck 2: the clock path's transient, each device judged at every time point of each code's last periods
    cnodes = sorted({n for d in cfound for n in (d["d"], d["s"]) if n != "0"})
    vecs = [f"v({n})" for n in cnodes] + [f"@{d['dev']}[{p}]" for d in cfound for p in ("vdssat", "ids")]
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "save " + " ".join(vecs),
           f"tran 1p {tstop:.6e} 0 1p", "wrdata headroom_clock.dat " + " ".join(vecs), "echo DONE", ".endc", ".end"]
    _, cpu_ck = run_ngspice("\n".join(clines + ctl) + "\n", run_dir, "headroom_clock", timeout=NG_TIMEOUT)
    print(f"# clock path transient: {cpu_ck:.1f} CPU-s in ngspice", flush=True)
    w = benchlib.read_wrdata(run_dir / "headroom_clock.dat")
    low = {k.lower(): v for k, v in w.items()}
    t = low.get("time")
    if t is None or t[-1] < tstop * (1 - 1e-6):
        raise BenchError("the clock path's transient stopped short or wrote no time")
    miss = [v for v in vecs if v.lower() not in low]
    if miss:
        raise BenchError(f"the clock path's transient wrote no {len(miss)} vectors, e.g. {', '.join(miss[:3])}")
    low["v(0)"] = np.zeros_like(t)
    for code, (t0, t1) in zip(PI_CODES, code_windows()):
        m = (t >= t1 - JUDGED_PERIODS * TCLK) & (t <= t1)
        if m.sum() < 50:
            raise BenchError(f"code {code}: only {m.sum()} time points in its judged periods")
        for d in cfound:
            vds = low[f"v({d['d']})"][m] - low[f"v({d['s']})"][m]
            vdsat = low[f"@{d['dev']}[vdssat]"][m]
            ids = low[f"@{d['dev']}[ids]"][m]
            on = np.abs(ids) >= IDS_MIN_PER_FIN * d["nfin"]
            if not on.any():
                samples.append((d, f"code {code}", vds[0], vdsat[0], ids[0]))    # off all along: left out below
                continue
            k = int(np.argmin(np.where(on, vds - vdsat, np.inf)))
            tk = (t[m][k] - t0) % TCLK
            samples.append((d, f"code {code}, {tk * 1e12:.0f} ps into a clock period", vds[k], vdsat[k], ids[k]))

    counted, excluded = [], {g: 0 for g in GROUPS}
    for d, where, vds, vdsat, ids in samples:
        group = DEVICE_RULES[d["cell"]][0]
        if abs(ids) < IDS_MIN_PER_FIN * d["nfin"]:
            excluded[group] += 1
            continue
        counted.append(dict(group=group, dev=d["dev"], cell=d["cell"], role=d["role"], cond=where,
                            nfin=d["nfin"], vds=vds, vdsat=vdsat, hr=vds - vdsat, ids=ids))
    print(f"# left out, under {IDS_MIN_PER_FIN * 1e6:g} uA a fin at every judged point (tails of a PI pair "
          f"whose sign or quadrant is off): {sum(excluded.values())} of {len(samples)} device conditions ("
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
    print(f"headroom_clock_mv = {min(r['hr'] for r in counted if r['group'] in CLOCK_GROUPS) * 1e3:.1f}")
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
