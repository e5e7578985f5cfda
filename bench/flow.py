#!/usr/bin/env python3
"""The flow bench (signoff command bench `flow`, no corners): the logic (rtl/, top thulc8_logic)
through the stock OpenROAD-flow-scripts flow on ihp-sg13g2 (flow/config.mk, flow/constraint.sdc),
then its routed layout through the kit's KLayout DRC and LVS decks.

    python3 bench/flow.py            runs the flow, timing, DRC and LVS; prints name = value

1. make -C $FLOW_HOME ... finish: synthesis to the final GDS, one thread, in WORK (emptied first).
2. One OpenROAD session for each Liberty corner (flow/sta.tcl) on the final database with the
   flow's extraction (6_final.spef) and the SDC with its 5 % derates: the worst setup and hold
   slack at slow (1.08 V, 125 C) and at fast (1.32 V, -40 C), the power at typical (1.20 V, 25 C).
3. The kit's run_drc.py (main and extra rules, no density: the chip fills) on 6_final.gds, and the
   kit's run_lvs.py (deep) of the GDS against the final netlist written as CDL with the kit's cells.

Prints setup_slack_ns and hold_slack_ns (the worst of slow and fast; each corner's too),
drc_violations (markers in the deck's report), lvs_mismatches (circuits, nets, pins and devices
that the comparison leaves unmatched), logic_area_um2 (the flow's cell area, fill left out),
logic_core_area_um2, logic_cells, logic_power_uw (typical Liberty, OpenSTA's default activity: 0.1
a clock period at the inputs, clk 125 MHz, tap 80 MHz) and the bench's CPU and wall seconds.
A tool that does not run or times out, a missing report, or one that cannot be read exits 1: no
figure is printed from it. Works in $SIGNOFF_DIR/flow (or build/flow).
"""
import glob
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
TOP = "thulc8_logic"
LIB_DIR = os.path.join(FLOW_HOME, "platforms/ihp-sg13g2/lib")
LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
        "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
        "typ": "sg13g2_stdcell_typ_1p20V_25C.lib"}
SLACK_CORNERS = ("slow", "fast")     # the flow's CORNERS; typ gives the power only
POWER_CORNER = "typ"
KLAYOUT_TECH = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech")
CELLS_CDL = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")
# Seconds: the flow takes about 7 CPU-minutes, DRC 4, LVS half a minute, a timing session 2 s.
TIMEOUT = {"flow": 2400, "sta": 300, "cdl": 120, "drc": 1800, "lvs": 900}

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
NUMBER = r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?"


class FlowError(RuntimeError):
    """A tool that did not run, or a report that is missing or cannot be read: exit 1."""


# ---- parsers (tests/test_flow.py)

def parse_figures(text):
    """name = value lines of a tool's output -> {name: float}; a name given twice or a value that
    is not finite raises FlowError."""
    figs = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if not m:
            continue
        name, value = m.group(1), float(m.group(2))
        if name in figs:
            raise FlowError(f"{name} printed twice")
        if not math.isfinite(value):
            raise FlowError(f"{name} = {value} is not a number")
        figs[name] = value
    return figs


def parse_sta(text, corner):
    """A flow/sta.tcl log at one corner -> (setup slack ns, hold slack ns). Both lines must be
    there, once each, under the corner's name."""
    figs = parse_figures(text)
    out = []
    for kind in ("setup", "hold"):
        name = f"{kind}_slack_{corner}_ns"
        if name not in figs:
            raise FlowError(f"timing at {corner}: no {name} line")
        out.append(figs[name])
    return tuple(out)


