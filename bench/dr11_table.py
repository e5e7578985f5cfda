#!/usr/bin/env python3
"""DR-11's table: the VCO's figures on the schematic and on the extracted layout, side by side at
every corner (the design review, DR-11: the coverage rows must hold on the extracted core).

    python3 bench/dr11_table.py SCHEMATIC_RUN EXTRACTED_RUN "RUN NAME" > doc/dr11_extracted.md

Each run folder is one of `signoff sim signoff/thulc8_vco.toml vco [--schematic] --out FOLDER`
(`make dr11` makes both); the figures are read from FOLDER/spec/vco/CORNER/command.log, as
bench/vco.py --analog printed them. A figure missing from either run, or a line under a figure's
name that is not a number, fails: the table is never written with a hole.
"""
import os
import re
import sys

CORNERS = ["tt", "slow", "fast"]
# (figure, what it is, unit, format)
FIGURES = [
    ("f_low_ghz", "f_low: code 127, vi 0.3 V", "GHz", "{:.3f}"),
    ("f_high_ghz", "f_high: code 0, vi 0.9 V", "GHz", "{:.3f}"),
    ("overlap_min_pct", "least adjacent-code overlap", "%", "{:.1f}"),
    ("vco_kp_mhz_per_v", "K_p at vmid", "MHz/V", "{:.0f}"),
    ("vco_ki_mhz_per_v", "K_i over vi 0.3 to 0.9 V", "MHz/V", "{:.0f}"),
    ("vco_lsb_pct", "largest bank step", "%", "{:.3f}"),
    ("vco_gm_margin", "start-up margin (gm Rp / 2)", "", "{:.2f}"),
]
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class TableError(Exception):
    pass


def read_log(text, names):
    """{name: value} for the names asked for, from a bench's printout; missing or garbled fails."""
    got = {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m and m.group(1) in names:
            try:
                got[m.group(1)] = float(m.group(2))
            except ValueError:
                raise TableError(f"{m.group(1)} is not a number: {m.group(2)!r}")
    missing = [n for n in names if n not in got]
    if missing:
        raise TableError(f"figures missing: {', '.join(missing)}")
    return got


def read_run(folder):
    names = [f[0] for f in FIGURES]
    out = {}
    for c in CORNERS:
        log = os.path.join(folder, "spec", "vco", c, "command.log")
        if not os.path.isfile(log):
            raise TableError(f"no run at {log}")
        try:
            out[c] = read_log(open(log, errors="replace").read(), names)
        except TableError as e:
            raise TableError(f"{log}: {e}")
    return out


def change_pct(a, b):
    return 100.0 * (b / a - 1.0)


def table(sch, ext, name):
    lines = [f"Made by `bench/dr11_table.py` from {name}: the VCO bench (`bench/vco.py --analog`, "
             "the bench `vco` of `signoff/thulc8_vco.toml`) on the schematics and on the four "
             "extracted cells (vco_bank, vco_varp, vco_vari, vco_pair; capacitance only), both with "
             "today's schematics and the same coils (spice/coils.sp). A generated file: rerun "
             "`make dr11`, do not edit.", "",
             "| corner | figure | unit | schematic | extracted | change |", "|---|---|---|---|---|---|"]
    for c in CORNERS:
        for key, what, unit, fmt in FIGURES:
            a, b = sch[c][key], ext[c][key]
            lines.append(f"| {c} | {what} | {unit} | {fmt.format(a)} | {fmt.format(b)} | "
                         f"{change_pct(a, b):+.1f} % |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__.splitlines()[3].strip(), file=sys.stderr)
        return 2
    try:
        sys.stdout.write(table(read_run(argv[1]), read_run(argv[2]), argv[3]))
    except TableError as e:
        print(f"dr11_table: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
