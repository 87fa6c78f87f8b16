#!/usr/bin/env python3
"""Test: the register map of docs/reference.md ("### Register map", which bench/datasheet.py copies)
against rtl/regs.sv's decode, read with regular expressions over its `case (addr)` blocks: an address
in the write case is RW, else RO; W1 bits are the `we && (addr == ..) && wdata[b]` pulse lines; the
read case (and its default range, TRIM[s] at 0x20+s) gives each read as a concatenation of constants,
regs.sv registers (their synchronous reset values) and inputs. For each address: listed in the table
and decoded by regs.sv (both ways); the access (RO, RW, RW/W1); W1 bits and the written field ([h:l]
or each of its bits) named in the fields; a 32-bit read; the table's reset against the read's bits
from constants and regs.sv registers. Reset checked whole: ID, CTRL, 0x03-0x0F, CDR_KP, CDR_KI,
LOCK_WORDS, TRIM[s], "others". In part: RESULT (its trim-code field, 32, and zero bits); DOFF (zero
bits, and [5:0] against doff_wv, the register a DOFF write loads: the read is seq's doff, whose reset
regs.sv does not set). Only their zero bits, the rest being inputs from seq, prbs_chk or cdr: STATUS,
TRAINED_RUN, ERR_WORDS, ERR_BITS, WORDS, TRAIN_WORDS, FREQ; not at all: CODES (reset "-"). A missing
heading or table fails; planted() shows altered copies fail. Ends with "N passed, M failed"."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import datasheet  # noqa: E402

from checks import check, finish  # noqa: E402

HEADING = "### Register map"
CONST = re.compile(r"(\d+)'s?([dhb])([0-9a-fA-F_]+)$")


def table_lines(text):
    """The first table under HEADING (before the next heading), as its lines; None if there is none."""
    m = re.search(rf"^{re.escape(HEADING)}\n(?:[^#|\n].*\n|\n)*((?:\|.*(?:\n|$))+)", text, re.M)
    return m[1].splitlines() if m and len(m[1].splitlines()) >= 3 else None


def table(text):
    """{address or "others": (name, access, reset or None, fields)}, or None without the table."""
    lines = table_lines(text)
    if lines is None or datasheet.cells(lines[0]) != ["addr", "name", "access", "reset", "fields"]:
        return None
    rows = {}
    for line in lines[2:]:
        addr, name, acc, reset, fields = (datasheet.cells(line) + [""] * 5)[:5]
        row = (name, acc, None if reset == "-" else int(reset.replace("_", ""), 0), fields)
        m = re.fullmatch(r"(0x[0-9A-Fa-f]+)\+s", addr)
        s = re.search(r"s = (\d+)\.\.(\d+)", fields)
        if m and s:
            rows.update({int(m[1], 16) + k: row for k in range(int(s[1]), int(s[2]) + 1)})
        else:
            rows[addr if addr == "others" else int(addr, 16)] = row
    return rows


def const(tok):
    """(width, value) of a constant ('0: no width), else (None, None)."""
    if m := CONST.match(tok):
        return int(m[1]), int(m[3].replace("_", ""), {"d": 10, "h": 16, "b": 2}[m[2]])
    return None, 0 if tok == "'0" else None


def rtl(text):
    """regs.sv's decode: widths, resets, slot resets, writes {a: (reg, h, l)}, w1 {a: [bits]}, reads, default."""
    width = {n.strip(): int(h) - int(l) + 1 if h else 1
             for h, l, names in re.findall(r"^\s*(?:input|output)?\s*logic(?:\s+signed)?\s*(?:\[(\d+):(\d+)\])?"
                                           r"\s*([\w\s,]+?)[,;]?\s*(?://.*)?$", text, re.M)
             for n in names.split(",") if n.strip()}
    rst = re.search(r"if \(!srst_n\) begin(.*?)end else begin", text, re.S)[1]
    reset = {n: const(v.strip())[1] for n, v in re.findall(r"^\s*(\w+)\s*<=\s*([^;]+);", rst, re.M)}
    slot = {n: const(v.strip())[1] for n, v in re.findall(r"(\w+)\[[^\]]*\+:\s*\d+\]\s*<=\s*([^;]+);", rst)}
    writes, reads, w1 = {}, {}, {}
    for b in re.findall(r"case \(addr\)(.*?)endcase", text, re.S):
        for a, reg, h, l in re.findall(r"6'h(\w+):\s*(\w+)\s*<=\s*wdata\[(\d+):(\d+)\];", b):
            writes[int(a, 16)] = (reg, int(h), int(l))
        for a, e in re.findall(r"6'h(\w+):\s*rdata\s*=\s*(.+?);", b):
            reads[int(a, 16)] = e
        for h, l, v, e in re.findall(r"default:\s*if \(addr\[(\d+):(\d+)\] == \d+'b([01]+)\)\s*rdata\s*=\s*(.+?);", b):
            h, l = int(h), int(l)
            reads.update({a: e for a in range(64) if (a >> l) & ((1 << (h - l + 1)) - 1) == int(v, 2)})
    for n, a, bit in re.findall(r"(\w+)\s*<=\s*we && \(addr == 6'h(\w+)\) && wdata\[(\d+)\];", text):
        w1.setdefault(int(a, 16), []).append(int(bit))
    default = const(re.search(r"always_comb begin\s*rdata = ([^;]+);", text)[1].strip())[1]
    return dict(width=width, reset=reset, slot=slot, writes=writes, w1=w1, reads=reads, default=default)


def item(tok, r):
    """(width, value or None) of one item of a read's concatenation."""
    tok = tok.strip()
    if m := re.fullmatch(r"\{(\d+)\{(.+)\}\}", tok):
        return int(m[1]) * item(m[2], r)[0], None
    if (c := const(tok))[0] is not None:
        return c
    if m := re.fullmatch(r"(\w+)\[.*\+:\s*(\d+)\]", tok):
        return int(m[2]), r["slot"].get(m[1])
    m = re.fullmatch(r"(\w+)(?:\[(\d+)(?::(\d+))?\])?", tok)
    h, l = (int(m[2]), int(m[3] or m[2])) if m[2] else (r["width"][m[1]] - 1, 0)
    v = r["reset"].get(m[1])
    return h - l + 1, None if v is None else (v >> l) & ((1 << (h - l + 1)) - 1)


def read_bits(expr, r):
    """(total width, mask of known bits, their value) of a read expression."""
    toks = re.split(r",(?![^{}]*\})", expr[1:-1]) if expr.startswith("{") and expr.endswith("}") else [expr]
    pos, mask, val = 0, 0, 0
    for tok in reversed(toks):
        w, v = item(tok, r)
        if v is not None:
            mask |= ((1 << w) - 1) << pos
            val |= (v & ((1 << w) - 1)) << pos
        pos += w
    return pos, mask, val


def compare(doc_text, rtl_text):
    """[(name, ok, detail)]: the table against regs.sv's decode."""
    try:
        rows = table(doc_text)
    except ValueError as err:
        return [("the table's addr and reset cells parse", False, f"({err})")]
    if rows is None:
        return [(f"the manual has a table under {HEADING!r} (addr | name | access | reset | fields)", False, "")]
    r, out = rtl(rtl_text), []
    for a in sorted(set(r["reads"]) | {k for k in rows if k != "others"} | set(r["writes"]) | set(r["w1"])):
        at = f"0x{a:02X}"
        out.append((f"{at} in the table and decoded by regs.sv", a in rows and a in r["reads"],
                    f"(table: {a in rows}, regs.sv: {a in r['reads']})"))
        if a not in rows or a not in r["reads"]:
            continue
        name, acc, reset, fields = rows[a]
        want = "/".join(x for x in ("RW" if a in r["writes"] else "", "W1" if a in r["w1"] else "") if x) or "RO"
        out.append((f"{at} {name} access", acc == want, f"(table {acc}, regs.sv {want})"))
        if a in r["w1"]:
            w1 = r["w1"][a]
            out.append((f"{at} {name} W1 bits {w1} in the fields", all(f"[{b}]" in fields for b in w1), ""))
        width, mask, val = read_bits(r["reads"][a], r)
        out.append((f"{at} {name} read is 32 bits", width == 32, f"({width})"))
        if a in r["writes"]:
            reg, h, l = r["writes"][a]
            named = f"[{h}:{l}]" in fields or all(f"[{i}]" in fields for i in range(l, h + 1))
            out.append((f"{at} {name} written field [{h}:{l}] in the fields", named, ""))
            fm = ((1 << (h - l + 1)) - 1) << l
            if not re.search(rf"\b{reg}\b", r["reads"][a]) and r["reset"].get(reg) is not None and not mask & fm:
                mask, val = mask | fm, val | ((r["reset"][reg] << l) & fm)      # DOFF: doff_wv's reset
        if reset is not None:
            out.append((f"{at} {name} reset", reset & mask == val,
                        f"(table 0x{reset:08X}, regs.sv 0x{val:08X} on bits 0x{mask:08X})"))
    if "others" in rows:
        out.append(("others: RO, reset as rdata's default", rows["others"][1] == "RO"
                    and rows["others"][2] == r["default"], f"(table {rows['others'][1:3]}, regs.sv {r['default']})"))
    return out


def planted(doc, src):
    """Deliberate changes to in-memory copies: each must fail the check it aims at, which the copies pass."""
    cases = [("KP's reset altered (512 -> 513)", "0x17 CDR_KP reset",
              doc.replace("| CDR_KP | RW | 512 |", "| CDR_KP | RW | 513 |"), src),
             ("CTRL's access RW/W1 -> RW", "0x02 CTRL access", doc.replace("| CTRL | RW/W1 |", "| CTRL | RW |"), src),
             ("the FREQ row removed", "0x1B in the table", re.sub(r"^\| 0x1B \|.*\n", "", doc, flags=re.M), src),
             ("the heading renamed", "the manual has a table", doc.replace(HEADING, "### Registers map"), src),
             ("regs.sv's write of CDR_KI removed", "0x18 CDR_KI access", doc,
              re.sub(r"^\s*6'h18: ki .*\n", "", src, flags=re.M))]
    base = [n for n, ok, _ in compare(doc, src) if not ok and n.startswith(tuple(c[1] for c in cases))]
    for what, target, d, s in cases:
        hit = [n for n, ok, _ in compare(d, s) if not ok]
        check(f"planted: {what} fails", (d, s) != (doc, src) and not base and any(n.startswith(target) for n in hit),
              f"(failing: {hit})")


if __name__ == "__main__":
    doc_text = (ROOT / "docs" / "reference.md").read_text()
    rtl_text = (ROOT / "rtl" / "regs.sv").read_text()
    for name, ok, detail in compare(doc_text, rtl_text):
        check(name, ok, detail)
    try:
        check("bench/datasheet.py reads the same table", datasheet.register_map().splitlines() == table_lines(doc_text))
    except datasheet.Missing as err:
        check("bench/datasheet.py reads the same table", False, f"({err})")
    planted(doc_text, rtl_text)
    finish()
