"""Write an xschem .sch/.sym pair from a compact device list (helper, not committed)."""
import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
import os
HDR = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINS = {
    "nmos": {"G": (-20, 0), "B": (20, 0), "D": (20, -30), "S": (20, 30)},
    "pmos": {"G": (-20, 0), "B": (20, 0), "S": (20, -30), "D": (20, 30)},
    "2": {"P": (0, -30), "M": (0, 30)},
    "c": {"c0": (0, -30), "c1": (0, 30)},
}
SYM = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
       "rfn": "sg13g2_pr/sg13_lv_rf_nmos.sym",
       "rppd": "sg13g2_pr/rppd.sym", "rhigh": "sg13g2_pr/rhigh.sym",
       "cmim": "sg13g2_pr/cap_cmim.sym", "cpara": "sg13g2_pr/cap_cpara.sym"}

def write(dirn, cell, ports, devs):
    """ports: [(name, dir)], dir in in/out/inout. devs: [(kind, name, {pin: net}, attrs, why)]."""
    L = [HDR.rstrip("\n")]
    k = 0
    for i, (p, d) in enumerate(ports):
        s = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[d]
        L.append(f"C {{{s}}} -400 {i*40} 0 0 {{name=p{i+1} lab={p}}}")
    for j, (kind, name, pins, attrs, why) in enumerate(devs):
        x, y = 200 * (j % 6), 200 * (j // 6)
        if kind in ("nmos", "pmos"):
            model = "sg13_lv_" + kind
            a = f"name={name} l={attrs['l']} w={attrs['w']} ng={attrs.get('ng',1)} m={attrs.get('m',1)} model={model} spiceprefix=X"
            pm = PINS[kind]
        elif kind in ("rppd", "rhigh"):
            a = f"name={name} w={attrs['w']} l={attrs['l']} model={kind} body={attrs['body']} spiceprefix=X b=0 m={attrs.get('m',1)}"
            pm = PINS["2"]
        elif kind == "cmim":
            a = f"name={name} model=cap_cmim w={attrs['w']} l={attrs['l']} m={attrs.get('m',1)} spiceprefix=X"
            pm = PINS["c"]
        elif kind == "cpara":
            a = f"name={name} model=cparasitic C={attrs['C']} spiceprefix=X"
            pm = PINS["c"]
        L.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{a}}}")
        for pin, (dx, dy) in pm.items():
            k += 1
            L.append(f"C {{lab_pin.sym}} {x+dx} {y+dy} 0 0 {{name=l{k} lab={pins[pin]}}}")
        L.append(f"T {{{name}: {why}}} {x+30} {y+40} 0 0 0.12 0.12 {{}}")
    L.append("T {written by tools/schgen/" + _os.path.basename(HERE) + "/" + _os.path.basename(__import__("sys").argv[0]) + " (python3 tools/schgen/run.py); edit the script, not this file} -600 -900 0 0 0.25 0.25 {}")
    open(os.path.join(dirn, cell + ".sch"), "w").write("\n".join(L) + "\n")
    # symbol: inputs left, outputs right, inouts bottom
    n = len(ports)
    h = 20 * n + 20
    S = [HDR.split("K {}")[0].rstrip("\n"),
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
         f"L 4 -60 -{h} 60 -{h} {{}}", f"L 4 -60 {h} 60 {h} {{}}",
         f"L 4 -60 -{h} -60 {h} {{}}", f"L 4 60 -{h} 60 {h} {{}}"]
    for i, (p, d) in enumerate(ports):
        y = -h + 20 + 40 * i // 1 if False else -h + 20 + i * ((2 * h - 40) // max(1, n - 1) if n > 1 else 0)
        if d == "out":
            S.append(f"B 5 97.5 {y-2.5} 102.5 {y+2.5} {{name={p} dir={d}}}")
            S.append(f"L 7 60 {y} 100 {y} {{}}")
            S.append(f"T {{{p}}} 55 {y-6} 0 1 0.15 0.15 {{}}")
        else:
            S.append(f"B 5 -102.5 {y-2.5} -97.5 {y+2.5} {{name={p} dir={d}}}")
            S.append(f"L 7 -100 {y} -60 {y} {{}}")
            S.append(f"T {{{p}}} -55 {y-6} 0 0 0.15 0.15 {{}}")
    S.append(f"T {{@symname}} -40 -{h+20} 0 0 0.2 0.2 {{}}")
    S.append(f"T {{@name}} -40 {h+5} 0 0 0.2 0.2 {{}}")
    open(os.path.join(dirn, cell + ".sym"), "w").write("\n".join(S) + "\n")
