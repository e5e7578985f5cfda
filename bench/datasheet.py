#!/usr/bin/env python3
"""    python3 bench/datasheet.py [build/signoff] [doc]      writes doc/datasheet.md and doc/porting.md

Every figure is read from the sign-off run in build/signoff (thulc8/report.json, its spec/ table,
values and the benches' command.log) and from the stamp that `make test` writes beside it
(build/signoff/run.txt); the run is named by that stamp or nothing is written.
"""
import csv
import datetime
import glob
import hashlib
import json
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import regmap  # noqa: E402
import results_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "slow", "fast"]
STAMP_KEYS = ["commit", "tree", "start", "end", "command", "status", "report"]
TIME = "%Y-%m-%d %H:%M UTC"
GENERATOR = "`bench/datasheet.py` (`make datasheet`)"
VERDICTS = {"PASS": " (every check passed)", "OPEN": " (every failing item is on the pending list)",
            "FAIL": " (items failed that are not on the pending list)"}


class DatasheetError(Exception):
    pass


# ---- the run

def read_stamp(path):
    """The stamp of a sign-off run: commit, tree (clean or dirty), start, end, command, status
    and report (the sha256 of thulc8/report.json)."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path}: no stamp, so the run can't be named: run `make test` "
                             "(it writes the stamp beside its run)")
    out = {}
    for n, line in enumerate(open(path).read().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, sep, val = line.partition(":")
        if not sep or key.strip() not in STAMP_KEYS:
            raise DatasheetError(f"{path}:{n}: not a stamp line: {line!r}")
        out[key.strip()] = val.strip()
    missing = [k for k in STAMP_KEYS if not out.get(k)]
    if missing:
        raise DatasheetError(f"{path}: the stamp has no {', '.join(missing)}")
    if not re.fullmatch(r"[0-9a-f]{7,40}", out["commit"]):
        raise DatasheetError(f"{path}: commit {out['commit']!r} is not a commit")
    if out["tree"] not in ("clean", "dirty"):
        raise DatasheetError(f"{path}: tree {out['tree']!r} is neither clean nor dirty")
    for k in ("start", "end"):
        try:
            out[k + "_t"] = datetime.datetime.strptime(out[k], TIME)
        except ValueError:
            raise DatasheetError(f"{path}: {k} {out[k]!r} is not {TIME}") from None
    if out["end_t"] < out["start_t"]:
        raise DatasheetError(f"{path}: the run ends before it starts")
    return out


def run_name(stamp):
    s, e = stamp["start_t"], stamp["end_t"]
    when = f"{s:%d %b %Y}, {s:%H:%M}-{e:%H:%M} UTC" if s.date() == e.date() else \
        f"{s:%d %b %Y %H:%M} to {e:%d %b %Y %H:%M} UTC"
    tree = "" if stamp["tree"] == "clean" else ", with uncommitted changes"
    return f"the run of `{stamp['command']}` at commit {stamp['commit']}{tree} ({when})"


def read_report(run, stamp):
    path = os.path.join(run, "report.json")
    if not os.path.exists(path):
        raise DatasheetError(f"{path}: no sign-off report: run `make test`")
    raw = open(path, "rb").read()
    if hashlib.sha256(raw).hexdigest() != stamp["report"]:
        raise DatasheetError(f"{path}: not the report that the stamp names (another run wrote it)")
    try:
        rep = json.loads(raw)
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{path}: {e}") from None
    for k in ("verdict", "figures", "checks", "inputs"):
        if k not in rep:
            raise DatasheetError(f"{path}: no {k}")
    return rep


def read_values(run):
    """spec/values.csv: {row: {where: (value, unit, netlist)}}; any line that does not read fails."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.exists(path):
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as f:
        rd = csv.reader(f)
        if next(rd, None) != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: not signoff's header row,where,value,unit,netlist")
        out = {}
        for n, rec in enumerate(rd, 2):
            if len(rec) != 5 or not rec[0] or not rec[1]:
                raise DatasheetError(f"{path}:{n}: {rec!r}")
            try:
                v = float(rec[2])
            except ValueError:
                raise DatasheetError(f"{path}:{n}: value {rec[2]!r} is not a number") from None
            out.setdefault(rec[0], {})[rec[1]] = (v, rec[3], rec[4])
    if not out:
        raise DatasheetError(f"{path}: no values")
    return out


