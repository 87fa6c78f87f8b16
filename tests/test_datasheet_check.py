#!/usr/bin/env python3
"""Test of the datasheet's compare mode (bench/datasheet.py --check): no simulation, no real run.

The test writes a small synthetic sign-off run folder into a temp dir (report.json and one command.log
per bench and corner, every figure the tables read set to 2.0), generates its datasheet as the committed
file, then checks: (a) the unchanged datasheet gives 0 differences; (b) one figure changed beyond the
tolerance gives 1 difference and a non-zero exit; (c) a figure moved by one printed step (round-off)
passes; (d) a missing run folder fails; (e) a corner the run did not run ("not run" against a figure)
fails; (f) a figure of the README's table of the specification's rows changed beyond the tolerance
fails (each check reads a README written into the temp dir with the block generated from the run).
Ends with "N passed, M failed"."""
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import datasheet  # noqa: E402

from checks import check, finish  # noqa: E402


class Needs(datasheet.Sheet):
    """A sheet that answers 2.0 to every figure and notes which (bench, corner, name) the tables read,
    so the synthetic run holds exactly what the generator needs without a list kept here by hand."""
    def __init__(self):
        super().__init__({})
        self.need = set()

    def ran(self, bench, where):
        return True

    def get(self, bench, where, name):
        self.need.add((bench, where, name))
        return 2.0

    def has(self, bench, where, name):
        self.need.add((bench, where, name))
        return True


def run_check(run, sheet, readme):
    """rc and the printed datasheet_differences (None when not printed) of the command-line check."""
    r = subprocess.run([sys.executable, str(ROOT / "bench" / "datasheet.py"), "--run", str(run), "--check",
                        str(sheet), "--readme", str(readme)], capture_output=True, text=True)
    m = re.search(r"^datasheet_differences = (\d+)$", r.stdout, re.M)
    return r.returncode, int(m[1]) if m else None


with tempfile.TemporaryDirectory() as tmp:
    tmp = Path(tmp)
    run = tmp / "run"
    needs = Needs()
    datasheet.render(needs, {"verdict": "OPEN"}, "synthetic")
    datasheet.spec_rows(needs, "synthetic")
    for bench, where, name in sorted(needs.need):
        if bench in datasheet.RECORDED:          # recorded outside CI: read from docs/recorded, not the run
            continue
        log = run / "spec" / bench / where / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        with log.open("a") as fh:
            fh.write(f"{name} = 2.0\n")
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "not_run": []}))
    committed = datasheet.generate(run, label="synthetic")
    readme = tmp / "README.md"
    block = datasheet.generate_readme_block(run, label="synthetic")
    readme_text = f"# README\n\n{datasheet.README_BEGIN}\n{block}{datasheet.README_END}\n"
    readme.write_text(readme_text)
    sheet = tmp / "datasheet.md"
    row = "| transistor sampling instant from the eye centre, ps | 2.00 |"
    check("the synthetic datasheet holds the row changed below", row in committed)

    sheet.write_text(committed)
    rc, n = run_check(run, sheet, readme)
    check("(a) unchanged: 0 differences, exit 0", rc == 0 and n == 0, f"(exit {rc}, differences {n})")

    sheet.write_text(committed.replace(row, row.replace("2.00", "2.10")))     # 5 %: beyond the tolerance
    rc, n = run_check(run, sheet, readme)
    check("(b) one figure beyond the tolerance: 1 difference, exit 1", rc == 1 and n == 1,
          f"(exit {rc}, differences {n})")

    sheet.write_text(committed.replace(row, row.replace("2.00", "2.01")))     # one printed step
    rc, n = run_check(run, sheet, readme)
    check("(c) one figure within the tolerance: 0 differences, exit 0", rc == 0 and n == 0,
          f"(exit {rc}, differences {n})")

    sheet.write_text(committed)
    rc, n = run_check(tmp / "no_such_run", sheet, readme)
    check("(d) missing run folder: exit non-zero, no count of differences", rc != 0 and n is None,
          f"(exit {rc}, differences {n})")

    m = re.search(r"^\| timing_margin, UI \| [^|]* \| ([0-9.]+) \|", readme_text, re.M)
    check("the synthetic README's block holds timing_margin at tt", m is not None)
    readme.write_text(readme_text.replace(m[0], m[0].replace(m[1], "2.1")) if m else readme_text)
    rc, n = run_check(run, sheet, readme)
    check("(f) one figure of the README's table beyond the tolerance: 1 difference, exit 1", rc == 1 and n == 1,
          f"(exit {rc}, differences {n})")
    readme.write_text(readme_text)

    for f in (run / "spec" / "afe_short" / "tt").iterdir():                  # afe_short not run at tt
        f.unlink()
    (run / "spec" / "afe_short" / "tt").rmdir()
    rc, n = run_check(run, sheet, readme)
    check("(e) a figure against \"not run\": differences, exit 1", rc == 1 and bool(n), f"(exit {rc}, differences {n})")

finish()