def parse_power_uw(text):
    """OpenSTA's report_power table -> total power in uW (the Total row's fourth column, W). The
    table's header and exactly one Total row with four values and a percentage are required."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.M):
        raise FlowError("power: no report_power table")
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$",
                      text, re.M)
    if len(rows) != 1:
        raise FlowError(f"power: {len(rows)} Total rows in the report, not 1")
    internal, switching, leakage, total = (float(v) for v in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"power: the Total row does not add up ({rows[0]})")
    return total * 1e6


def worst_slack(slacks):
    """The worst (least) of {corner: slack} and its corner."""
    if not slacks:
        raise FlowError("no slack to take the worst of")
    k = min(slacks, key=lambda key: slacks[key])
    return slacks[k], k


def parse_design_area(text):
    """The flow's report_design_area line -> (cell area um2, utilisation %)."""
    rows = re.findall(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.\s*$", text, re.M)
    if not rows:
        raise FlowError("no 'Design area' line in the flow's final report")
    area, util = (float(v) for v in rows[-1])
    if area <= 0:
        raise FlowError(f"design area {area}")
    return area, util


def parse_lyrdb(text, top):
    """A KLayout DRC report (.lyrdb) -> markers (items, each counted by its multiplicity). The
    report must name the top cell and hold an <items> list."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise FlowError(f"DRC report: not XML ({e})")
    if root.tag != "report-database":
        raise FlowError(f"DRC report: root <{root.tag}>, not <report-database>")
    if (root.findtext("top-cell") or "").strip() != top:
        raise FlowError(f"DRC report: top cell {root.findtext('top-cell')!r}, not {top}")
    items = root.find("items")
    if items is None:
        raise FlowError("DRC report: no <items>")
    n = 0
    for item in items.findall("item"):
        mult = (item.findtext("multiplicity") or "1").strip()
        if not mult.isdigit():
            raise FlowError(f"DRC report: multiplicity {mult!r}")
        n += int(mult)
    return n


LVS_STATUS = {"1": "match", "W": "match with warning", "S": "skipped", "0": "no match",
              "X": "mismatch"}
XREF = re.compile(r"^\s*([XNPDC])\((\S+)\s+(\S+)\s+(\S+?)\)?(?:\s|$)")


def parse_lvsdb(text, top):
    """A KLayout LVS database (.lvsdb, short form) -> mismatches: entries of its cross-reference
    (section Z: circuits X, nets N, pins P, devices D, subcircuits C) whose status is 0 (no match)
    or X (mismatch). The cross-reference must be there with the top circuit in it, and every entry
    must carry a known status."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#%lvsdb-klayout"):
        raise FlowError("LVS database: no #%lvsdb-klayout header")
    try:
        start = next(i for i, line in enumerate(lines) if line.rstrip() == "Z(")
    except StopIteration:
        raise FlowError("LVS database: no cross-reference (Z section)")
    bad, tops = 0, 0
    for line in lines[start + 1:]:
        m = XREF.match(line)
        if not m:
            if line.strip() in ("Z(", ")", ""):
                continue
            raise FlowError(f"LVS database: unreadable cross-reference line {line.strip()!r}")
        kind, a, b, status = m.groups()
        if status not in LVS_STATUS:
            raise FlowError(f"LVS database: status {status!r} in {line.strip()!r}")
        if kind == "X" and a.lower() == top.lower():
            tops += 1
        if status in ("0", "X"):
            bad += 1
    if tops != 1:
        raise FlowError(f"LVS database: top circuit {top} {tops} times in the cross-reference")
    return bad


def parse_lvs_outcome(text):
    """run_lvs.py's summary -> True (netlists match) or False; no outcome line raises."""
    m = re.findall(r"Comparison mode: (PASS|FAIL)", text)
    if len(m) != 1:
        raise FlowError(f"LVS log: {len(m)} comparison outcomes, not 1")
    return m[0] == "PASS"


# ---- runs

def _run(cmd, cwd, timeout, log, env=None):
    """Runs cmd, its output to log; returns (return code, output)."""
    try:
        p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=timeout, env=env)
    except FileNotFoundError as e:
        raise FlowError(f"{cmd[0]} not found: {e}")
    except subprocess.TimeoutExpired as e:
        with open(log, "w") as f:
            f.write(e.stdout if isinstance(e.stdout, str) else "")
        raise FlowError(f"{os.path.basename(cmd[0])} timed out after {timeout} s (log {log})")
    with open(log, "w") as f:
        f.write(p.stdout)
    return p.returncode, p.stdout


def work_dir():
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
    return os.path.join(base, "flow")


def run_flow(work):
    """The ORFS flow from an empty work folder; returns its results folder."""
    for sub in ("results", "logs", "reports", "objects"):
        shutil.rmtree(os.path.join(work, sub), ignore_errors=True)
    os.makedirs(work, exist_ok=True)
    cmd = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}",
           "NUM_CORES=1", "finish"]
    log = os.path.join(work, "flow.log")
    rc, out = _run(cmd, ROOT, TIMEOUT["flow"], log)
    if rc != 0:
        raise FlowError(f"the flow failed (exit {rc}): {out[-1500:]}")
    res = os.path.join(work, f"results/ihp-sg13g2/{TOP}/base")
    for f in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not os.path.isfile(os.path.join(res, f)):
            raise FlowError(f"the flow wrote no {f}")
    return res


def run_sta(work, res, corner):
    """flow/sta.tcl at one corner; returns its log's text."""
    env = dict(os.environ, THULC8_ODB=os.path.join(res, "6_final.odb"),
               THULC8_SPEF=os.path.join(res, "6_final.spef"),
               THULC8_LIB=os.path.join(LIB_DIR, LIBS[corner]),
               THULC8_SDC=os.path.join(ROOT, "flow/constraint.sdc"), THULC8_CORNER=corner)
    log = os.path.join(work, f"sta_{corner}.log")
    rc, out = _run(["openroad", "-exit", "-no_init", "-threads", "1",
                    os.path.join(ROOT, "flow/sta.tcl")], work, TIMEOUT["sta"], log, env)
    if rc != 0 or re.search(r"^(Error|\[ERROR)", out, re.M):
        raise FlowError(f"timing at {corner} failed (exit {rc}, log {log})")
    return out


