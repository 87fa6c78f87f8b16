#!/usr/bin/env python3
"""Tests of the benches' bit comparison (bench/benchlib.py, used by the lane bench): no simulation.

A flipped bit is counted; a stream reversed within its 8-bit words fails; a latency shift alone passes.
Exits non-zero on any failure and ends with the line "N passed, M failed"."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import benchlib as run  # noqa: E402

from checks import check, finish  # noqa: E402


tx = run.prbs7(600)
# the received stream: 37 bits of junk (idle), then the sent bits, cut into 8-bit words (d0 earliest)
rng = np.random.default_rng(7)
junk = rng.integers(0, 2, 37).astype(np.int8)
stream = np.concatenate([junk, tx])[:584]
words = stream.reshape(-1, 8)

# PRBS7 itself: period 127, 64 ones
p = run.prbs7(254)
check("prbs7 period and balance", bool(np.all(p[:127] == p[127:]) and p[:127].sum() == 64),
      f"(ones {p[:127].sum()})")

# a latency shift alone passes
r = run.compare_bits(run.unpack_words(words), tx, first=16)
check("latency shift alone: no errors", r["errors"] == 0 and r["locked"] and r["bits"] >= 508,
      f"(errors {r['errors']}, bits {r['bits']}, latency {r['latency']})")
check("latency found", r["latency"] % 127 == 37 % 127, f"(latency {r['latency']})")

# other shifts, including shifts that are not a whole word
for shift in (0, 1, 5, 8, 13, 100):
    s = np.concatenate([rng.integers(0, 2, shift).astype(np.int8), tx])
    s = s[:len(s) // 8 * 8]
    r = run.compare_bits(run.unpack_words(s.reshape(-1, 8)), tx, first=16)
    want = min(len(s) - shift, len(tx)) - 16          # every sent bit that arrived, after the first 16
    check(f"shift {shift}: no errors, all bits compared", r["errors"] == 0 and r["bits"] == want,
          f"(bits {r['bits']} of {want}, latency {r['latency']})")

# a flipped bit is counted, at the start, the middle and the end of the compared range
for pos in (37 + 20, 37 + 300, 583):
    bad = words.copy().reshape(-1)
    bad[pos] ^= 1
    r = run.compare_bits(run.unpack_words(bad.reshape(-1, 8)), tx, first=16)
    check(f"flipped bit at {pos} counted", r["errors"] == 1, f"(errors {r['errors']})")
two = words.copy().reshape(-1)
two[[100, 101]] ^= 1
r = run.compare_bits(run.unpack_words(two.reshape(-1, 8)), tx, first=16)
check("two flipped bits counted", r["errors"] == 2, f"(errors {r['errors']})")

# a stream in reversed order within its words fails: many errors, no lock
rev = words[:, ::-1]
r = run.compare_bits(run.unpack_words(rev), tx, first=16)
check("reversed within words fails", (not r["locked"]) and r["errors"] > 0.1 * r["bits"],
      f"(errors {r['errors']} of {r['bits']})")
# pairs swapped (the 0/180 pairing of DR10) fails too
sw = words.reshape(-1, 4, 2)[:, :, ::-1].reshape(-1, 8)
r = run.compare_bits(run.unpack_words(sw), tx, first=16)
check("pairs swapped within words fails", (not r["locked"]) and r["errors"] > 0.1 * r["bits"],
      f"(errors {r['errors']} of {r['bits']})")

# unpacking keeps the written order: d0 first
w = np.array([[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 1]])
check("unpack order d0 first", list(run.unpack_words(w)) == [1] + [0] * 14 + [1])

finish()