def read_logs(run):
    """Every figure the benches printed: {bench: {run folder: {figure: value}}} from
    spec/BENCH/CORNER/command.log (the last value of a figure printed twice)."""
    out = {}
    for path in sorted(glob.glob(os.path.join(run, "spec", "*", "*", "command.log"))):
        bench, where = path.split(os.sep)[-3:-1]
        figs = out.setdefault(bench, {}).setdefault(where, {})
        for n, line in enumerate(open(path).read().splitlines(), 1):
            m = re.fullmatch(r"(\w+) = (.*)", line)
            if not m:
                continue        # the benches' own words
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                raise DatasheetError(f"{path}:{n}: {m.group(1)} = {m.group(2)!r} is not a number") from None
    return out


def fig(logs, bench, name, corner="tt"):
    return logs.get(bench, {}).get(corner, {}).get(name)


def corners(logs, bench, name, fmt="{:.4g}"):
    """A figure at tt / slow / fast as table cells."""
    return [("–" if v is None else fmt.format(v)) for v in (fig(logs, bench, name, c) for c in CORNERS)]


# ---- sources beside the run

def read_text(rel):
    path = os.path.join(ROOT, rel)
    if not os.path.exists(path):
        raise DatasheetError(f"{rel}: missing")
    return open(path).read()


def block_diagram():
    m = re.search(r"^## Block diagram\s*\n+```\n(.*?)\n```", read_text("README.md"), re.S | re.M)
    if not m:
        raise DatasheetError("README.md: no block diagram")
    return m.group(1)


def subckts():
    """{cell: [pins]} of every hand-written level (spice/*.sp) and leaf symbol (xschem/*.sym),
    with {cell: {pin: dir}} for the symbols."""
    pins, dirs = {}, {}
    for path in sorted(glob.glob(os.path.join(ROOT, "spice", "*.sp"))):
        text = re.sub(r"\n\+", " ", open(path).read())
        for m in re.finditer(r"^\.subckt\s+(\w+)\s+([^\n]*)", text, re.M):
            pins[m.group(1)] = [p for p in m.group(2).split() if "=" not in p]
    for path in sorted(glob.glob(os.path.join(ROOT, "xschem", "*.sym"))):
        cell = os.path.basename(path)[:-4]
        found = re.findall(r"^B 5 [^{]*\{name=(\S+) dir=(\w+)", open(path).read(), re.M)
        pins[cell] = [p for p, _ in found]
        dirs[cell] = dict(found)
    return pins, dirs


def instances(cell, pins):
    """[(instance, cell, [nets])] of a hand-written subcircuit."""
    for path in sorted(glob.glob(os.path.join(ROOT, "spice", "*.sp"))):
        text = re.sub(r"\n\+", " ", open(path).read())
        m = re.search(rf"^\.subckt\s+{cell}\s[^\n]*\n(.*?)^\.ends", text, re.M | re.S)
        if m:
            out = []
            for line in m.group(1).splitlines():
                if line[:1].lower() == "x":
                    w = [t for t in line.split() if "=" not in t]
                    if w[-1] in pins:
                        out.append((w[0], w[-1], w[1:-1]))
            return out
    raise DatasheetError(f"spice/: no .subckt {cell}")


def pin_dir(cell, pin, pins, dirs, seen=()):
    """in, out or inout of a pin: the symbol's, or for a hand-written level the pins it reaches."""
    if cell in dirs:
        return dirs[cell].get(pin, "inout")
    if cell.startswith("coil_") or cell in seen:
        return "inout"
    got = set()
    for _, sub, nets in instances(cell, pins):
        for p, n in zip(pins[sub], nets):
            if n == pin:
                got.add(pin_dir(sub, p, pins, dirs, seen + (cell,)))
    if "out" in got:
        return "out"
    return "in" if got == {"in"} else "inout"


# the top level's ports: use and level; a port not listed here fails
PORTS = [
    (r"ref", "reference clock, 245 to 255 MHz, CMOS 0 / 1.2 V from outside"),
    (r"vdda", "supply, 1.2 V ±5 %, shared with a noisy digital block"),
    (r"vss", "ground"),
    (r"b[0-6]", "bank code from the logic, 0 / vdda levels (re-buffered on vddv); 1 switches a unit in, code 127 is the lowest band"),
    (r"t[0-4]", "tail-bank code from the logic, 0 / vdda levels; 1 adds capacitance"),
    (r"en_bias", "bias on, from the logic, 0 / vdda levels"),
    (r"fast", "vrefs' start-up bypass of its filter, from the logic, 0 / vdda levels"),
    (r"byp", "the VCO's gate-bias bypass, closed (high, vdda level) from start-up until the search"),
    (r"en_ldo_v|en_ldo_d", "regulator on, from the logic, 0 / vdda levels"),
    (r"en_cp", "both pumps on, from the logic, 0 / vdda levels"),
    (r"hold_vi", "ties vi to vmid, from the logic, 0 / vdda levels"),
    (r"clk", "the logic's clock, ref / 2, from vdda (refbuf_a and a TSPC /2), never gated"),
    (r"tap|phase_ok|vi_lo|vi_hi", "status to the logic through lvl_up: vdda levels, low while vddd is off"),
    (r"pgood_v|pgood_d", "regulator good, to the logic, vdda levels"),
    (r"refs_ready", "references settled, to the logic, vdda levels"),
    (r"sin", "the sampling switches' input (0.2 to 0.4 V in the benches)"),
    (r"shold", "the hold node of one sampling switch"),
]

