#!/usr/bin/env python3
"""Test: the hand-written decks bench/rx_ac.sp and bench/la.sp carry the boost codes of
netlist/boost_table.txt.

rx_ac.sp (a plain deck, signoff runs it as written) has an afe copy at settings 0 and 15 and one copy
with iso = 1 for each of the 16 settings, each with its R and C code lines written out as hi/lo levels
and named in the comment line above it. When the table changes, each copy must change with it: this
test reads both files and fails on any copy whose levels or comment differ from the table, or on a
setting the deck does not hold. la.sp drives the LA from the CTLE at one setting, named in the comment
line above its ctle instance: its code levels must be that setting's. No simulation. Ends with "N passed, M failed"."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import benchlib  # noqa: E402

from checks import check, finish  # noqa: E402


table, _ = benchlib.boost_table()
check("the table holds settings 0..15", sorted(table) == list(range(16)), f"({sorted(table)})")
lines = (ROOT / "bench" / "rx_ac.sp").read_text().splitlines()
seen = {"xa": [], "xi": []}
for i, line in enumerate(lines):
    m = re.match(r"\* setting (\d+): R code (\d+)\b.*C code (\d+)\b", line)
    if not m:
        continue
    s, r, c = int(m[1]), int(m[2]), int(m[3])
    inst = next(l for l in lines[i + 1:] if l.startswith("X"))
    tok = inst.split()
    kind = "xi" if tok[0].lower().startswith("xi") else "xa"
    seen[kind].append(s)
    lv = tok[6:14]
    rr = sum(1 << k for k in range(4) if lv[k] == "hi")
    cc = sum(1 << k for k in range(4) if lv[4 + k] == "hi")
    ok = (r, c) == table.get(s) and (rr, cc) == table.get(s) and all(x in ("hi", "lo") for x in lv)
    check(f"{tok[0]} (setting {s})", ok, f"(comment R {r} C {c}, levels R {rr} C {cc}, table {table.get(s)})")
check("settings 0 and 15 with iso = 0", sorted(seen["xa"]) == [0, 15], f"({seen['xa']})")
check("all 16 settings with iso = 1", sorted(seen["xi"]) == list(range(16)), f"({seen['xi']})")
la = (ROOT / "bench" / "la.sp").read_text().splitlines()
for i, line in enumerate(la):
    m = re.match(r"\* CTLE at setting (\d+): r3\.\.r0 = ([01]{4}), c3\.\.c0 = ([01]{4})", line)
    if not m:
        continue
    s = int(m[1])
    tok = la[i + 1].split()
    lv = tok[5:13]
    rr = sum(1 << k for k in range(4) if lv[k] == "hi")
    cc = sum(1 << k for k in range(4) if lv[4 + k] == "hi")
    ok = (tok[-1] == "ctle" and (int(m[2], 2), int(m[3], 2)) == table.get(s) and (rr, cc) == table.get(s))
    check(f"la.sp ctle (setting {s})", ok, f"(comment R {int(m[2], 2)} C {int(m[3], 2)}, levels R {rr} C {cc}, "
          f"table {table.get(s)})")
    break
else:
    check("la.sp names its CTLE setting", False)
finish()
