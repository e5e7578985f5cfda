#!/usr/bin/env python3
"""Run plain ngspice decks of thulc8 at one corner, one ngspice a worker, one folder a run.

A deck here is a plain ngspice deck in signoff's form: a title line, the cells instantiated by
name, supplies from {vdd}, figures printed as "name = number". It carries no models and no cells:
this runner puts in front of its body the corner's header and the cells' netlists, then the
hand-written levels spice/*.sp. (THULC8_NETLIST_DIR, THULC8_EXTRACTED_DIR and THULC8_LEVELS_DIR
point it at a copy of build/netlist, build/extracted and spice/ instead, to hold a long run to one
state of the tree while it changes.)

Under signoff (SIGNOFF_HEADER set) the header and the netlist are signoff's own files. Outside it
the header is written here with the same .lib lines, and the cells are composed as signoff
composes them: each drawn cell (one with a layout/CELL.tcl) from its extracted layout,
build/extracted/CELL.merged.spice (`make layout`), every other cell from build/netlist/ (`make
netlist`); THULC8_SCHEMATIC=1 takes every cell from its schematic instead. The first run of a
process says on stderr which netlist it used.

    python3 bench/sim.py DECK [--corner CORNER] [--keep DIR]
"""
import argparse
import concurrent.futures as cf
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/models")

# The corners of the specification's check: process, supply, temperature, passives.
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
    # the crossings, outside the check (bench/crossings.py)
    "slow_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "fast_hot_low": dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "ss_bcs": dict(process="ss", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "ff_wcs": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b")


class SimError(RuntimeError):
    """An ngspice run that failed: never read as a figure."""


def corner():
    """The corner in force: signoff's environment, else THULC8_CORNER, else tt."""
    name = os.environ.get("SIGNOFF_CORNER") or os.environ.get("THULC8_CORNER", "tt")
    c = dict(CORNERS[name])
    if "SIGNOFF_VDD" in os.environ:
        c["vdd"] = float(os.environ["SIGNOFF_VDD"])
        c["temp"] = float(os.environ["SIGNOFF_TEMP"])
    c["name"] = name
    return c


def header_text(c):
    if os.environ.get("SIGNOFF_HEADER"):
        return open(os.environ["SIGNOFF_HEADER"]).read()
    p = c["process"]
    return "\n".join([
        f"* {c['name']} (written by bench/sim.py, as signoff writes it)",
        f".lib {MODELS}/cornerMOSlv.lib mos_{p}",
        f".lib {MODELS}/cornerMOShv.lib mos_{p}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{p}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        "",
    ])


SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)


def _schematics(d):
    if not os.path.isdir(d):
        raise SimError(f"no {d}: run `make netlist` first")
    return {f[:-len(".spice")]: open(os.path.join(d, f)).read()
            for f in sorted(os.listdir(d)) if f.endswith(".spice")}


def drawn_cells():
    """The cells drawn by a layout script: layout/CELL.tcl (common.tcl holds the scripts' helpers)."""
    d = os.path.join(ROOT, "layout")
    return sorted(f[:-4] for f in os.listdir(d) if f.endswith(".tcl") and f != "common.tcl")


def extracted_path(cell):
    d = os.environ.get("THULC8_EXTRACTED_DIR") or os.path.join(ROOT, "build/extracted")
    return os.path.join(d, f"{cell}.merged.spice")


_said = []


def _say(text):
    """Which netlist this process simulates, once on stderr."""
    if not _said:
        _said.append(text)
        print(f"netlist: {text}", file=sys.stderr, flush=True)