# a figure of the run that shows a port's level or rate
PORT_FIGS = {"clk": [("blocks", "cs_clk_mhz", "MHz"), ("blocks", "dr1_clk_swing_v", "V swing")],
             "tap": [("blocks", "div_tap_mhz", "MHz"), ("blocks", "lvl_up_hi_v", "V high")],
             "pgood_v": [("blocks", "ldo_pgood_v", "V high")],
             "refs_ready": [("blocks", "vrefs_ready_v", "V high")],
             "vdda": [("loop", "power_mw", "mW, whole loop locked")]}


def top_ports(logs):
    pins, dirs = subckts()
    if "thulc8" not in pins:
        raise DatasheetError("spice/thulc8.sp: no .subckt thulc8")
    insts = instances("thulc8", pins)
    lines = ["| port | direction | level and use | connects to | measured at tt (this run) |", "|---|---|---|---|---|"]
    for p in pins["thulc8"]:
        words = [w for rx, w in PORTS if re.fullmatch(rx, p)]
        if not words:
            raise DatasheetError(f"spice/thulc8.sp: port {p} has no description in bench/datasheet.py")
        to, ds = {}, set()
        for inst, cell, nets in insts:
            for pin, n in zip(pins[cell], nets):
                if n == p:
                    to[f"{cell}.{pin}"] = to.get(f"{cell}.{pin}", 0) + 1
                    ds.add(pin_dir(cell, pin, pins, dirs))
        to = [k if n == 1 else f"{k} (x{n})" for k, n in to.items()]
        d = "output" if "out" in ds else "input" if ds == {"in"} else "inout"
        meas = "; ".join(f"{v:.4g} {u}" for b, f, u in PORT_FIGS.get(p, []) if (v := fig(logs, b, f)) is not None)
        lines.append(f"| {p} | {d} | {words[0]} | {', '.join(to)} | {meas or '–'} |")
    return pins["thulc8"], "\n".join(lines)


def logic_ports(top):
    text = read_text("rtl/thulc8_logic.sv")
    m = re.search(r"module\s+thulc8_logic\s*\((.*?)\);", text, re.S)
    if not m:
        raise DatasheetError("rtl/thulc8_logic.sv: no module thulc8_logic")
    lines = ["| port | direction | width | note (from the source) | at the transistor top level |", "|---|---|---|---|---|"]
    for line in m.group(1).splitlines():
        p = re.match(r"\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+),?\s*(?://\s*(.*))?$", line)
        if not p:
            continue
        w = int(p.group(2)) - int(p.group(3)) + 1 if p.group(2) else 1
        name = p.group(4)
        alias = {"bank": "b", "tail": "t"}.get(name)
        if alias:
            there = all(f"{alias}{i}" in top for i in range(w)) and f"{alias}{w-1}..{alias}0"
        else:
            there = name in top and name
        lines.append(f"| {name} | {p.group(1)} | {w} | {p.group(5) or ''} | {there or 'no port'} |")
    return "\n".join(lines)


def sequence():
    text = read_text("rtl/seq.sv")
    m = re.search(r"^// seq:[^\n]*\n//\n((?://   [^\n]*\n)+)", text, re.M)
    if not m:
        raise DatasheetError("rtl/seq.sv: no state order in its header")
    order = "\n".join(re.sub(r"^//   ", "", ln) for ln in m.group(1).splitlines())
    params = re.findall(r"parameter int (\w+)\s*=\s*(\d+),?\s*//\s*([^\n]*)", text)
    if not params:
        raise DatasheetError("rtl/seq.sv: no parameters")
    return order, params


