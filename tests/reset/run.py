#!/usr/bin/env python3
"""The reset bench of eurus-span: rx_logic and every module of rtl/ under Icarus, from the reset's
assertion through its release and the training's first run_wck_cycles words (tests/cases/reset.toml),
failing on any x or z bit of a sampled value (tests/reset/tb.sv says what is sampled and when).

yosys (read_slang, the RTL as Icarus reads it: SYNTHESIS undefined; then opt_dff, which folds a
synchronous reset into the flip-flop's type) lists the flip-flops of rx_logic and sorts them: with an
asynchronous reset, with a synchronous one, or with none. Each is sampled by hierarchical name (written
into reset_flops.svh) but the data registers that the RTL deliberately leaves without reset (no_reset in
the case file), which the printed header names: an asynchronous or reset-free one from the reset's
assertion on, a synchronous one from its clock's first rising edge after the assertion (the first edge
at which it has a defined value: its reset is held then by its synchroniser). Works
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
from benchlib import print_times  # noqa: E402  (what every command bench prints)

CASES = ROOT / "tests/cases/reset.toml"
TB = ROOT / "tests/reset/tb.sv"
KEYS = ["ck2g_period_ps", "reset_assert_ps", "reset_hold_ck2g", "run_wck_cycles", "sample_delay_ps", "seed"]
ASYNC_FF = {"$adff", "$adffe", "$aldff", "$aldffe", "$dffsr", "$dffsre"}
SYNC_FF = {"$sdff", "$sdffe", "$sdffce"}
PLAIN_FF = {"$dff", "$dffe"}
CLOCKS = ("ck2g", "wck")   # the clocks of rx_logic, by the port names
MAXW = 256  # tb.sv's widest sampled value


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    print_times()
    sys.exit(1)


def run(cmd, log):
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        print((r.stdout + r.stderr)[-4000:])
        fail(f"{cmd[0]} exited with {r.returncode} (log {log})")
    return r.stdout


def flops(rtl, out):
    """The flip-flops of rx_logic as (hierarchical name, width, kind, clock), from yosys: kind "async",
    "sync" or "none" (no reset), clock one of CLOCKS."""
    script = out / "flops.ys"
    script.write_text(f"read_slang --top rx_logic --no-synthesis-define {' '.join(map(str, rtl))}\n"
                      # drops the block-local variables of always_ff blocks, written before they are
                      # read in each cycle, which slang lowers to flip-flops with no reader
                      "opt_clean\n"
                      f"write_json {out / 'flops.json'}\n"
                      # a synchronous reset is a multiplexer in front of a plain flip-flop until
                      # opt_dff folds it into the flip-flop ($sdff, $sdffe, $sdffce); it may cut a
                      # register into slices, so its kind is read by the register's bits
                      "opt_dff\n"
                      "opt_clean\n"
                      f"write_json {out / 'flops_opt_dff.json'}\n")
    run(["yosys", "-q", "-s", str(script)], out / "yosys.log")
    mod = json.loads((out / "flops.json").read_text())["modules"]["rx_logic"]
    nets = {n: v["bits"] for n, v in mod["netnames"].items() if not v.get("hide_name")}
    clock_of = {nets[n][0]: n for n in CLOCKS if n in nets and len(nets[n]) == 1}
    if len(clock_of) != len(CLOCKS):
        fail(f"yosys names no one-bit net for each clock of {CLOCKS}")
    opt = json.loads((out / "flops_opt_dff.json").read_text())["modules"]["rx_logic"]
    opt_nets = {n: v["bits"] for n, v in opt["netnames"].items()}
    opt_ff = [(c["type"], set(c["connections"]["Q"])) for c in opt["cells"].values()
              if c["type"] in ASYNC_FF or c["type"] in SYNC_FF or c["type"] in PLAIN_FF]
    found = []
    for cell, c in sorted(mod["cells"].items()):
        t = c["type"]
        if t not in ASYNC_FF and t not in SYNC_FF and t not in PLAIN_FF:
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
        # after opt_dff: synchronous only when every flip-flop holding a bit of the register is
        bits = set(opt_nets.get(m.group(1), [])) - {"0", "1", "x", "z"}
        kinds = {ot for ot, q in opt_ff if q & bits}
        if kinds and kinds <= SYNC_FF:
            kind = "sync"
        # an asynchronous load of a constant is a reset; of a variable, none
        elif t in ASYNC_FF and (t not in ("$aldff", "$aldffe")
                                or all(b in ("0", "1") for b in c["connections"]["AD"])):
            kind = "async"
        else:
            kind = "none"
        clk = c["connections"].get("CLK", [None])
        if len(clk) != 1 or clk[0] not in clock_of or str(c["parameters"].get("CLK_POLARITY", "1")).lstrip("0") != "1":
            fail(f"{name} ({t}) is not clocked by the rising edge of one of {CLOCKS}")
        found.append((name, width, kind, clock_of[clk[0]]))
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
    plain = {n for n, _, k, _ in found if k == "none"}
    stale = [n for n in case["no_reset"] if n not in plain]
    if stale:
        fail(f"no_reset in {CASES.relative_to(ROOT)} names what is not a flip-flop without reset: {stale}")
    sampled = [(n, w, k, clk) for n, w, k, clk in found if n not in case["no_reset"]]
    if not any(k == "async" for _, _, k, _ in found) or not any(k == "sync" for _, _, k, _ in found):
        fail("yosys listed no flip-flop with an asynchronous reset, or none with a synchronous one")
    svh = ["// written by tests/reset/run.py from yosys's list of rx_logic's flip-flops",
           f"localparam int SAMPLED_FLOPS = {len(sampled)};",
           "task automatic sample_flops();"]
    svh += [(f'  if (defined_{clk}) ' if k == "sync" else "  ") + f'`CHK("{n}", dut.{n})'
            for n, _, k, clk in sampled]
    svh += ["endtask", "task automatic check_flop_widths();"]
    svh += [f'  if ($bits(dut.{n}) != {w}) width_error("{n}", $bits(dut.{n}), {w});' for n, w, _, _ in sampled]
    svh += ["endtask", ""]
    (out / "reset_flops.svh").write_text("\n".join(svh))

    for kind, when in (("async", "with an asynchronous reset, from the reset's assertion"),
                       ("sync", "with a synchronous reset, from their clock's first rising edge after it"),
                       ("none", "without reset, from the reset's assertion")):
        names = [f"{n} ({clk})" if kind == "sync" else n for n, _, k, clk in sampled if k == kind]
        print(f"reset bench: {len(names)} flip-flops {when}: {' '.join(names) or 'none'}")
    print("reset bench: sampled on every edge of ck2g and wck from the reset's assertion: the outputs of "
          "rx_logic and reg_rdata at all 64 addresses; and the flip-flops above by name (yosys, from the RTL)")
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
    print_times()
    for k, v in figures.items():
        if k not in ("unknown_outputs", "checks"):
            print(f"{k} = {v}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"checks = {figures['checks']}")


if __name__ == "__main__":
    main()
