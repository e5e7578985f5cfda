import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
#!/usr/bin/env python3
"""Writes the VCO leaf cells' xschem .sch/.sym from size tables (a design aid, not committed)."""
import os, sys
PINS = {
    "nmos": {"G": (-20, 0), "B": (20, 0), "D": (20, -30), "S": (20, 30)},
    "pmos": {"G": (-20, 0), "B": (20, 0), "S": (20, -30), "D": (20, 30)},
    "two": {"c0": (0, -30), "c1": (0, 30)},
    "res": {"P": (0, -30), "M": (0, 30)},
}
SYM = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
       "rfn": "sg13g2_pr/sg13_lv_rf_nmos.sym", "cmim": "sg13g2_pr/cap_cmim.sym",
       "cpara": "sg13g2_pr/cap_cpara.sym", "rhigh": "sg13g2_pr/rhigh.sym",
       "rppd": "sg13g2_pr/rppd.sym"}
KIND = {"nmos": "nmos", "pmos": "pmos", "rfn": "nmos", "cmim": "two", "cpara": "two",
        "rhigh": "res", "rppd": "res"}


def fmt(v):
    return str(v)


def nmos(name, d, g, s, b, w, l, m=1, ng=1, why=""):
    return ("nmos", dict(name=name, l=l, w=w, ng=ng, m=m, model="sg13_lv_nmos", spiceprefix="X"),
            dict(D=d, G=g, S=s, B=b), why)


def pmos(name, d, g, s, b, w, l, m=1, ng=1, why=""):
    return ("pmos", dict(name=name, l=l, w=w, ng=ng, m=m, model="sg13_lv_pmos", spiceprefix="X"),
            dict(D=d, G=g, S=s, B=b), why)


def rfn(name, d, g, s, b, w, l, m=1, ng=1, why=""):
    return ("rfn", dict(name=name, l=l, w=w, ng=ng, m=m, rfmode=1, model="sg13_lv_nmos",
                        spiceprefix="X"), dict(D=d, G=g, S=s, B=b), why)


def cmim(name, a, b, w, l, m=1, why=""):
    return ("cmim", dict(name=name, model="cap_cmim", w=w, l=l, m=m, spiceprefix="X"),
            dict(c0=a, c1=b), why)


def cpara(name, a, b, c, why=""):
    return ("cpara", dict(name=name, model="cparasitic", C=c, spiceprefix="X"), dict(c0=a, c1=b), why)


def res(kind, name, p, mnet, w, l, body, m=1, why=""):
    return (kind, dict(name=name, w=w, l=l, model=kind, body=body, spiceprefix="X", b=0, m=m),
            dict(P=p, M=mnet), why)


def attrs(d):
    return " ".join(f"{k}={v}" for k, v in d.items())


def write_cell(cell, ports, devs, title=""):
    """ports: list of (name, dir) in .subckt order; devs: list from the helpers above."""
    L = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    if title:
        L.append(f"T {{{title}}} -400 -300 0 0 0.3 0.3 {{}}")
    for i, (p, d) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[d]
        L.append(f"C {{{sym}}} -400 {-200 + 30 * i} 0 0 {{name=p{i + 1} lab={p}}}")
    nl = 1
    cols = 6
    for i, (kind, a, pins, why) in enumerate(devs):
        x = (i % cols) * 400
        y = (i // cols) * 200
        L.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs(a)}}}")
        for pin, (dx, dy) in PINS[KIND[kind]].items():
            L.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{nl} lab={pins[pin]}}}")
            nl += 1
        if why:
            L.append(f"T {{{a['name']}: {why}}} {x + 40} {y + 40} 0 0 0.15 0.15 {{}}")
    L.append("T {written by tools/schgen/" + _os.path.basename(HERE) + "/" + _os.path.basename(__import__("sys").argv[0]) + " (python3 tools/schgen/run.py); edit the script, not this file} -600 -900 0 0 0.25 0.25 {}")
    open(f"{ROOT}/xschem/{cell}.sch", "w").write("\n".join(L) + "\n")
    # symbol: inputs on the left, others on the right
    n = len(ports)
    h = 20 * n + 20
    S = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
         "V {}", "S {}", "E {}",
         f"L 4 -60 -20 60 -20 {{}}", f"L 4 -60 {h} 60 {h} {{}}",
         f"L 4 -60 -20 -60 {h} {{}}", f"L 4 60 -20 60 {h} {{}}"]
    for i, (p, d) in enumerate(ports):
        y = 20 * i
        if d == "in":
            S.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={p} dir={d}}}")
            S.append(f"L 7 -100 {y} -60 {y} {{}}")
            S.append(f"T {{{p}}} -55 {y - 6} 0 0 0.15 0.15 {{}}")
        else:
            S.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={p} dir={d}}}")
            S.append(f"L 7 60 {y} 100 {y} {{}}")
            S.append(f"T {{{p}}} 55 {y - 6} 0 1 0.15 0.15 {{}}")
    S.append(f"T {{@symname}} -50 {h + 5} 0 0 0.2 0.2 {{}}")
    S.append(f"T {{@name}} -50 -40 0 0 0.2 0.2 {{}}")
    open(f"{ROOT}/xschem/{cell}.sym", "w").write("\n".join(S) + "\n")
