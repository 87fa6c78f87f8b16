"""What the logic's two benches through the stock OpenROAD flow share: flow/flow.py (bench `flow`, the
whole flow and its sessions on the routed layout) and flow/place.py (bench `place`, the flow up to
placement and its sessions on the placed layout).

- The run folder ($SIGNOFF_DIR, else build/NAME), the tools and $FLOW_HOME checked before a run.
- The flow: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder> NUM_CORES=N
  [targets], with a wall-time bound; its own values of make variables (print-VAR), such as the WC and
  BC Liberty lists.
- One openroad session a corner with that corner's Liberty only, on a database of the run, with
  flow/constraint.sdc: its worst setup and hold slack over every check, the number of path groups with a
  path, the standard cells, and the 5 % derates shown in force twice (as the session writes them back
  with write_sdc, and as the worst register-to-register path's data delay with and without them).
  A bench adds its parasitics (before the SDC) and its own probes (EURUS lines) to the session.
"""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
NICK = "eurus_span"          # DESIGN_NICKNAME in flow/config.mk
PLATFORM = "asap7"
STA_TIMEOUT_S = 10 * 60
DERATE = {"max": 1.05, "min": 0.95}


class FlowError(Exception):
    pass


def cpu_seconds():
    """CPU time (user + system) of this process and of every child it has waited for, in seconds (as
    bench/benchlib.py cpu_seconds; bench/cpu_report.py reads the printed `cpu_s`)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def flow_env():
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"                    # Yosys wants a short TMPDIR
    if not env.get("TERM"):
        env["TERM"] = "dumb"
    return env


def arguments(doc, argv, cores_default, cores_help):
    """A bench's options: --cores (the flow's NUM_CORES) and --keep."""
    ap = argparse.ArgumentParser(description=doc.splitlines()[0])
    ap.add_argument("--cores", type=int, default=cores_default, help=f"NUM_CORES for the flow ({cores_help})")
    ap.add_argument("--keep", action="store_true", help="keep the run folder's earlier outputs (make reruns "
                    "only what is stale); by default they are removed first")
    return ap.parse_args(argv[1:])


def prepare(name, keep, tools, cores):
    """$FLOW_HOME and the run folder ($SIGNOFF_DIR, else build/NAME), with the flow's earlier outputs
    removed unless keep; fails when $FLOW_HOME or a tool is missing."""
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name).resolve()
    out.mkdir(parents=True, exist_ok=True)
    fh = os.environ.get("FLOW_HOME")
    if not fh or not (Path(fh) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to the OpenROAD flow scripts (no $FLOW_HOME/Makefile)")
    for tool in tools:
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    if not keep:
        for sub in ("logs", "objects", "reports", "results"):
            shutil.rmtree(out / sub, ignore_errors=True)
    print(f"{name}: {fh}, run folder {out}, NUM_CORES={cores}", flush=True)
    return Path(fh), out


def make_args(flow_home, out, cores):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}",
            f"NUM_CORES={cores}"]


def make_vars(flow_home, out, cores, names):
    """The flow's own values of some make variables (its print-VAR target)."""
    cmd = make_args(flow_home, out, cores) + ["-s"] + [f"print-{n}" for n in names]
    r = subprocess.run(cmd, cwd=out, env=flow_env(), capture_output=True, text=True, timeout=300)
    if r.returncode:
        raise FlowError(f"make print-VAR failed (exit {r.returncode}): {r.stderr.strip()[-400:]}")
    found = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^(\w+): ?(.*)$", line)
        if m:
            found[m.group(1)] = m.group(2).split()
    for n in names:
        if not found.get(n):
            raise FlowError(f"the flow gives no value for {n}")
    return found


