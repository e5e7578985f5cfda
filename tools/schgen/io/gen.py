import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
#!/usr/bin/env python3
"""Writes the io group's xschem schematics and symbols from compact lists (a helper, not committed)."""
import os, sys
HDR = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINS = {  # pin ends relative to the origin
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "two": {"p": (0, -30), "m": (0, 30)},
}
SYM = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
       "cmim": "sg13g2_pr/cap_cmim.sym", "rppd": "sg13g2_pr/rppd.sym", "cpara": "sg13g2_pr/cap_cpara.sym"}


def sch(cell, ports, devs, notes=()):
    """ports: [(name, dir)], devs: [(kind, name, attrs, nets(dict pin->net), comment)]"""
    out = [HDR.rstrip("\n")]
    li = 0
    for i, (p, d) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[d]
        out.append(f"C {{{sym}}} -400 {i*40} 0 0 {{name=p{i+1} lab={p}}}")
    for j, (kind, name, attrs, nets, comment) in enumerate(devs):
        x, y = 0, 160 * j
        pk = kind if kind in ("nmos", "pmos") else "two"
        out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{name={name} {attrs}}}")
        for pin, (dx, dy) in PINS[pk].items():
            li += 1
            out.append(f"C {{lab_pin.sym}} {x+dx} {y+dy} 0 0 {{name=l{li} lab={nets[pin]}}}")
        out.append(f"T {{{name}: {comment}}} {x+80} {y-10} 0 0 0.15 0.15 {{}}")
    for k, n in enumerate(notes):
        out.append(f"T {{{n}}} -400 {-100 - 30*k} 0 0 0.2 0.2 {{}}")
    out.append("T {written by tools/schgen/" + _os.path.basename(HERE) + "/" + _os.path.basename(__import__("sys").argv[0]) + " (python3 tools/schgen/run.py); edit the script, not this file} -600 -900 0 0 0.25 0.25 {}")
    open(f"{ROOT}/xschem/{cell}.sch", "w").write("\n".join(out) + "\n")
    # symbol: inputs on the left, the rest on the right, port order as given
    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] != "in"]
    h = 20 * max(len(left), len(right)) + 20
    s = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}",
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
         f"L 4 -60 -10 60 -10 {{}}", f"L 4 -60 {h} 60 {h} {{}}", f"L 4 -60 -10 -60 {h} {{}}", f"L 4 60 -10 60 {h} {{}}"]
    pos = {}
    for i, p in enumerate(left):
        pos[p[0]] = (-100, 10 + 20 * i, "l")
    for i, p in enumerate(right):
        pos[p[0]] = (100, 10 + 20 * i, "r")
    for name, d in ports:
        x, y, side = pos[name]
        s.append(f"B 5 {x-2.5} {y-2.5} {x+2.5} {y+2.5} {{name={name} dir={d}}}")
        if side == "l":
            s.append(f"L 7 -100 {y} -60 {y} {{}}")
            s.append(f"T {{{name}}} -55 {y-6} 0 0 0.15 0.15 {{}}")
        else:
            s.append(f"L 7 60 {y} 100 {y} {{}}")
            s.append(f"T {{{name}}} 55 {y-6} 0 1 0.15 0.15 {{}}")
    s.append(f"T {{@symname}} -40 -30 0 0 0.2 0.2 {{}}")
    s.append(f"T {{@name}} -40 {h+5} 0 0 0.2 0.2 {{}}")
    open(f"{ROOT}/xschem/{cell}.sym", "w").write("\n".join(s) + "\n")


def mos(kind, name, w, l, nets, comment, ng=1, m=1):
    model = "sg13_lv_" + kind
    return (kind, name, f"l={l} w={w} ng={ng} m={m} model={model} spiceprefix=X",
            dict(zip("dgsb", nets)), comment)


def cmim(name, w, l, p, m_, comment, m=1):
    return ("cmim", name, f"model=cap_cmim w={w} l={l} m={m} spiceprefix=X", {"p": p, "m": m_}, comment)


def rppd(name, w, l, p, m_, body, comment, m=1):
    return ("rppd", name, f"w={w} l={l} model=rppd body={body} spiceprefix=X b=0 m={m}", {"p": p, "m": m_}, comment)


def cpara(name, c, p, m_, comment):
    return ("cpara", name, f"model=cparasitic C={c} spiceprefix=X", {"p": p, "m": m_}, comment)


if __name__ == "__main__":
    import importlib.util
    spec = importlib.util.spec_from_file_location("cells", os.path.join(os.path.dirname(__file__), "cells.py"))
    cells = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cells)
