#!/usr/bin/env python3
"""The placed-logic bench of eurus-span: the logic (rtl/, top rx_logic) through the stock OpenROAD flow
up to placement, then its own OpenSTA sessions on the placed layout, one corner a session. It carries
the layout's planted slip (tests/faults/flow_rst_max_delay_in_ns.patch), which any timing of the placed
design shows, so that the whole flow (bench `flow`) runs once in CI.

    python3 flow/place.py [--cores N] [--keep]

1. The flow: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<run folder>
   NUM_CORES=N place (Yosys synthesis on the WC library, floorplan with its setup repair, global
   placement, the resizer's repair_design and detailed placement: the stock flow's `place` target,
   results/.../3_place.odb). N is 1 by default: signoff gives a command bench one core.
2. Two openroad sessions, WC (SS, 0.63 V, 100 C) and then BC (FF, 0.77 V, 25 C), each with that
   corner's Liberty only (the flow's WC_NLDM_LIB_FILES and BC_NLDM_LIB_FILES), the placed 3_place.odb,
   the platform's wire RC (the flow's SET_RC_TCL) with estimate_parasitics -placement, as the flow's own
   placement reports time it, and flow/constraint.sdc with its 5 % derates. No tree is built yet, so the
   clocks are ideal (the SDC propagates them only once ::clock_tree_built is set). Each prints its worst
   setup slack over every check (setup, recovery, the max-delay bound of rst_n) and the worst slack of
   the paths from rst_n, and shows that the derates are in force twice, as flow/flow.py does
   (flow/flowlib.py: the derates as the session writes them back, and the worst path's data delay with
   and without them).

Prints setup_slack_wc_ns, setup_slack_bc_ns, setup_slack_ns (the worse corner), rst_setup_slack_wc_ns,
rst_setup_slack_bc_ns, cells (standard cells placed, tap cells aside), cpu_s (this script and every
child) and wall_s. Works in $SIGNOFF_DIR, else build/place (emptied first unless --keep). Exits non-zero
when a tool fails, a result is missing, a session fails, finds no path or shows no derate.
"""
import sys
import time
from pathlib import Path

from flowlib import (arguments, ERRORS, prepare, run_flow, make_vars, results_dir, need_file, corner_sessions,
                     print_derates, failed, finish)

PLACE_TIMEOUT_S = 25 * 60    # the flow's wall-time bound up to placement, under the bench's 30 minutes in
                             # signoff/eurus_span.toml; on one core it took 6-7 minutes (signoff sim, load
                             # near 15 on 8 cores)

# the session on the placed layout: the platform's wire RC and the placement's estimated parasitics;
# ::clock_tree_built stays unset, so the SDC leaves the clocks ideal
PLACED_TCL = """source {%s}
estimate_parasitics -placement"""

# the paths from rst_n: its max-delay bound (ps, the session's unit)
PROBES_TCL = 'puts "EURUS rst_setup_ps [worst max -from [get_ports rst_n]]"'


def main(argv):
    args = arguments(__doc__, argv, 1, "default: 1, a signoff command bench's share")
    t0 = time.time()
    cores = args.cores
    try:
        flow_home, out = prepare("place", args.keep, ("make", "yosys", "openroad"), cores)
        run_flow(flow_home, out, cores, PLACE_TIMEOUT_S, targets=("place",))
        odb = need_file(results_dir(out) / "3_place.odb")
        rc = make_vars(flow_home, out, cores, ["SET_RC_TCL"])["SET_RC_TCL"][0]
        rc = need_file(Path(rc), "the platform")
        corners, cells = corner_sessions(flow_home, out, cores, odb, PLACED_TCL % rc, PROBES_TCL,
                                         ("rst_setup_ps",))
    except ERRORS as e:
        return failed(e, t0)

    print_derates(corners)
    for c, r in corners.items():
        print(f"setup_slack_{c}_ns = {r['setup_ns']:.4f}")
        print(f"rst_setup_slack_{c}_ns = {r['rst_setup_ns']:.4f}")
    print(f"setup_slack_ns = {min(r['setup_ns'] for r in corners.values()):.4f}")
    return finish(t0, cells)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