def run_flow(flow_home, out, cores, timeout_s, targets=()):
    """The stock flow in the run folder, up to its targets (none: the whole flow); its log is flow.log."""
    log = out / "flow.log"
    with open(log, "w") as fh:
        try:
            r = subprocess.run(make_args(flow_home, out, cores) + list(targets), cwd=out, env=flow_env(),
                               stdout=fh, stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {timeout_s} s, see {log}")
    if r.returncode:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        raise FlowError(f"the flow failed (exit {r.returncode}), see {log}")


def results_dir(out):
    return out / "results" / PLATFORM / NICK / "base"


def need_file(path, what="the flow"):
    if not path.is_file():
        raise FlowError(f"{what} wrote no {path}")
    return path


# ---------------------------------------------------------------------------------------------------
# one corner's OpenSTA session: @SETUP@ gives the parasitics (and the tree's state) before the SDC,
# @EXTRA@ the bench's own probes, before the derates are taken off at the end

STA_TCL = r"""
foreach lib {@LIBS@} { read_liberty $lib }
read_db {@ODB@}
@SETUP@
source {@SDC@}
report_units
check_setup -verbose
write_sdc -no_timestamp {@OUT@/sta_@C@.sdc}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins} -digits 2 > {@OUT@/sta_@C@_setup.rpt}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap input_pins} -digits 2 > {@OUT@/sta_@C@_hold.rpt}
report_clock_skew -digits 2
report_check_types -max_slew -max_capacitance -max_fanout -violators

proc worst {side args} {
  set pes [find_timing_paths -path_delay $side -sort_by_slack -group_path_count 1 {*}$args]
  if {[llength $pes] == 0} { return "none" }
  return [get_property [lindex $pes 0] slack]
}
# worst slack over every check (seconds), and how many path groups have a path
puts "EURUS setup_s [sta::worst_slack_cmd max]"
puts "EURUS hold_s [sta::worst_slack_cmd min]"
puts "EURUS setup_groups [llength [find_timing_paths -path_delay max -group_path_count 1 -endpoint_path_count 1]]"
puts "EURUS hold_groups [llength [find_timing_paths -path_delay min -group_path_count 1 -endpoint_path_count 1]]"
@EXTRA@
# standard cells, fill, decap and tap cells aside
set cells 0
set physical 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match {TAPCELL*} [[$inst getMaster] getName]] || [string match {FILLER*} [[$inst getMaster] getName]] ||
      [string match {DECAP*} [[$inst getMaster] getName]]} { incr physical } else { incr cells }
}
puts "EURUS cells $cells"
puts "EURUS physical_cells $physical"

# the derates in force: the data delay of each side's worst path (ps) with them and then without
proc data_delay {sp ep side} {
  set pes [find_timing_paths -path_delay $side -from [get_pins $sp] -to [get_pins $ep]]
  if {[llength $pes] == 0} { return 0 }
  set pts [get_property [lindex $pes 0] points]
  return [expr {[get_property [lindex $pts end] arrival] - [get_property [lindex $pts 0] arrival]}]
}
foreach side {max min} {
  # the pins' names first: each query frees the path ends of the one before (OpenSTA deletes its path
  # groups at every search), so a path end is never read after data_delay's own query
  set pairs {}
  foreach pe [find_timing_paths -path_delay $side -sort_by_slack -group_path_count 50 -endpoint_path_count 1] {
    set sp [get_property $pe startpoint]
    set ep [get_property $pe endpoint]
    if {[get_property $sp is_port] || [get_property $ep is_port]} continue
    lappend pairs [list [get_full_name $sp] [get_full_name $ep]]
  }
  set found 0
  foreach pair $pairs {
    lassign $pair sp ep
    set d [data_delay $sp $ep $side]
    if {$d > 1.0} { set found 1; break }
  }
  if {$found} {
    set derated($side) [list $sp $ep $d]
  }
}
unset_timing_derate
foreach side {max min} {
  if {![info exists derated($side)]} { puts "EURUS derate_path_$side none"; continue }
  lassign $derated($side) sp ep d
  puts "EURUS derate_path_$side $d [data_delay $sp $ep $side] $sp -> $ep"
}
puts "EURUS done"
"""


def sta_session(corner, libs, odb, out, setup_tcl, extra_tcl=""):
    """One openroad session (one thread) at a corner; returns the common figures (parse_session) and
    every EURUS line it printed, for the bench's own probes (session_number)."""
    tcl = out / f"sta_{corner}.tcl"
    text = STA_TCL
    for key, val in (("@SETUP@", setup_tcl), ("@EXTRA@", extra_tcl), ("@LIBS@", " ".join(libs)),
                     ("@ODB@", str(odb)), ("@SDC@", str(SDC)), ("@OUT@", str(out)), ("@C@", corner)):
        text = text.replace(key, val)
    tcl.write_text(text)
    log = out / f"sta_{corner}.log"
    with open(log, "w") as fh:
        try:
            r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(tcl)],
                               cwd=out, stdout=fh, stderr=subprocess.STDOUT, timeout=STA_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the {corner} session ran past {STA_TIMEOUT_S} s, see {log}")
    text = log.read_text(errors="replace")
    if r.returncode or "EURUS done" not in text:
        print("\n".join(text.splitlines()[-20:]))
        raise FlowError(f"the {corner} session failed (exit {r.returncode}), see {log}")
    return parse_session(corner, text, out)


