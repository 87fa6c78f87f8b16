#!/usr/bin/env python3
"""The reset bench of eurus-span: rx_logic and every module of rtl/ under Icarus, from the reset's
assertion through its release and the training's first 5000 words (tests/cases/reset.toml), failing on
any x or z bit of a sampled value (tests/reset/tb.sv says what is sampled and when).

yosys (read_slang, the RTL as Icarus reads it: SYNTHESIS undefined) lists the flip-flops of rx_logic;
each is sampled by hierarchical name (written into reset_flops.svh) but the data registers that the RTL
deliberately leaves without reset (no_reset in the case file), which the printed header names. Works
in $SIGNOFF_DIR (build/reset when unset). Prints name = value lines, unknown_outputs and checks among
them. Exits non-zero, with no figures, when a tool is missing, yosys, the build or the run fails, the
list of flip-flops can't be read, or the run ends early."""
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from benchlib import cpu_seconds, wall_seconds  # noqa: E402  (what every command bench prints)

CASES = ROOT / "tests/cases/reset.toml"
TB = ROOT / "tests/reset/tb.sv"
KEYS = ["ck2g_period_ps", "reset_assert_ps", "reset_hold_ck2g", "run_wck_cycles", "sample_delay_ps", "seed"]
RESET_FF = {"$adff", "$adffe", "$aldff", "$aldffe", "$sdff", "$sdffe", "$sdffce", "$dffsr", "$dffsre"}
PLAIN_FF = {"$dff", "$dffe"}
MAXW = 256  # tb.sv's widest sampled value


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def run(cmd, log):
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        print((r.stdout + r.stderr)[-4000:])
        fail(f"{cmd[0]} exited with {r.returncode} (log {log})")
    return r.stdout


def flops(rtl, out):
    """The flip-flops of rx_logic as (hierarchical name, width, has a reset), from yosys."""
    script = out / "flops.ys"
    script.write_text(f"read_slang --top rx_logic --no-synthesis-define {' '.join(map(str, rtl))}\n"
                      # drops the block-local variables of always_ff blocks, written before they are
                      # read in each cycle, which slang lowers to flip-flops with no reader
                      "opt_clean\n"
                      f"write_json {out / 'flops.json'}\n")
    run(["yosys", "-q", "-s", str(script)], out / "yosys.log")
    mod = json.loads((out / "flops.json").read_text())["modules"]["rx_logic"]
    nets = {n: v["bits"] for n, v in mod["netnames"].items() if not v.get("hide_name")}
    found = []
    for cell, c in sorted(mod["cells"].items()):
        t = c["type"]
        if t not in RESET_FF and t not in PLAIN_FF:
            if "ff" in t or "latch" in t or t.startswith("$mem"):
                fail(f"yosys found storage of a kind this bench does not sort: {cell} ({t})")
            continue
        # slang names a variable's driver $driver$<path>, with [i] for an element of an array
        m = re.fullmatch(r"\$driver\$([A-Za-z_][\w.]*)((?:\[\d+\])?)", cell)
        if not m or m.group(1) not in nets or not set(c["connections"]["Q"]) <= set(nets[m.group(1)]):
            fail(f"cannot name the flip-flop {cell} ({t}) by its signal")
        name, width = m.group(1) + m.group(2), len(c["connections"]["Q"])
        if width > MAXW:
            fail(f"{name} is {width} bits, wider than the bench samples ({MAXW})")
        # an asynchronous load of a constant is a reset; of a variable, none
        has_reset = t in RESET_FF and (t not in ("$aldff", "$aldffe")
                                       or all(b in ("0", "1") for b in c["connections"]["AD"]))
        found.append((name, width, has_reset))
    return found


def main():
    for tool in ("iverilog", "vvp", "yosys"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/reset")
    out.mkdir(parents=True, exist_ok=True)
    with open(CASES, "rb") as f:
        case = tomllib.load(f)
    missing = [k for k in KEYS if not isinstance(case.get(k), int)]
    no_reset = case.get("no_reset")
    if (missing or set(case) - set(KEYS) - {"no_reset"} or not isinstance(no_reset, list)
            or not all(isinstance(n, str) for n in no_reset)):
        fail(f"{CASES.relative_to(ROOT)}: keys {KEYS} as integers and the list no_reset, no others "
             f"(missing or bad: {missing})")
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        fail("no rtl/*.sv")

    # every flip-flop is sampled but those the case file names as deliberately without reset, each of
    # which must be one yosys lists without a reset (a register that loses its reset stays sampled)
    found = flops(rtl, out)
    plain = {n for n, _, r in found if not r}
    stale = [n for n in case["no_reset"] if n not in plain]
    if stale:
        fail(f"no_reset in {CASES.relative_to(ROOT)} names what is not a flip-flop without reset: {stale}")
    sampled = [(n, w) for n, w, _ in found if n not in case["no_reset"]]
    if not any(r for _, _, r in found):
        fail("yosys listed no flip-flop with a reset")
    svh = ["// written by tests/reset/run.py from yosys's list of rx_logic's flip-flops",
           f"localparam int SAMPLED_FLOPS = {len(sampled)};",
           "task automatic sample_flops();"]
    svh += [f'  `CHK("{n}", dut.{n})' for n, _ in sampled]
    svh += ["endtask", "task automatic check_flop_widths();"]
    svh += [f'  if ($bits(dut.{n}) != {w}) width_error("{n}", $bits(dut.{n}), {w});' for n, w in sampled]
    svh += ["endtask", ""]
    (out / "reset_flops.svh").write_text("\n".join(svh))

    print(f"reset bench: sampled on every edge of ck2g and wck: the outputs of rx_logic, reg_rdata at "
          f"all 64 addresses, and {len(sampled)} flip-flops by name (yosys, from the RTL): "
          + " ".join(n for n, _ in sampled))
    unlisted = sorted(plain - set(case["no_reset"]))
    print(f"reset bench: sampled though they have no reset in the RTL: {' '.join(unlisted) or 'none'}")
    print(f"reset bench: not sampled, deliberately without reset in the RTL (data registers whose first "
          f"value is overwritten before it is used): {' '.join(case['no_reset'])}")

    run(["iverilog", "-g2012", "-o", str(out / "tb.vvp"), "-I", str(out), "-s", "tb", str(TB)]
        + [str(p) for p in rtl], out / "build.log")
    args = [f"+{k}={case[k]}" for k in KEYS]
    text = run(["vvp", "-n", str(out / "tb.vvp")] + args, out / "run.log")

    lines = text.splitlines()
    figures = dict(re.fullmatch(r"([a-z_0-9]+) = (\d+)", l).groups() for l in lines
                   if re.fullmatch(r"[a-z_0-9]+ = \d+", l))
    if "reset bench: end" not in lines or "unknown_outputs" not in figures or "checks" not in figures:
        print("\n".join(lines[-40:]))
        fail("the run ended early or printed no unknown_outputs/checks")
    for l in lines:
        if not re.fullmatch(r"[a-z_0-9]+ = \d+", l) and l != "reset bench: end":
            print(l)
    # CPU seconds of this script and of yosys, iverilog and vvp; wall seconds since it started
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {wall_seconds():.1f}")
    for k, v in figures.items():
        if k not in ("unknown_outputs", "checks"):
            print(f"{k} = {v}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"checks = {figures['checks']}")


if __name__ == "__main__":
    main()