def cells_text():
    """The leaf cells: signoff's netlist where it gives one, else the drawn cells' extracted
    netlists and build/netlist's schematics for the rest (every cell's schematic with
    THULC8_SCHEMATIC=1). THULC8_UNDRAWN_DIR (the drawn core's own configuration, whose bench lists
    the drawn cells only) adds, from that folder, the schematic of each cell that signoff's netlist
    does not define: the undrawn VCO cells and the next stages, as the locked bench `vco`
    describes them."""
    if os.environ.get("SIGNOFF_NETLIST"):
        text = open(os.environ["SIGNOFF_NETLIST"]).read()
        if os.environ.get("THULC8_UNDRAWN_DIR"):
            have = {n.lower() for n in SUBCKT.findall(text)}
            more = _schematics(os.environ["THULC8_UNDRAWN_DIR"])
            text += "".join(t for name, t in more.items() if name.lower() not in have)
        _say(f"signoff's, {os.environ['SIGNOFF_NETLIST']}")
        return text
    d = os.environ.get("THULC8_NETLIST_DIR") or os.path.join(ROOT, "build/netlist")
    cells = _schematics(d)
    if os.environ.get("THULC8_SCHEMATIC") == "1":
        _say(f"every cell's schematic, {d} (THULC8_SCHEMATIC=1)")
        return "".join(cells.values())
    drawn = drawn_cells()
    for cell in drawn:
        p = extracted_path(cell)
        if not os.path.isfile(p):
            raise SimError(f"no {p}: run `make layout` first (or SCHEMATIC=1 for the schematics)")
        cells[cell] = open(p).read()
    _say(f"{', '.join(drawn)} extracted from their layout ({os.path.dirname(extracted_path(drawn[0]))}"
         f"/CELL.merged.spice), the other cells' schematics ({d})")
    return "".join(cells.values())


def levels_text():
    d = os.environ.get("THULC8_LEVELS_DIR") or os.path.join(ROOT, "spice")
    return "".join(open(os.path.join(d, f)).read() + "\n"
                   for f in sorted(os.listdir(d)) if f.endswith(".sp"))


def compose(deck_text, c=None):
    """Title line of the deck, then header, cells, hand-written levels, then the deck's body."""
    c = c or corner()
    lines = deck_text.splitlines()
    return "\n".join([lines[0], header_text(c), cells_text(), levels_text()] + lines[1:]) + "\n"


def workdir(tag):
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/runs")
    os.makedirs(base, exist_ok=True)
    return tempfile.mkdtemp(prefix=re.sub(r"[^A-Za-z0-9_.-]", "_", tag) + ".", dir=base)


def run(deck_text, tag="run", timeout=3600, c=None):
    """Run one composed deck in its own folder with one thread. Returns (figures, log)."""
    d = workdir(tag)
    shutil.copy(os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), d)
    with open(os.path.join(d, "deck.sp"), "w") as f:
        f.write(compose(deck_text, c))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
    try:
        p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, env=env, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"{tag}: ngspice timed out after {timeout} s (folder {d})")
    log = p.stdout + p.stderr
    with open(os.path.join(d, "ngspice.log"), "w") as f:
        f.write(log)
    bad = failed_lines(log)
    if p.returncode != 0 or bad:
        raise SimError(f"{tag}: ngspice failed (exit {p.returncode}) in {d}: " + " | ".join(bad[:3]))
    if pseudo_transient(log):
        fallbacks["kept"].append(tag)
    return figures_of(p.stdout), log


# a stale .nodeset or .ic net is only a warning to ngspice
FAILED = re.compile(r"^\s*(Error|error:)|Simulation interrupted|doAnalyses:|no such vector|"
                    r"could not find a valid modelname|unknown subckt|[Tt]imestep too small|aborted|"
                    r"on non-existent node")


def failed_lines(log):
    """The lines of an ngspice log that make its run a failure."""
    return [l for l in log.splitlines() if FAILED.search(l)]


def pseudo_transient(log):
    """Whether ngspice found the operating point only by its pseudo-transient fallback, after
    gmin and source stepping failed. It can end off the circuit's rest: vddv at 0.66 V in the
    whole loop, vmid at 0.52-0.54 V in the pfdcp deck (doc/failures.md)."""
    return "Transient op started" in log


# runs of this process whose operating point came from the pseudo-transient: kept (their figures
# were used) and redone (run again by run_clean or a bench of its own); print_cpu prints both
fallbacks = {"kept": [], "redone": []}


def redone(tag, why="pseudo-transient"):
    """A run that its bench makes again: no longer counted as kept."""
    if tag in fallbacks["kept"]:
        fallbacks["kept"].remove(tag)
    fallbacks["redone"].append((tag, why))


def run_clean(make_text, tag, tries, timeout=3600):
    """run(make_text(*t)) for the tries t in order until one's operating point comes without a
    failure or ngspice's pseudo-transient. Returns (t, figures, log); fails after the last."""
    for k, t in enumerate(tries):
        name = tag if k == 0 else f"{tag}_retry{k}"
        try:
            figs, log = run(make_text(*t), name, timeout)
        except SimError as e:
            if "operating point" not in str(e):
                raise
            redone(name, "failed")
            continue
        if not pseudo_transient(log):
            return t, figs, log
        redone(name)
    raise SimError(f"{tag}: no operating point but by ngspice's fallbacks in {len(tries)} runs: "
                   f"{fallbacks['redone'][-len(tries):]}")