def plots():
    out = []
    makers = [(r"layout_(\w+)\.png", "`make layout-png` (KLayout) from the drawn cell's GDS"),
              (r"vco_tuning_(\w+)\.png", "`bench/plot_vco.py` from a run of bench/vco.py"),
              (r"vco_pn_(\w+)\.png", "`bench/plot_vco.py --pn` from a run of `bench/vco.py --noise`"),
              (r"pn_by_source_(\w+)\.png", "`python3 -m model.plot` (the loop model)"),
              (r"lock_(\w+)\.png", "`bench/plot_lock.py` from the loop bench's settling run")]
    for path in sorted(glob.glob(os.path.join(ROOT, "doc", "*.png")) + glob.glob(os.path.join(ROOT, "doc", "plots", "*.png"))):
        rel = os.path.relpath(path, os.path.join(ROOT, "doc"))
        what = next((w for rx, w in makers if re.fullmatch(rx, os.path.basename(path))), "not known")
        try:
            last = subprocess.run(["git", "log", "-1", "--format=%h, %cd", "--date=format:%d %b %Y", "--", path],
                                  cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError):
            last = ""
        out.append((rel, what, last or "not committed"))
    return out


def pending_rows():
    """signoff/pending as [(section, key, reason)]."""
    out, section, more = [], "", False
    for n, line in enumerate(read_text("signoff/pending").splitlines(), 1):
        if line.startswith("# ----"):
            section, more = line[6:].strip(), True
            continue
        if more and line.startswith("# "):
            section += " " + line[2:].strip()
            continue
        more = False
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise DatasheetError(f"signoff/pending:{n}: {key} has no reason")
        out.append((section, key, reason.strip()))
    return out


# ---- the datasheet