def session_number(corner, ours, key, scale=1.0):
    """A number a session printed (EURUS KEY VALUE), scaled; no line, no number or an infinite slack
    (no path) fails."""
    try:
        v = float(ours[key])
    except (KeyError, ValueError):
        raise FlowError(f"{corner}: the session printed no number for {key} ({ours.get(key)!r})")
    if abs(v) > 1e20 or v != v:
        raise FlowError(f"{corner}: {key} is {v}: no path was found")
    return v * scale


def parse_session(corner, text, out):
    ours = {}
    for m in re.finditer(r"^EURUS (\w+) (.*)$", text, re.M):
        ours[m.group(1)] = m.group(2).strip()
    if not re.search(r"^\s*time 1ps\s*$", text, re.M):
        raise FlowError(f"{corner}: the session's time unit is not 1 ps (the SDC is written in ps)")
    if re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"{corner}: the session reports an error, see sta_{corner}.log")

    res = {}
    res["setup_ns"] = session_number(corner, ours, "setup_s", 1e9)    # seconds, from sta::worst_slack_cmd
    res["hold_ns"] = session_number(corner, ours, "hold_s", 1e9)
    for key in ("setup_groups", "hold_groups"):
        if session_number(corner, ours, key) < 1:
            raise FlowError(f"{corner}: no timing path found ({key} = 0)")
    res["cells"] = int(session_number(corner, ours, "cells"))
    # the derates as the session holds them (write_sdc writes them back)
    sdc = (out / f"sta_{corner}.sdc").read_text(errors="replace")
    for side, flag in (("late", 1.05), ("early", 0.95)):
        pat = rf"^set_timing_derate\s+(?:-\S+\s+)*-{side}\s+(?:-\S+\s+)*{flag:.4f}\s*$"
        if not re.search(pat, sdc, re.M):
            raise FlowError(f"{corner}: the session holds no {side} derate of {flag} "
                            f"(sta_{corner}.sdc)")
    # and in the delays: the worst path's data delay with and without them
    for side, want in DERATE.items():
        m = re.match(r"^(\S+) (\S+) (.*)$", ours.get(f"derate_path_{side}", ""))
        if not m:
            raise FlowError(f"{corner}: no register-to-register path to check the {side} derate on")
        with_d, without = float(m.group(1)), float(m.group(2))
        if without <= 0 or abs(with_d / without - want) > 1e-3 * want:
            raise FlowError(f"{corner}: the {side} path's delay {with_d:.3f} ps against {without:.3f} ps "
                            f"underated: a derate of {with_d / max(without, 1e-9):.4f}, not {want}")
        res[f"derate_{side}"] = with_d / without
        res[f"derate_path_{side}"] = m.group(3)
    return res, ours


def corner_sessions(flow_home, out, cores, odb, setup_tcl, extra_tcl="", probes=()):
    """The WC and then the BC session, each with that corner's Liberty only (the lists the flow itself
    uses, WC_NLDM_LIB_FILES and BC_NLDM_LIB_FILES). probes: the keys of the slacks extra_tcl prints in ps
    (EURUS KEY_ps), each returned in ns (KEY_ns). Returns {corner: figures} and the standard cells, which
    the two sessions must count alike."""
    libs = make_vars(flow_home, out, cores, ["WC_NLDM_LIB_FILES", "BC_NLDM_LIB_FILES"])
    corners = {}
    for corner, key in (("wc", "WC_NLDM_LIB_FILES"), ("bc", "BC_NLDM_LIB_FILES")):
        res, ours = sta_session(corner, libs[key], odb, out, setup_tcl, extra_tcl)
        for probe in probes:
            res[probe.replace("_ps", "_ns")] = session_number(corner, ours, probe, 1e-3)
        corners[corner] = res
    counts = {r["cells"] for r in corners.values()}
    if len(counts) != 1:
        raise FlowError(f"the sessions count different cells: {sorted(counts)}")
    return corners, counts.pop()


# what a bench's run may raise that fails it
ERRORS = (FlowError, OSError, ValueError, subprocess.SubprocessError)


def failed(err, t0):
    """A failed run: the reason, the wall and CPU time spent (bench/cpu_report.py counts every run),
    exit status 1."""
    print(f"error: {err}", file=sys.stderr)
    print(f"wall_s = {time.time() - t0:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 1


def finish(t0, cells):
    """The last lines of a run that passed: the cells, wall_s and cpu_s; exit status 0."""
    print(f"cells = {cells}")
    print(f"wall_s = {time.time() - t0:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


def print_derates(corners):
    for c, r in corners.items():
        print(f"{c}: derates {r['derate_max']:.4f} late on {r['derate_path_max']}, "
              f"{r['derate_min']:.4f} early on {r['derate_path_min']}")