def figures_of(text):
    """{name (lowercase): value} of every line 'name = number' in a run's printout."""
    figs = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            figs[m.group(1).lower()] = float(m.group(2))
    return figs


def jobs():
    return max(1, int(os.environ.get("THULC8_JOBS", "8")))


def run_many(decks, timeout=3600, logs=False, strict=False):
    """decks: list of (tag, deck_text). Runs them on THULC8_JOBS workers; returns {tag: figures},
    or {tag: (figures, log)} with logs=True. A run that fell back on the pseudo-transient is made
    again with gmin stepping toggled (redo_fallbacks)."""
    out = {}
    with cf.ThreadPoolExecutor(max_workers=jobs()) as ex:
        futs = {ex.submit(run, text, tag, timeout): tag for tag, text in decks}
        for fu in cf.as_completed(futs):
            out[futs[fu]] = fu.result()
    redo_fallbacks(decks, out, timeout, strict)
    return out if logs else {k: v[0] for k, v in out.items()}


GMIN_OFF = re.compile(r"[ \t]+gminsteps=0\b", re.I)
OPTIONS = re.compile(r"^\.options\b.*$", re.M | re.I)


OPTRAN = re.compile(r"^(\s*optran\s+\S+\s+)([01])(\s)", re.M)


def gmin_toggled(text):
    """The deck with gmin stepping on where an .options line turns it off, else off. An optran
    line overrides the options (its second field is gmin stepping): that field is toggled."""
    m = OPTRAN.search(text)
    if m:
        return text[:m.start(2)] + ("0" if m.group(2) == "1" else "1") + text[m.end(2):]
    for m in OPTIONS.finditer(text):
        if GMIN_OFF.search(m.group(0)):
            return text[:m.start()] + GMIN_OFF.sub("", m.group(0)) + text[m.end():]
    m = OPTIONS.search(text)
    if m:
        return text[:m.end()] + " gminsteps=0" + text[m.end():]
    first, _, rest = text.partition("\n")
    return f"{first}\n.options gminsteps=0\n{rest}"


def redo_fallbacks(decks, out, timeout=3600, strict=False):
    """Each run of decks whose operating point came only from ngspice's pseudo-transient (out:
    {tag: (figures, log)}) made again with gmin stepping toggled. If that falls back too, the run
    fails with strict, else it stays counted as kept."""
    for tag, text in decks:
        if tag not in out or not pseudo_transient(out[tag][1]):
            continue
        redone(tag)
        out[tag] = run(gmin_toggled(text), tag + "_gmin", timeout)
        if strict and pseudo_transient(out[tag][1]):
            raise SimError(f"{tag}: operating point only by ngspice's pseudo-transient, "
                           "with gmin stepping off and on")


def print_figures(*makers):
    """The command line of a group bench: run each figures-making function at the corner in force
    (--corner C sets it) and print 'name = value', then bench_cpu_s; a failed simulation exits 1."""
    if "--corner" in sys.argv:
        os.environ["THULC8_CORNER"] = sys.argv[sys.argv.index("--corner") + 1]
    try:
        figs = {}
        for make in makers:
            figs.update(make())
    except SimError as e:
        print(e, file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    print_cpu()
    return 0


def cpu_seconds():
    """CPU-seconds of this process and of every ngspice (or other child) it has waited for."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def print_cpu():
    """The bench's last figures: how many runs' operating points came from ngspice's
    pseudo-transient (kept, with their names on stderr, and redone), then bench_cpu_s, which
    .ci/run adds up by bench (a figure, not a gate)."""
    if fallbacks["kept"]:
        print("operating point by the pseudo-transient, figures kept: " + ", ".join(fallbacks["kept"]),
              file=sys.stderr, flush=True)
    print(f"op_fallback_kept = {len(fallbacks['kept'])}", flush=True)
    print(f"op_fallback_redone = {len(fallbacks['redone'])}", flush=True)
    print(f"bench_cpu_s = {cpu_seconds():.1f}", flush=True)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("--corner", choices=sorted(CORNERS))
    a = ap.parse_args()
    return print_figures(lambda: run(open(a.deck).read(), os.path.basename(a.deck))[0])


if __name__ == "__main__":
    sys.exit(main())
