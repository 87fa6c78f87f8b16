#!/usr/bin/env python3
"""The flow bench of eurus-span: the logic (rtl/, top rx_logic) through the stock OpenROAD flow on ASAP7
cells, then its own OpenSTA sessions on the routed layout, one corner a session.

    python3 flow/flow.py [--cores N] [--keep]

1. The flow: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder>
   NUM_CORES=N (Yosys synthesis on the WC library; floorplan, placement, clock tree with
   flow/post_cts.tcl, global and detailed routing, fill, the final report with the flow's own
   extraction). Nothing of the flow or the platform is copied; every output stays in the run folder.
2. Two openroad sessions, WC (SS, 0.63 V, 100 C) and then BC (FF, 0.77 V, 25 C), each with that
   corner's Liberty only (the lists the flow itself uses, WC_NLDM_LIB_FILES and BC_NLDM_LIB_FILES),
   the routed results/.../6_final.odb, the flow's final parasitics results/.../6_final.spef (OpenRCX
   with the platform's rules: what the flow's own final report times), ::clock_tree_built 1 and
   flow/constraint.sdc (5 % derates, propagated clocks). Each prints its worst setup and hold slack
   (every check: setup, hold, recovery, removal, the max-delay bound of rst_n), the slack of d[7:0]
   into the capture registers and of the ck2g-to-wck handover, and shows that the derates are in
   force twice: the derates as the session writes them back (write_sdc), and the same worst path's
   data delay with and without them (1.05 late, 0.95 early, to 0.1 %).
3. The flow's own final reports: reports/.../6_finish.rpt (its worst setup slack, and the worst
   of its hold paths; both corners in one session) beside logs/.../6_report.json, the detailed router's violation report
   reports/.../5_route_drc.rpt beside logs/.../5_2_route.json, and the antenna check after detailed
   routing (logs/.../5_2_route.log, its report reports/.../drt_antennas.log, and the metrics).

Prints setup_slack_wc_ns, hold_slack_wc_ns, setup_slack_bc_ns, hold_slack_bc_ns, setup_slack_ns and
hold_slack_ns (the worse corner), the flow's own flow_setup_slack_ns and flow_hold_slack_ns,
drc_violations (routing violations left after detailed routing plus nets that break the antenna rule),
cells (standard cells of the routed block, fill, decap and tap cells aside), cpu_s (this script and
every child) and wall_s. Works in $SIGNOFF_DIR, else build/flow (emptied first unless --keep). Exits
non-zero when a tool fails, a report is missing or can't be read, a session finds no path or shows no
derate.
"""
import argparse
import json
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
FLOW_TIMEOUT_S = 80 * 60     # the flow's wall-time bound (a hung step fails the bench); under the bench's
                             # 90 minutes in signoff/eurus_span.toml. It took 41 minutes in a loaded CI run.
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