def datasheet(signoff_dir):
    stamp = read_stamp(os.path.join(signoff_dir, "run.txt"))
    run = os.path.join(signoff_dir, "thulc8")
    rep = read_report(run, stamp)
    values = read_values(run)
    logs = read_logs(run)
    name = run_name(stamp)
    rows = results_table.rows(run, "thulc8")
    missing = [r["name"] for r in rows if r["status"] != "pending" and r["name"] not in values
               and r["figure"].split(".")[0] not in logs]
    if missing:
        raise DatasheetError(f"{run}: rows {missing} have neither values nor logs")
    extracted = sorted(re.match(r"build/extracted/(\w+)\.merged\.spice", k).group(1)
                       for k in rep["inputs"] if re.match(r"build/extracted/\w+\.merged\.spice", k))
    spec_items = rep["checks"].get("spec", {}).get("items", [])
    notes = rep["checks"].get("spec", {}).get("notes", [])
    L = []
    w = L.append
    w(f"Generated by {GENERATOR} from {name}; do not edit by hand.")
    w("")
    w("# thulc8 datasheet")
    w("")
    w("thulc8 is an 8 GHz integer-N dual-path charge-pump PLL on IHP SG13G2 (1.2 V CMOS): the "
      "sampling clock of a data converter on a chip whose 1.2 V supply (±5 %) is shared with a large, "
      "noisy digital block, from -40 to 125 °C. A 245 to 255 MHz reference and a fixed N of 32 give "
      "7.84 to 8.16 GHz. The oscillator ports an area-efficient LC VCO (NMOS cross-coupled pair, 7-bit "
      "switched-capacitor bank, separate proportional and integral varactors, a tail coil tuned by its "
      "own 5-bit bank); a tri-state TSPC detector drives a proportional pump into R_p to vmid and an "
      "integral pump onto a MIM capacitor; two regulators give the VCO and the dividers 1.0 V; the "
      "logic (sequencer, band search, lock detection, registers) runs from ref / 2 on vdda. What "
      "changed from the paper is in the [porting note](porting.md).")
    w("")
    w("## Block diagram")
    w("")
    w("```")
    w(block_diagram())
    w("```")
    w("")
    w("## The run")
    w("")
    where = os.path.relpath(os.path.abspath(signoff_dir), ROOT)
    w(f"Every figure below is read from {name}, as signoff left it, here read from {where}/thulc8 "
      f"(its report, spec/values.csv and each bench's command.log); the stamp {where}/run.txt "
      f"names it, and the report's checksum matches the stamp. signoff's verdict on the whole design: "
      f"**{rep['verdict']}**{VERDICTS.get(rep['verdict'], '')}. "
      f"Exit status of the run's sign-off: {stamp['status']}.")
    w("")
    w("Where each figure comes from, in the column `from`:")
    w("")
    w(f"- **extracted layout**: the drawn VCO core, {', '.join(extracted) or 'no cell'}, is simulated "
      "from its extracted netlist (capacitance only) in every bench of this run (the report lists "
      "these extracted netlists among its inputs); every other cell is its schematic with wire loads. "
      "A row marked \"schematics, VCO core extracted\" comes from such a transistor bench. signoff's "
      "own table (spec/table.md) words every row \"on the schematic\"; its report's notes list the "
      "cells other than these four as simulated from the SPICE netlist, with no layout extracted.")
    w("- **model**: rows marked \"model of the ...\" come from the loop model (bandwidth, peaking, "
      "random and supply-induced jitter), whose parameters the same bench measured on those cells.")
    w("- **RTL**: the logic's bench (Icarus) with real-number models of the VCO, pumps and divider.")
    w("")
    vco_run = os.path.join(signoff_dir, "thulc8_vco")
    w("## Results at every corner")
    w("")
    w("Corners: tt (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C), fast (ff, 1.26 V, -40 °C); "
      "– means the row names no such corner.")
    w("")
    w(results_table.markdown(run, name))
    w("")
    stretch = [m.groups() for m in (re.match(r"stretch row (\w+), (met|missed)[^:]*: (.*)", n) for n in notes) if m]
    if stretch:
        w("Stretch rows (gating nothing), signoff's words:")
        w("")
        for key, st, text in stretch:
            w(f"- {key}: {st}, {text}")
        w("")
    if os.path.exists(os.path.join(vco_run, "report.json")):
        vrep = json.load(open(os.path.join(vco_run, "report.json")))
        w(f"The drawn VCO core alone (signoff/thulc8_vco.toml: DRC, LVS, extraction and its own rows), "
          f"verdict **{vrep.get('verdict')}**:")
        w("")
        w(results_table.markdown(vco_run, name, "thulc8_vco"))
    else:
        w("The drawn VCO core's own configuration (thulc8_vco: DRC, LVS, its rows) is not beside this "
          "run (no thulc8_vco/report.json beside it), so its results are not shown here.")
    w("")

    # ports
    top, table = top_ports(logs)
    w("## Ports")
    w("")
    w("The transistor top level (the ports of `.subckt thulc8` in spice/thulc8.sp, in order; "
      "direction and connections read from the netlist and the cells' symbols; levels from the "
      "architecture's Supply domains and Blocks and ports):")
    w("")
    w(table)
    w("")
    w("The logic (the ports of `thulc8_logic` in rtl/thulc8_logic.sv), on clk = ref / 2 from vdda; "
      "its outputs reach the analog blocks at 0 / vdda levels:")
    w("")
    w(logic_ports(top))
    w("")

    # registers
    regs_text = read_text("rtl/regs.sv")
    regs = regmap.parse(regs_text)
    w("## Registers")
    w("")
    w("Read from rtl/regs.sv by `bench/regmap.py`: address, access and bits from the code, the words "
      "from its header. Port: addr[3:0], wdata[7:0], we, rdata[7:0] on clk; other addresses read 0.")
    w("")
    w(regmap.markdown(regs))
    w("")
    tail = regmap.localparam_list(regs_text, "TAIL_RESET")
    if tail:
        w("Tail table at reset (entry = the band's top 4 bits; value = tail code): "
          + ", ".join(f"{i}: {v}" for i, v in enumerate(reversed(tail))) + ".")
        w("")

    # start-up
    order, params = sequence()
    w("## Start-up sequence")
    w("")
    w("The order (rtl/seq.sv):")
    w("")
    w("```")
    w(order)
    w("```")
    w("")
    w("Its counts, in cycles of clk (8 ns at a 250 MHz reference):")
    w("")
    w("| parameter | cycles | time at 125 MHz | note (from the source) |")
    w("|---|---|---|---|")
    for p, v, note in params:
        t = f"{int(v) * 8e-3:.3g} us" if p.startswith(("N_", "T_")) else "–"
        w(f"| {p} | {v} | {t} | {note} |")
    w("")
    w("Times measured in this run: the transistor cold start (blocks bench, with the sequencer's "
      "times), from the sequencer's start; the cold-start lock of the logic with real-number models "
      "fitted at the corner.")
    w("")
    w("| step | tt | slow | fast | figure |")
    w("|---|---|---|---|---|")
    byrow = {r["figure"]: r for r in rows}
    specs = {r["figure"]: r for r in results_table.config("thulc8")[0]}
    for f in ["cs_vref_settle_us", "cs_vmid_settle_us", "cs_rails_settle_us", "cs_ready_seq_us",
              "cs_search_start_seq_us", "cs_search_margin_us"]:
        r = byrow.get("blocks." + f)
        if r:
            w(f"| {specs['blocks.' + f].get('about', f)} ({r['unit']}) | " + " | ".join(r["cells"]) + f" | blocks.{f} |")
    opens = []
    for c in CORNERS:
        a, b = fig(logs, "blocks", "cs_byp_open_us", c), fig(logs, "blocks", "cs_seq_start_us", c)
        opens.append("–" if a is None or b is None else f"{a - b:.4g}")
    w("| byp opens, from the sequencer's start (us) | " + " | ".join(opens)
      + " | blocks.cs_byp_open_us - blocks.cs_seq_start_us |")
    for ref in ("245", "250", "255"):
        w(f"| cold start to lock, reference {ref} MHz (us) | " + " | ".join(corners(logs, "blocks", f"lock_us_{ref}"))
          + f" | blocks.lock_us_{ref} |")
    w("| cold start to lock, worst (us) | " + " | ".join(corners(logs, "blocks", "lock_us")) + " | blocks.lock_us |")
    w("")

    # plots
    w("## Plots")
    w("")
    w("Drawn outside the sign-off run by the commands named; each line gives the commit that last "
      "changed the picture. Which run drew a plot is written in the plot's own title where it is, "
      "and is not recorded otherwise.")
    w("")
    for rel, what, last in plots():
        w(f"- [{rel}]({rel}): {what}; last changed at {last}")
    w("")

    # the logic's flow
    w("## The logic's area and power")
    w("")
    flow = logs.get("flow", {})
    area = [v for d in flow.values() for k, v in d.items() if k == "logic_area_um2"]
    power = [v for d in flow.values() for k, v in d.items() if k == "logic_power_uw"]
    w(f"- Area after the flow (flow.logic_area_um2): {f'{max(area):.5g} um2' if area else 'not in this run'}.")
    w(f"- Power after the flow (flow.logic_power_uw): {f'{max(power):.4g} uW' if power else 'not in this run'}.")
    cells = fig(logs, "logic", "logic_cells")
    if cells is not None:
        w(f"- The logic bench's Yosys synthesis (generic gates, no cell library) counts {cells:.0f} cells "
          "(logic.logic_cells); it gives no area or power.")
    w("")

    # unmet
    w("## Not met yet")
    w("")
    fails = [it for it in spec_items if it.get("status") == "fail"]
    w(f"Rows that this run missed or could not measure ({len(fails)}), in signoff's words, with the "
      "reason that the pending list gives:")
    w("")
    for it in fails:
        w(f"- **{it['name']}**: {it.get('text', '')}. Pending: {it.get('pending', 'not on the pending list')}")
    for key, st, text in stretch:
        if st == "missed":
            w(f"- {key} (stretch): {text}")
    other = [(k, c) for k, c in rep["checks"].items() if k != "spec" and c.get("status") == "fail"]
    for k, c in other:
        for it in c.get("items", []):
            if it.get("status") == "fail":
                w(f"- check {k}, {it.get('name')}: {it.get('text', '')}")
    w("")
    shown = {f"thulc8:spec:{it['name']}" for it in fails}
    rest = [(s, k, r) for s, k, r in pending_rows() if k not in shown]
    w(f"The other rows of signoff/pending ({len(rest)}), in the tree this datasheet was made in:")
    w("")
    section = None
    for s, k, r in rest:
        if s != section:
            if section is not None:
                w("")
            if s:
                w(f"*{s}*")
                w("")
            section = s
        w(f"- **{k}**: {r}")
    w("")
    return "\n".join(L), stamp, logs


