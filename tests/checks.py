"""The project's own tests' tally (tests/test_*.py): check() prints PASS or FAIL with a detail, and
finish() prints "N passed, M failed" and exits non-zero on a failure or when nothing was checked."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
results = []


def check(name, ok, detail=""):
    results.append(bool(ok))
    print(f"{'PASS' if ok else 'FAIL'} {name} {detail}")


def finish():
    failed = results.count(False)
    print(f"{len(results) - failed} passed, {failed} failed")
    sys.exit(1 if failed or not results else 0)