def run_drc(work, res):
    d = os.path.join(work, "drc")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    cmd = [PYTHON_EXE, os.path.join(KLAYOUT_TECH, "drc/run_drc.py"),
           f"--path={os.path.join(res, '6_final.gds')}", f"--topcell={TOP}", f"--run_dir={d}",
           "--mp=1", "--no_density"]
    rc, out = _run(cmd, work, TIMEOUT["drc"], os.path.join(work, "drc.log"))
    reports = glob.glob(os.path.join(d, "*_full.lyrdb"))
    if len(reports) != 1:
        raise FlowError(f"DRC (exit {rc}) left {len(reports)} *_full.lyrdb reports, not 1")
    n = parse_lyrdb(open(reports[0]).read(), TOP)
    if (rc != 0) != (n > 0):       # run_drc.py exits 1 on violations, 0 when clean
        raise FlowError(f"DRC exit {rc} with {n} markers in its report")
    return n


def run_lvs(work, res):
    d = os.path.join(work, "lvs")
    shutil.rmtree(d, ignore_errors=True)
    os.makedirs(d)
    # The final netlist as CDL with the kit's cells, then the cells' own subcircuits after it.
    script = os.path.join(d, "cdl.tcl")
    cdl_top = os.path.join(d, "6_final.cdl")
    with open(script, "w") as f:
        f.write(f"read_db {os.path.join(res, '6_final.odb')}\n"
                f"write_cdl -masters {CELLS_CDL} {cdl_top}\n")
    rc, _ = _run(["openroad", "-exit", "-no_init", "-threads", "1", script], d, TIMEOUT["cdl"],
                 os.path.join(d, "cdl.log"))
    if rc != 0 or not os.path.isfile(cdl_top):
        raise FlowError(f"write_cdl failed (exit {rc})")
    netlist = os.path.join(d, f"{TOP}.cdl")
    with open(netlist, "w") as f:
        f.write(open(cdl_top).read() + "\n" + open(CELLS_CDL).read())
    cmd = [PYTHON_EXE, os.path.join(KLAYOUT_TECH, "lvs/run_lvs.py"),
           f"--layout={os.path.join(res, '6_final.gds')}", f"--netlist={netlist}",
           f"--topcell={TOP}", f"--run_dir={d}", "--run_mode=deep"]
    rc, out = _run(cmd, work, TIMEOUT["lvs"], os.path.join(work, "lvs.log"))
    db = os.path.join(d, "6_final.lvsdb")
    if rc != 0 or not os.path.isfile(db):
        raise FlowError(f"LVS failed (exit {rc}, {'a' if os.path.isfile(db) else 'no'} database)")
    n = parse_lvsdb(open(db).read(), TOP)
    if parse_lvs_outcome(out) != (n == 0):
        raise FlowError(f"LVS says {'match' if n == 0 else 'no match'} in its log against {n} "
                        "mismatches in its database")
    return n


def cpu_seconds():
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def main():
    t0 = time.time()
    work = work_dir()
    try:
        res = run_flow(work)
        report = os.path.join(work, f"logs/ihp-sg13g2/{TOP}/base/6_report.log")
        if not os.path.isfile(report):
            raise FlowError("the flow wrote no 6_report.log")
        area, util = parse_design_area(open(report).read())
        slack = {"setup": {}, "hold": {}}
        for corner in SLACK_CORNERS:
            slack["setup"][corner], slack["hold"][corner] = parse_sta(run_sta(work, res, corner), corner)
        typ = run_sta(work, res, POWER_CORNER)
        power = parse_power_uw(typ)
        layout = parse_figures(typ)
        for name in ("logic_cells", "logic_core_area_um2"):
            if name not in layout:
                raise FlowError(f"timing at {POWER_CORNER}: no {name} line")
        drc = run_drc(work, res)
        lvs = run_lvs(work, res)
    except FlowError as e:
        print(f"flow bench: {e}", file=sys.stderr)
        return 1
    for kind in ("setup", "hold"):
        for corner, v in sorted(slack[kind].items()):
            print(f"{kind}_slack_{corner}_ns = {v:.4f}")
    print(f"setup_slack_ns = {worst_slack(slack['setup'])[0]:.4f}")
    print(f"hold_slack_ns = {worst_slack(slack['hold'])[0]:.4f}")
    print(f"logic_cells = {int(layout['logic_cells'])}")
    print(f"logic_area_um2 = {area:.1f}")
    print(f"logic_core_area_um2 = {layout['logic_core_area_um2']:.1f}")
    print(f"logic_utilisation_pct = {util:.1f}")
    print(f"logic_power_uw = {power:.1f}")
    print(f"drc_violations = {drc}")
    print(f"lvs_mismatches = {lvs}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    print(f"bench_wall_s = {time.time() - t0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