# ---- the porting note

# the paper's figures, quoted from its text, with their sections
PAPER = {
    "coil_q": "16.5 at 8 GHz (II-A)",
    "coil_l": "557 pH at 8 GHz; three-turn spiral, 104 x 114 um (II-A)",
    "rp": "155 ohm, measured (II-C)",
    "gm": "32 mS, for 2.5 times start-up margin (II-C)",
    "unit": "9 fF, 7-bit binary (II-B)",
    "switch": "resistance inversely proportional to the capacitance (II-B); no width given",
    "tail": "tail coil 61 x 63 um, low Q for broad filtering, 5-bit switched-capacitor bank (II-D); "
            "the code's choice is not described",
    "pn": "-111.7 dBc/Hz at 1 MHz, -134.9 at 10 MHz at 8 GHz, measured; -116.6 and -137.5 post-layout (III)",
    "power": "2.7 mW at 8 GHz (abstract)",
}


def coil(name):
    """(L in nH, Q at f) of a coil pi model in spice/coils.sp: series L and R summed."""
    text = read_text("spice/coils.sp")
    m = re.search(rf"^\.subckt {name}\b[^\n]*\n(.*?)^\.ends", text, re.M | re.S)
    if not m:
        raise DatasheetError(f"spice/coils.sp: no {name}")
    units = {"n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}
    ls = [float(a) * units[b] for a, b in re.findall(r"^L\w+\s+\S+\s+\S+\s+([\d.]+)([npf]?)\s*$", m.group(1), re.M)]
    rs = [float(a) * units[b] for a, b in re.findall(r"^R\w+\s+\S+\s+\S+\s+([\d.]+)([npf]?)\s*$", m.group(1), re.M)]
    if not ls or not rs:
        raise DatasheetError(f"spice/coils.sp: {name} has no series L and R")
    return sum(ls), sum(rs)


def bank_devices(cell):
    """{name: {param: value}} of the kit devices of an xschem schematic."""
    out = {}
    for m in re.finditer(r"^C \{sg13g2_pr/(\w+)\.sym\}[^{]*\{name=(\w+) ([^}]*)\}", read_text(f"xschem/{cell}.sch"), re.M):
        kv = dict(re.findall(r"(\w+)=(\S+)", m.group(3)))
        kv["sym"] = m.group(1)
        out[m.group(2)] = kv
    return out


def fmt1(v):
    return "–" if v is None else f"{v:.1f}"


def um(v):
    return float(v.rstrip("u"))


def porting(stamp, logs):
    name = run_name(stamp)
    L = []
    w = L.append
    w(f"Generated by {GENERATOR} from {name}; do not edit by hand.")
    w("")
    w("# Porting note: the area-efficient LC VCO on IHP SG13G2")
    w("")
    w("The oscillator ports the area-efficient LC VCO paper (an 8 GHz LC VCO for an ultra-low-jitter "
      "PLL with a noise-filtering tail inductor; its text carries no title line, so it is cited by "
      "that description and its sections). Its topology is kept: NMOS cross-coupled pair, 7-bit binary "
      "switched-capacitor bank, separate proportional and integral varactors, a tail coil with its own "
      "5-bit bank. The column **paper** holds the paper's figures, quoted from its text; the column "
      f"**thulc8** holds this design's, read from the sources named and from the blocks bench of {name} "
      "(tt / slow / fast), with the drawn core (bank, varactors, pair) extracted.")
    w("")
    lm, rm = coil("coil_main")
    lt, rt = coil("coil_tail")
    q_main = 2 * 3.141592653589793 * 8e9 * lm / rm
    q_tail = 2 * 3.141592653589793 * 16e9 * lt / rt
    dev = bank_devices("vco_bank")
    tdev = bank_devices("vco_tailbank")
    pdev = bank_devices("vco_pair")
    try:
        unit, sw = dev["CP0"], dev["MS0"]
        tunit, tsw = tdev["C0"], tdev["MS0"]
        pair = pdev["M1"]
    except KeyError as e:
        raise DatasheetError(f"xschem/: no device {e} in the VCO's schematics") from None
    c_unit = um(unit["w"]) * um(unit["l"]) * 1.5          # the kit's MIM, 1.5 fF/um2 (area only)
    c_tail = um(tunit["w"]) * um(tunit["l"]) * 1.5
    bits = sorted(int(k[2:]) for k in dev if re.fullmatch(r"MS\d", k))
    ms = [int(dev[f"MS{b}"]["m"]) for b in bits]
    cm = [int(dev[f"CP{b}"]["m"]) for b in bits]
    scaled = all(a == b for a, b in zip(ms, cm))

    def run3(f, fmt="{:.4g}"):
        return " / ".join(corners(logs, "blocks", f, fmt))

    w("| what | paper | thulc8 | why it changed |")
    w("|---|---|---|---|")
    w(f"| main coil Q | {PAPER['coil_q']} | {q_main:.1f} at 8 GHz (spice/coils.sp, coil_main: "
      f"{lm * 1e9:.3g} nH, {rm:.3g} ohm in series) | The specification fixes both coils as pi models of "
      "Q 10 outside any drawn block, so the design carries more loss than the paper's spiral. |")
    w(f"| main coil L | {PAPER['coil_l']} | {lm * 1e9:.3g} nH differential (spice/coils.sp) | The drawn "
      "core's extracted wiring adds about a fifth to the tank's capacitance; a smaller coil puts 8 GHz "
      "back near the band's middle. |")
    w(f"| tank R_p, least over the band | {PAPER['rp']} | {run3('vco_rp_min_ohm')} ohm (blocks.vco_rp_min_ohm) "
      "| Close to the paper's: the lower Q and smaller L lower it, and the next stages' loss "
      "is in it too. |")
    w(f"| pair gm; start-up margin gm R_p / 2 | {PAPER['gm']} | {run3('vco_gm_ms')} mS (blocks.vco_gm_ms, "
      f"{pair['w']}/{pair['l']} in {pair.get('ng', '1')} fingers, xschem/vco_pair.sch); margin "
      f"{run3('vco_gm_margin', '{:.3g}')} (blocks.vco_gm_margin) | The pair is sized for the most "
      "gm/I_D that the tail node's capacitance allows; the margin is short of the paper's 2.5 (pending vco-startup-margin). |")
    w(f"| bank unit | {PAPER['unit']} | {c_unit:.1f} fF ({unit['w']} square MIM at 1.5 fF/um2, area only; "
      f"xschem/vco_bank.sch), {len(bits)}-bit binary (units {', '.join(map(str, cm))}); largest "
      f"step between adjacent codes {run3('vco_lsb_pct', '{:.3g}')} % (blocks.vco_lsb_pct) | Sized "
      "for the plan's LSB of about 0.2 % with this tank (the largest step here is above it); units 1.34 times larger, "
      "tried for the bank's range, cost start-up margin and were not kept (pending dr11_bank_low). |")
    w(f"| bank switch | {PAPER['switch']} | {sw['w']}/{sw['l']} NMOS a unit, "
      f"{'m = units of the bit, so R_on C is the same in every bit' if scaled else 'm ' + str(ms)} "
      "(xschem/vco_bank.sch) | The same scaling as the paper; the width keeps an on unit's Q near 20 "
      "at 7.3 GHz, and more width would add off capacitance and cut the range. |")
    w(f"| tail tuning | {PAPER['tail']} | coil_tail {lt * 1e9:.3g} nH, Q {q_tail:.1f} at 16 GHz "
      f"(spice/coils.sp); 5-bit bank of {c_tail:.1f} fF units ({tunit['w']} MIM) with "
      f"{tsw['w']}/{tsw['l']} switches (xschem/vco_tailbank.sch); tail resonance "
      f"{run3('vco_tailres_min_ghz')} to {run3('vco_tailres_max_ghz')} GHz over "
      f"{run3('vco_tail_codes_usable', '{:.0f}')} usable codes (blocks.vco_tailres_*); the code "
      "comes from a 16-entry table indexed by the band's top 4 bits (register TT_DATA) | The pair's "
      "sources tie the tail to the main tank's common mode, which adds several hundred fF, so a small "
      "coil is needed to reach 2 f0; the paper's measured "
      "flicker corner was ten times its simulation because parasitics detuned the tail (III), so "
      "here the code follows the band through a table that can be rewritten. |")
    w(f"| phase noise, free-running | {PAPER['pn']} | {run3('vco_pn_1mhz_dbc')} dBc/Hz at 1 MHz, "
      f"{run3('vco_pn_10mhz_dbc')} at 10 MHz (blocks.vco_pn_*, simulated) | At tt and 1 MHz the "
      f"tank gives {fmt1(fig(logs, 'blocks', 'vco_pn_1mhz_tank_dbc'))} and the pair "
      f"{fmt1(fig(logs, 'blocks', 'vco_pn_1mhz_pair_dbc'))} dBc/Hz (blocks.vco_pn_1mhz_tank_dbc, "
      "_pair_dbc), the largest shares: the Q 10 tank's own loss and the pair that makes up for it. |")
    w(f"| VCO current | {PAPER['power']} | {run3('vco_i_ma', '{:.3g}')} mA from vddv = 1.0 V "
      "(blocks.vco_i_ma, mid band) | A tail current source of about 5 mA "
      "(spice/vco.sp) sets the bias here; the paper's pair sets its own (II-D). |")
    w("")
    w("Not compared: the paper's figures of area (below 0.03 mm² with both coils) and start-up time "
      "(3 ns); this design draws no coil.")
    w("")
    return "\n".join(L)


def main():
    signoff_dir = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff")
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc")
    try:
        text, stamp, logs = datasheet(signoff_dir)
        note = porting(stamp, logs)
    except (DatasheetError, regmap.RegmapError) as e:
        sys.exit(f"datasheet not written: {e}")
    with open(os.path.join(out, "datasheet.md"), "w") as f:
        f.write(text)
    with open(os.path.join(out, "porting.md"), "w") as f:
        f.write(note)
    print(f"wrote {out}/datasheet.md and {out}/porting.md from {run_name(stamp)}")


if __name__ == "__main__":
    main()