def run_flow(flow_home, out, cores):
    log = out / "flow.log"
    with open(log, "w") as fh:
        try:
            r = subprocess.run(make_args(flow_home, out, cores), cwd=out, env=flow_env(), stdout=fh,
                               stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {FLOW_TIMEOUT_S} s, see {log}")
    if r.returncode:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        raise FlowError(f"the flow failed (exit {r.returncode}), see {log}")


# ---------------------------------------------------------------------------------------------------
# one corner's OpenSTA session on the routed layout

STA_TCL = r"""
foreach lib {@LIBS@} { read_liberty $lib }
read_db {@ODB@}
read_spef {@SPEF@}
set ::clock_tree_built 1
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
# d[7:0] into the capture registers, and the ck2g-to-wck handover (ps, the session's unit)
puts "EURUS d_setup_ps [worst max -from [get_ports {d[*]}]]"
puts "EURUS d_hold_ps [worst min -from [get_ports {d[*]}]]"
puts "EURUS handover_setup_ps [worst max -from [get_clocks ck2g] -to [get_clocks wck]]"
puts "EURUS handover_hold_ps [worst min -from [get_clocks ck2g] -to [get_clocks wck]]"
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
  set found 0
  foreach pe [find_timing_paths -path_delay $side -sort_by_slack -group_path_count 50 -endpoint_path_count 1] {
    set sp [get_property $pe startpoint]
    set ep [get_property $pe endpoint]
    if {[get_property $sp is_port] || [get_property $ep is_port]} continue
    set sp [get_full_name $sp]
    set ep [get_full_name $ep]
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


def sta_session(corner, libs, odb, spef, out):
    tcl = out / f"sta_{corner}.tcl"
    text = STA_TCL
    for key, val in (("@LIBS@", " ".join(libs)), ("@ODB@", str(odb)), ("@SPEF@", str(spef)),
                     ("@SDC@", str(SDC)), ("@OUT@", str(out)), ("@C@", corner)):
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


def parse_session(corner, text, out):
    ours = {}
    for m in re.finditer(r"^EURUS (\w+) (.*)$", text, re.M):
        ours[m.group(1)] = m.group(2).strip()
    if not re.search(r"^\s*time 1ps\s*$", text, re.M):
        raise FlowError(f"{corner}: the session's time unit is not 1 ps (the SDC is written in ps)")
    if re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"{corner}: the session reports an error, see sta_{corner}.log")

    def number(key, scale=1.0):
        try:
            v = float(ours[key])
        except (KeyError, ValueError):
            raise FlowError(f"{corner}: the session printed no number for {key} ({ours.get(key)!r})")
        if abs(v) > 1e20 or v != v:
            raise FlowError(f"{corner}: {key} is {v}: no path was found")
        return v * scale

    res = {}
    res["setup_ns"] = number("setup_s", 1e9)        # seconds, from sta::worst_slack_cmd
    res["hold_ns"] = number("hold_s", 1e9)
    for key in ("setup_groups", "hold_groups"):
        if number(key) < 1:
            raise FlowError(f"{corner}: no timing path found ({key} = 0)")
    for key in ("d_setup_ps", "d_hold_ps", "handover_setup_ps", "handover_hold_ps"):
        res[key.replace("_ps", "_ns")] = number(key, 1e-3)
    res["cells"] = int(number("cells"))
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
    return res


# ---------------------------------------------------------------------------------------------------
# the flow's own final reports

def need(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def flow_reports(out):
    rep = out / "reports" / PLATFORM / NICK / "base"
    logs = out / "logs" / PLATFORM / NICK / "base"
    res = {}
    # 6_finish.rpt (ps): its report_worst_slack gives the setup side ('worst slack max'); its
    # report_checks -path_delay min section (the worst path of each group) gives the hold side
    text = need(rep / "6_finish.rpt")
    hits = re.findall(r"^worst slack max\s+(-?[0-9.]+)\s*$", text, re.M)
    if not hits:
        raise FlowError("6_finish.rpt has no 'worst slack max' line")
    setup_ps = float(hits[-1])
    m = re.search(r"report_checks -path_delay min\n-+\n(.*?)\n=+\n", text, re.S)
    if not m:
        raise FlowError("6_finish.rpt has no report_checks -path_delay min section")
    slacks = [float(v) for v in re.findall(r"^\s*(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)", m.group(1), re.M)]
    if not slacks:
        raise FlowError("6_finish.rpt's report_checks -path_delay min section has no slack")
    hold_ps = min(slacks)
    res["flow_setup_slack_ns"], res["flow_hold_slack_ns"] = setup_ps * 1e-3, hold_ps * 1e-3
    # the flow's metrics of the same session, which must agree (the report rounds to 0.01 ps)
    metrics = json.loads(need(logs / "6_report.json"))
    for key, val in (("finish__timing__setup__ws", setup_ps), ("finish__timing__hold__ws", hold_ps)):
        if key not in metrics:
            raise FlowError(f"6_report.json has no {key}")
        if abs(float(metrics[key]) - val) > 0.006:
            raise FlowError(f"6_report.json {key} = {metrics[key]} ps disagrees with 6_finish.rpt ({val:.2f} ps)")
    # routing violations left after detailed routing: the router's report, one entry a violation
    drc_text = need(rep / "5_route_drc.rpt")
    drc = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    route = json.loads(need(logs / "5_2_route.json"))
    if "detailedroute__route__drc_errors" not in route:
        raise FlowError("5_2_route.json has no detailedroute__route__drc_errors")
    if int(route["detailedroute__route__drc_errors"]) != drc:
        raise FlowError(f"5_route_drc.rpt lists {drc} violations, 5_2_route.json "
                        f"{route['detailedroute__route__drc_errors']}")
    res["route_drc_violations"] = drc
    # antenna rule after detailed routing: nets that break it, as the router's check_antennas logs
    # them (its report file, drt_antennas.log, lists only violators), beside the metrics
    need(rep / "drt_antennas.log")
    hits = re.findall(r"ANT-0002\] Found (\d+) net violations", need(logs / "5_2_route.log"))
    if not hits:
        raise FlowError("5_2_route.log has no antenna check ('Found N net violations')")
    res["antenna_violations"] = int(hits[-1])
    if int(route.get("detailedroute__antenna__violating__nets", -1)) != res["antenna_violations"]:
        raise FlowError("5_2_route.json's antenna count disagrees with 5_2_route.log")
    res["drc_violations"] = drc + res["antenna_violations"]
    return res


# ---------------------------------------------------------------------------------------------------

def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cores", type=int, default=0, help="NUM_CORES for the flow (default: nproc)")
    ap.add_argument("--keep", action="store_true", help="keep the run folder's earlier outputs (make reruns "
                    "only what is stale); by default they are removed first")
    args = ap.parse_args(argv[1:])
    t0 = time.time()
    cores = args.cores or os.cpu_count() or 1
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        fh = os.environ.get("FLOW_HOME")
        if not fh or not (Path(fh) / "Makefile").is_file():
            raise FlowError("FLOW_HOME is not set to the OpenROAD flow scripts (no $FLOW_HOME/Makefile)")
        flow_home = Path(fh)
        for tool in ("make", "yosys", "openroad", "klayout"):
            if not shutil.which(tool):
                raise FlowError(f"{tool} is not on PATH")
        if not args.keep:
            for sub in ("logs", "objects", "reports", "results"):
                shutil.rmtree(out / sub, ignore_errors=True)
        print(f"flow: {flow_home}, run folder {out}, NUM_CORES={cores}", flush=True)
        run_flow(flow_home, out, cores)
        libs = make_vars(flow_home, out, cores, ["WC_NLDM_LIB_FILES", "BC_NLDM_LIB_FILES"])
        results = out / "results" / PLATFORM / NICK / "base"
        odb, spef = results / "6_final.odb", results / "6_final.spef"
        for f in (odb, spef):
            if not f.is_file():
                raise FlowError(f"the flow wrote no {f}")
        corners = {}
        for corner, key in (("wc", "WC_NLDM_LIB_FILES"), ("bc", "BC_NLDM_LIB_FILES")):
            corners[corner] = sta_session(corner, libs[key], odb, spef, out)
        own = flow_reports(out)
    except (FlowError, OSError, ValueError, subprocess.SubprocessError) as e:
        print(f"error: {e}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1

    for c, r in corners.items():
        print(f"{c}: derates {r['derate_max']:.4f} late on {r['derate_path_max']}, "
              f"{r['derate_min']:.4f} early on {r['derate_path_min']}")
    for c, r in corners.items():
        print(f"setup_slack_{c}_ns = {r['setup_ns']:.4f}")
        print(f"hold_slack_{c}_ns = {r['hold_ns']:.4f}")
    for c, r in corners.items():
        print(f"d_setup_slack_{c}_ns = {r['d_setup_ns']:.4f}")
        print(f"d_hold_slack_{c}_ns = {r['d_hold_ns']:.4f}")
        print(f"handover_setup_slack_{c}_ns = {r['handover_setup_ns']:.4f}")
        print(f"handover_hold_slack_{c}_ns = {r['handover_hold_ns']:.4f}")
    print(f"setup_slack_ns = {min(r['setup_ns'] for r in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(r['hold_ns'] for r in corners.values()):.4f}")
    print(f"flow_setup_slack_ns = {own['flow_setup_slack_ns']:.4f}")
    print(f"flow_hold_slack_ns = {own['flow_hold_slack_ns']:.4f}")
    print(f"route_drc_violations = {own['route_drc_violations']}")
    print(f"antenna_violations = {own['antenna_violations']}")
    print(f"drc_violations = {own['drc_violations']}")
    if corners["wc"]["cells"] != corners["bc"]["cells"]:
        print("error: the two sessions count different cells", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1
    print(f"cells = {corners['wc']['cells']}")
    print(f"wall_s = {time.time() - t0:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
