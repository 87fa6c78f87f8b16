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
   into the capture registers and of the ck2g-to-wck handover, the PI lines' earliest and latest
   arrival after the wck edge (the 36 lines of the bank: the data PI's pi_t, pi_ni, pi_nq and the edge
   PI's pe_t, pe_ni, pe_nq; each line's hold and setup slack against the SDC's window of the
   corner, read back to an arrival: the window's edge plus or minus the slack), and shows that the derates are in
   force twice: the derates as the session writes them back (write_sdc), and the same worst path's
   data delay with and without them (1.05 late, 0.95 early, to 0.1 %). The run folder, the flow's
   make and the sessions are flow/flowlib.py's, which flow/place.py (bench `place`) shares.
3. The flow's own final reports: reports/.../6_finish.rpt (its worst setup slack, and the worst
   of its hold paths; both corners in one session) beside logs/.../6_report.json, the detailed router's violation report
   reports/.../5_route_drc.rpt beside logs/.../5_2_route.json, and the antenna check after detailed
   routing (logs/.../5_2_route.log, its report reports/.../drt_antennas.log, and the metrics).

Prints setup_slack_wc_ns, hold_slack_wc_ns, setup_slack_bc_ns, hold_slack_bc_ns, the PI lines'
pi_lines_early_C_ps, pi_lines_late_C_ps, pi_lines_spread_C_ps (late - early) and the SDC's window width
pi_window_C_ps at each corner C (wc, bc), pi_lines_spread_ps (the wider corner's), setup_slack_ns and
hold_slack_ns (the worse corner), the flow's own flow_setup_slack_ns and flow_hold_slack_ns,
drc_violations (routing violations left after detailed routing plus nets that break the antenna rule),
cells (standard cells of the routed block, fill, decap and tap cells aside), cpu_s (this script and
every child) and wall_s. Works in $SIGNOFF_DIR, else build/flow (emptied first unless --keep). Exits
non-zero when a tool fails, a report is missing or can't be read, a session finds no path or shows no
derate.
"""
import json
import os
import re
import sys
import time

from flowlib import (arguments, PLATFORM, NICK, ERRORS, FlowError, prepare, run_flow, results_dir, need_file,
                     corner_sessions, print_derates, failed, finish)

FLOW_TIMEOUT_S = 80 * 60     # the flow's wall-time bound (a hung step fails the bench); under the bench's
                             # 90 minutes in signoff/eurus_span.toml. It took 41 minutes in a loaded CI run.

# the session on the routed layout: the flow's final parasitics, and the tree built (propagated clocks)
ROUTED_TCL = """read_spef {%s}
set ::clock_tree_built 1"""

# d[7:0] into the capture registers, and the ck2g-to-wck handover (ps, the session's unit)
PROBES_TCL = '''# d[7:0] into the capture registers, and the ck2g-to-wck handover (ps, the session's unit)
puts "EURUS d_setup_ps [worst max -from [get_ports {d[*]}]]"
puts "EURUS d_hold_ps [worst min -from [get_ports {d[*]}]]"
puts "EURUS handover_setup_ps [worst max -from [get_clocks ck2g] -to [get_clocks wck]]"
puts "EURUS handover_hold_ps [worst min -from [get_clocks ck2g] -to [get_clocks wck]]"
# the bank's 36 lines (the data PI's 18, the edge PI's 18): each one's latest and earliest arrival after the
# wck edge (ps), from its slacks against the SDC's window (setup: arrival = pi_win_hi_ps - slack; hold:
# arrival = pi_win_lo_ps + slack)
set pi_late {}
set pi_early {}
foreach port [get_ports {pi_t[*] pi_ni pi_nq pe_t[*] pe_ni pe_nq}] {
  set name [get_full_name $port]
  set late [expr {$pi_win_hi_ps - [worst max -to $port]}]
  set early [expr {$pi_win_lo_ps + [worst min -to $port]}]
  puts "EURUS_LINE $name [format %.2f $early] [format %.2f $late]"
  lappend pi_late $late
  lappend pi_early $early
}
if {[llength $pi_late] != 36} { error "found [llength $pi_late] PI lines, not 36" }
puts "EURUS pi_early_ps [tcl::mathfunc::min {*}$pi_early]"
puts "EURUS pi_late_ps [tcl::mathfunc::max {*}$pi_late]"
puts "EURUS pi_win_lo_ps $pi_win_lo_ps"
puts "EURUS pi_win_hi_ps $pi_win_hi_ps"'''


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
    args = arguments(__doc__, argv, 0, "default: nproc")
    t0 = time.time()
    # all the machine's cores: the routed design and every printed figure are the same at 4 threads as at
    # 8, and at 4 the flow took longest in CI (docs/failures.md, "CI within its time")
    cores = args.cores or os.cpu_count() or 1
    try:
        flow_home, out = prepare("flow", args.keep, ("make", "yosys", "openroad", "klayout"), cores)
        run_flow(flow_home, out, cores, FLOW_TIMEOUT_S)
        results = results_dir(out)
        odb, spef = need_file(results / "6_final.odb"), need_file(results / "6_final.spef")
        corners, cells = corner_sessions(flow_home, out, cores, odb, ROUTED_TCL % spef, PROBES_TCL,
                                         ("d_setup_ps", "d_hold_ps", "handover_setup_ps", "handover_hold_ps",
                                          "pi_early_ps", "pi_late_ps", "pi_win_lo_ps", "pi_win_hi_ps"))
        own = flow_reports(out)
    except ERRORS as e:
        return failed(e, t0)

    print_derates(corners)
    for c, r in corners.items():
        print(f"setup_slack_{c}_ns = {r['setup_ns']:.4f}")
        print(f"hold_slack_{c}_ns = {r['hold_ns']:.4f}")
    for c, r in corners.items():
        print(f"d_setup_slack_{c}_ns = {r['d_setup_ns']:.4f}")
        print(f"d_hold_slack_{c}_ns = {r['d_hold_ns']:.4f}")
        print(f"handover_setup_slack_{c}_ns = {r['handover_setup_ns']:.4f}")
        print(f"handover_hold_slack_{c}_ns = {r['handover_hold_ns']:.4f}")
    # the PI lines' arrival after the wck edge at each corner, against that corner's window in the SDC
    for c, r in corners.items():
        print(f"# {c}: the 36 PI lines arrive {r['pi_early_ns'] * 1e3:.2f} to {r['pi_late_ns'] * 1e3:.2f} ps after "
              f"the wck edge; the SDC's window {r['pi_win_lo_ns'] * 1e3:.1f} to {r['pi_win_hi_ns'] * 1e3:.1f} ps")
        print(f"pi_lines_early_{c}_ps = {r['pi_early_ns'] * 1e3:.2f}")
        print(f"pi_lines_late_{c}_ps = {r['pi_late_ns'] * 1e3:.2f}")
        print(f"pi_lines_spread_{c}_ps = {(r['pi_late_ns'] - r['pi_early_ns']) * 1e3:.2f}")
        print(f"pi_window_{c}_ps = {(r['pi_win_hi_ns'] - r['pi_win_lo_ns']) * 1e3:.2f}")
    print(f"pi_lines_spread_ps = {max(r['pi_late_ns'] - r['pi_early_ns'] for r in corners.values()) * 1e3:.2f}")
    print(f"setup_slack_ns = {min(r['setup_ns'] for r in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(r['hold_ns'] for r in corners.values()):.4f}")
    print(f"flow_setup_slack_ns = {own['flow_setup_slack_ns']:.4f}")
    print(f"flow_hold_slack_ns = {own['flow_hold_slack_ns']:.4f}")
    print(f"route_drc_violations = {own['route_drc_violations']}")
    print(f"antenna_violations = {own['antenna_violations']}")
    print(f"drc_violations = {own['drc_violations']}")
    return finish(t0, cells)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
