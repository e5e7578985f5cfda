#!/usr/bin/env python3
"""    python3 bench/regmap.py [rtl/regs.sv]       prints the register map (markdown)

The map is read from the code: the read multiplexer (`case (addr)`), the writes
(`we && addr == ...`), the reset branch and the declarations' widths. The names and words come
from the file's header table, whose addresses and access must agree with the code.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class RegmapError(Exception):
    pass


HEAD = re.compile(r"^//\s+0x([0-9a-fA-F]+)\s+(\w+)\s+(r, w1c|rw|r|w)\s+(.*)$")
HEAD_MORE = re.compile(r"^//\s{20,}(\S.*)$")
DECL = re.compile(r"\b(?:input|output)?\s*logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+(?:\s*,\s*\w+)*)\s*[;,)]")
CONST = re.compile(r"^(\d+)'([dbh])([0-9a-fA-F_]+)$")
WRITE = re.compile(r"if \(we && addr == 4'h([0-9a-fA-F]+)\)\s*(\w+)(\[[^\]]*\])?\s*<=\s*wdata\[([^\]]+)\]")
PULSE = re.compile(r"(\w+)\s*<=\s*we && addr == 4'h([0-9a-fA-F]+) && wdata\[(\d+)\]\s*;")
CLEAR = re.compile(r"(\w+)\s*<=\s*(\w+)\s*\|\s*\(\1\s*&\s*~\(we && addr == 4'h([0-9a-fA-F]+) && wdata\[(\d+)\]\)\)")


def const(text):
    """Value of a sized constant (7'd64, 1'b0, 8'hff) or of '0; None if it is not one."""
    text = text.strip()
    if text in ("'0", "'1"):
        return int(text[1])
    m = CONST.match(text)
    if not m:
        return None
    return int(m.group(3).replace("_", ""), {"d": 10, "b": 2, "h": 16}[m.group(2)])


def split_top(expr):
    """The elements of a concatenation {a, b, c}, or [expr] if it is not one."""
    expr = expr.strip()
    if not (expr.startswith("{") and expr.endswith("}")):
        return [expr]
    out, depth, cur = [], 0, ""
    for ch in expr[1:-1]:
        if ch in "{[(":
            depth += 1
        elif ch in "}])":
            depth -= 1
        if ch == "," and depth == 0:
            out.append(cur.strip())
            cur = ""
        else:
            cur += ch
    out.append(cur.strip())
    return out


def width(elem, widths):
    m = CONST.match(elem)
    if m:
        return int(m.group(1))
    m = re.match(r"^(\w+)\[(.+)\]$", elem)
    if m:
        sel = m.group(2)
        if "+:" in sel:
            return int(sel.split("+:")[1])
        if ":" in sel:
            a, b = sel.split(":")
            return int(a) - int(b) + 1
        return 1
    if elem in widths:
        return widths[elem]
    raise RegmapError(f"no width known for {elem!r}")


def parse(text):
    """The registers of a register block's source, each a dict: addr, name, access, fields
    [(msb, lsb, signal)], writes {bit range: (signal, kind)}, resets {signal: value}, about."""
    # the header table
    head, last = {}, None
    for line in text.splitlines():
        if not line.startswith("//"):
            if head:
                break
            continue
        m = HEAD.match(line)
        if m:
            last = int(m.group(1), 16)
            if last in head:
                raise RegmapError(f"header lists 0x{last:x} twice")
            head[last] = {"name": m.group(2), "access": m.group(3), "about": m.group(4).strip()}
        elif last is not None and HEAD_MORE.match(line) and "others" not in line:
            head[last]["about"] += " " + HEAD_MORE.match(line).group(1).strip()
        else:
            last = None
    if not head:
        raise RegmapError("no header table of registers (//   0xN  NAME  access  bits)")

    code = re.sub(r"//[^\n]*", "", text)
    code = re.sub(r"/\*.*?\*/", "", code, flags=re.S)
    widths = {}
    for m in DECL.finditer(code):
        w = int(m.group(1)) - int(m.group(2)) + 1 if m.group(1) else 1
        for n in m.group(3).split(","):
            widths[n.strip()] = w
    assigns = {m.group(1): m.group(2) for m in re.finditer(r"assign\s+(\w+)\s*=\s*([^;]+);", code)}

    # the read multiplexer
    m = re.search(r"case\s*\(addr\)(.*?)endcase", code, re.S)
    if not m:
        raise RegmapError("no read multiplexer (case (addr) ... endcase)")
    reads = {}
    for item in re.finditer(r"(4'h[0-9a-fA-F]+|default)\s*:\s*rdata\s*=\s*([^;]+);", m.group(1)):
        if item.group(1) == "default":
            continue
        reads[const(item.group(1))] = item.group(2).strip()
    if not reads:
        raise RegmapError("the read multiplexer has no register")

    # writes, write pulses and write-1-to-clear bits
    writes = {}
    for w in WRITE.finditer(code):
        writes.setdefault(int(w.group(1), 16), []).append((f"[{w.group(4)}]", w.group(2), "write"))
    for w in PULSE.finditer(code):
        writes.setdefault(int(w.group(2), 16), []).append((f"[{w.group(3)}]", w.group(1), "pulse"))
    for w in CLEAR.finditer(code):
        writes.setdefault(int(w.group(3), 16), []).append((f"[{w.group(4)}]", w.group(1), "clear"))

    # reset values
    resets = {}
    r = re.search(r"if\s*\(!rst_n\)\s*begin(.*?)end\s+else", code, re.S)
    if r:
        for a in re.finditer(r"(\w+)\s*<=\s*([^;]+);", r.group(1)):
            v = const(a.group(2))
            resets[a.group(1)] = v if v is not None else a.group(2).strip()

    if set(head) != set(reads):
        raise RegmapError(f"header addresses {sorted(head)} differ from the code's {sorted(reads)}")
    regs = []
    for addr in sorted(reads):
        expr = reads[addr]
        # a signal defined by a concatenation is listed bit by bit
        elems = [x for e in split_top(expr)
                 for x in (split_top(assigns[e]) if assigns.get(e, "").strip().startswith("{") else [e])]
        fields, msb = [], sum(width(e, widths) for e in elems) - 1
        for e in elems:
            n = width(e, widths)
            fields.append((msb, msb - n + 1, "0" if const(e) == 0 else e))
            msb -= n
        if msb != -1:
            raise RegmapError(f"0x{addr:x}: fields do not add up")
        kinds = {k for _, _, k in writes.get(addr, [])}
        if kinds & {"write", "pulse"}:
            access = "rw"
        elif "clear" in kinds:
            access = "r, w1c"
        else:
            access = "r"
        h = head[addr]
        if h["access"] != access:
            raise RegmapError(f"0x{addr:x} {h['name']}: header says {h['access']!r}, the code makes it {access!r}")
        regs.append({"addr": addr, "name": h["name"], "access": access, "fields": fields,
                     "writes": writes.get(addr, []), "about": h["about"],
                     "resets": {s: resets[s] for *_, s in fields if s in resets}
                     | {s: resets[s] for _, s, _ in writes.get(addr, []) if s in resets}})
    return regs


def localparam_list(text, name):
    """The elements of a localparam concatenation of sized constants, MSB first."""
    m = re.search(rf"localparam\s+logic\s*\[\d+:\d+\]\s*{name}\s*=\s*(\{{[^;]*\}});", text, re.S)
    if not m:
        return None
    vals = [const(e) for e in split_top(re.sub(r"//[^\n]*", "", m.group(1)))]
    if None in vals:
        raise RegmapError(f"{name}: not a list of constants")
    return vals


def bits(msb, lsb):
    return f"[{msb}]" if msb == lsb else f"[{msb}:{lsb}]"


def markdown(regs):
    lines = ["| addr | name | access | read bits (from the code) | written bits | reset | what |",
             "|---|---|---|---|---|---|---|"]
    for r in regs:
        read = " ".join(f"{bits(a, b)} {s}" for a, b, s in r["fields"] if s != "0") or "–"
        wr = " ".join(f"{rng} {s}" + {"write": "", "pulse": " (pulse)", "clear": " (1 clears)"}[k]
                      for rng, s, k in r["writes"]) or "–"
        rst = ", ".join(f"{s} = {v}" for s, v in r["resets"].items()) or "–"
        lines.append(f"| 0x{r['addr']:x} | {r['name']} | {r['access']} | {read} | {wr} | {rst} | {r['about']} |")
    return "\n".join(lines)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "rtl/regs.sv")
    print(markdown(parse(open(path).read())))


if __name__ == "__main__":
    main()
