#!/usr/bin/env python3
"""Prints the README's table of results (markdown) from a sign-off run's figures.

    python3 bench/results_table.py [build/signoff/thulc8] "RUN NAME" [thulc8|thulc8_vco]

The last argument names the configuration whose rows are listed (default thulc8).

Reads spec/values.csv (every row's figure at each corner, and whether it came from the
schematic); a row that signoff left out of it (one of its runs failed) is read from its bench's
own logs, spec/BENCH/CORNER/command.log, corner by corner. The limits come from signoff/*.toml.
A corner with no figure is listed as not measured. The README says which run made the table.
"""
import csv
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "slow", "fast"]


def config(name):
    """(rows, benches' cells, drawn cells) of signoff/NAME.limits.toml and signoff/NAME.toml."""
    out, cells, drawn = [], {}, set()
    for path in [f"signoff/{name}.limits.toml", f"signoff/{name}.toml"]:
        with open(os.path.join(ROOT, path), "rb") as f:
            t = tomllib.load(f)
        out += t.get("spec", [])
        cells.update({b["name"]: set(b.get("cell", [])) for b in t.get("bench", [])})
        drawn |= {c["name"] for c in t.get("cell", []) if c.get("layout")}
    return out, cells, drawn


def source_words(word, bench_cells, drawn, bench=""):
    """What a figure was simulated on: signoff's word for the run's netlists, with the drawn
    cells named where the bench simulates them extracted."""
    if word == "configured":          # signoff's word for a bench with no netlist: the logic
        if bench == "flow":
            return "routed logic (ORFS), slow and fast Liberty"
        return "RTL, real-number models"
    if bench_cells & drawn:
        return "schematics, VCO core extracted"
    return word


def limit(r):
    parts = []
    if "min" in r:
        parts.append(f"≥ {r['min']:g}")
    if "max" in r:
        parts.append(f"≤ {r['max']:g}")
    return ", ".join(parts)


def rows(run, name="thulc8"):
    """Every row of configuration NAME that is not a stretch row, as the run gives it: a dict with
    name, figure, limit, unit, cells (the worst figure at tt, slow, fast, or why there is none),
    source and status."""
    specs, bench_cells, drawn = config(name)
    vals, source = {}, {}
    with open(os.path.join(run, "spec/values.csv")) as f:
        for v in csv.DictReader(f):
            vals.setdefault(v["row"], {}).setdefault(v["where"].split(",")[0].split()[0], []).append(float(v["value"]))
            source[v["row"]] = v["netlist"]
    out = []
    for r in specs:
        if r.get("stretch"):
            continue
        got = vals.get(r["name"], {})
        if not got:
            bench, fig = r["figure"].split(".")
            for c in r.get("corners", CORNERS):
                log = os.path.join(run, "spec", bench, c, "command.log")
                if os.path.exists(log):
                    xs = re.findall(rf"^{fig} = (\S+)$", open(log).read(), re.M)
                    if xs:
                        got[c] = [float(x) for x in xs]
                        source[r["name"]] = "schematic"
        cells = []
        for c in CORNERS:
            xs = got.get(c)
            if not xs:
                cells.append("–" if "corners" in r and c not in r["corners"] else "not measured")
            else:
                worst = max(xs) if "max" in r and "min" not in r else min(xs) if "min" in r and "max" not in r else xs[0]
                cells.append(f"{worst:.4g}")
        src = source.get(r["name"], "pending") if got else "pending"
        if got:
            bench = r["figure"].split(".")[0]
            src = source_words(src, bench_cells.get(bench, set()), drawn, bench)
        if got and "(model)" in r.get("about", ""):
            src = "model of the " + src     # the loop model fed by the block figures so measured
        wanted = r.get("corners", CORNERS)
        every = [x for c in wanted for x in got.get(c, [])]
        if not got:
            status = "pending"
        elif any(c not in got for c in wanted):
            status = "partly measured"
        elif all(("min" not in r or x >= r["min"]) and ("max" not in r or x <= r["max"]) for x in every):
            status = "met"
        else:
            status = "unmet"
        out.append({"name": r["name"], "figure": r["figure"], "limit": limit(r), "unit": r.get("unit", ""),
                    "cells": cells, "source": src, "status": status, "about": r.get("about", "")})
    return out


# Rows judged on the loop model, beside what the whole transistor loop reads (runs outside the
# sign-off, named in each line): printed under the whole design's table.
TRANSISTOR_NOTES = [
    "bw_min, bw_max, peaking: the model with each pump's measured near-lock gain and bias_cgm's "
    "current. The whole transistor loop's |H| is read at tt in band 88 only: -5.63 dB at 7 MHz and "
    "-11.15 dB at 12 MHz, where the model reads -5.72 and -10.26 dB (`make loop-tf`, 24 Dec "
    "20:38-21:50 UTC, on the tree of a10de11); at slow and fast it is not read. The two loops' phase "
    "steps are compared at every corner by step_agreement.",
    "sij: met on the model without the pumps' supply path; unmet on the transistor loop (1.05 ps "
    "at tt, 0.93 ps at slow; `make sweep-supply`, runs of 1cc317d and e097831, doc/supply_sweeps.md).",
]


def markdown(run, name, config_name="thulc8"):
    """The table as the README prints it, with the line that names its run (and, for the whole
    design, the notes on its model rows)."""
    lines = [f"Made by `bench/results_table.py` from {name}. Value per corner is the worst the row's bench printed there.", "",
             "| row | figure | limit | unit | tt | slow | fast | from | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in rows(run, config_name):
        lines.append(f"| {r['name']} | {r['figure']} | {r['limit']} | {r['unit']} | " + " | ".join(r["cells"])
                     + f" | {r['source']} | {r['status']} |")
    if config_name == "thulc8":
        lines += [""] + [f"- {n}" for n in TRANSISTOR_NOTES]
    return "\n".join(lines)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/signoff/thulc8")
    name = sys.argv[2] if len(sys.argv) > 2 else run
    print(markdown(run, name, sys.argv[3] if len(sys.argv) > 3 else "thulc8"))


if __name__ == "__main__":
    main()
