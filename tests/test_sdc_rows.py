#!/usr/bin/env python3
"""Test: the project rows d_ck2g_min and d_ck2g_max (signoff/eurus_span.toml) hold the lane's d-to-ck2g
change times to the same window that flow/constraint.sdc gives the flow as d[7:0]'s input delays
(d_min_ps, d_max_ps). When one of the two files changes, the other must change with it, or the flow is
timed against a window the rows no longer hold (second review case 5). No simulation. Ends with
"N passed, M failed"."""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
from checks import check, finish  # noqa: E402


sdc = (ROOT / "flow" / "constraint.sdc").read_text()
bounds = {}
for key in ("d_min_ps", "d_max_ps"):
    m = re.search(rf"^set {key} (\S+)\s*$", sdc, re.M)
    check(f"the SDC sets {key}", m is not None)
    bounds[key] = float(m[1]) if m else None
check("the SDC's input delays use d_min_ps and d_max_ps",
      re.search(r"set_input_delay .*-max \$d_max_ps .*d\[\*\]", sdc) is not None
      and re.search(r"set_input_delay .*-min \$d_min_ps .*d\[\*\]", sdc) is not None)

with open(ROOT / "signoff" / "eurus_span.toml", "rb") as f:
    rows = {r["name"]: r for r in tomllib.load(f).get("spec", [])}
for name, figure, key, sdc_key in (("d_ck2g_min", "lane.d_to_ck2g_min_ps", "min", "d_min_ps"),
                                   ("d_ck2g_max", "lane.d_to_ck2g_max_ps", "max", "d_max_ps")):
    row = rows.get(name)
    check(f"row {name} exists", row is not None)
    if row is None:
        continue
    check(f"row {name} reads {figure}", row.get("figure") == figure, f"({row.get('figure')})")
    check(f"row {name} holds at every corner", "corners" not in row, f"({row.get('corners')})")
    check(f"row {name} {key} equals the SDC's {sdc_key}", row.get(key) == bounds[sdc_key],
          f"(row {row.get(key)}, SDC {bounds[sdc_key]})")

finish()
