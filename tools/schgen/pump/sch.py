"""Tiny writer of xschem schematics by net labels (thulc8 pump group)."""
import os as _os
ROOT = _os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))))
HERE = _os.path.dirname(_os.path.abspath(__file__))
HEAD = "v {xschem version=3.4.8RC file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

class Sch:
    def __init__(self, title):
        self.lines = []
        self.cnt = 0
        self.k = 0
        self.title = title
        self.ports = []

    def _lab(self, x, y, net):
        self.cnt += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.cnt} lab={net}}}")

    def _pos(self):
        col, row = self.k % 6, self.k // 6
        self.k += 1
        return 400 * col, 300 * row

    def _note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x+40} {y+40} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, d, g, s, b, w, l, note, m=1, ng=1):
        x, y = self._pos()
        sym = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        self.lines.append(f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m={m} model={sym} spiceprefix=X}}")
        self._lab(x - 20, y, g)
        self._lab(x + 20, y, b)
        if kind == "n":
            self._lab(x + 20, y - 30, d); self._lab(x + 20, y + 30, s)
        else:
            self._lab(x + 20, y - 30, s); self._lab(x + 20, y + 30, d)
        self._note(x, y, f"{name}: {note}")

    def n(self, *a, **k): self.mos("n", *a, **k)
    def p(self, *a, **k): self.mos("p", *a, **k)

    def rppd(self, name, p, mnode, body, w, l, note, b=0, m=1):
        x, y = self._pos()
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body={body} spiceprefix=X b={b} m={m}}}")
        self._lab(x, y - 30, p); self._lab(x, y + 30, mnode)
        self._note(x, y, f"{name}: {note}")

    def cmim(self, name, c0, c1, w, l, note, m=1):
        x, y = self._pos()
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m={m} spiceprefix=X}}")
        self._lab(x, y - 30, c0); self._lab(x, y + 30, c1)
        self._note(x, y, f"{name}: {note}")

    def cpara(self, name, c0, c1, c, note):
        x, y = self._pos()
        self.lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={c} spiceprefix=X}}")
        self._lab(x, y - 30, c0); self._lab(x, y + 30, c1)
        self._note(x, y, f"{name}: {note}")

    # helpers built of the primitives above
    def inv(self, name, a, y, vdd, vss, wn, wp, note, l="0.13u"):
        self.p(f"M{name}p", y, a, vdd, vdd, wp, l, note)
        self.n(f"M{name}n", y, a, vss, vss, wn, l, note)

    def tg(self, name, a, y, gn, gp, vdd, vss, wn, wp, note):
        self.n(f"M{name}n", y, gn, a, vss, wn, "0.13u", note)
        self.p(f"M{name}p", y, gp, a, vdd, wp, "0.13u", note)

    def port(self, d, name):
        self.ports.append((d, name))

    def write(self, path, comment=""):
        out = [HEAD.rstrip("\n")]
        out.append(f"T {{{self.title}}} -400 -400 0 0 0.3 0.3 {{}}")
        for i, line in enumerate(comment.splitlines()):
            out.append(f"T {{{line}}} -400 {-360 + 25*i} 0 0 0.2 0.2 {{}}")
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
        for i, (d, name) in enumerate(self.ports):
            out.append(f"C {{{sym[d]}}} -600 {60*i} 0 0 {{name=p{i+1} lab={name}}}")
        out += self.lines
        out.append("T {written by tools/schgen/" + _os.path.basename(HERE) + "/" + _os.path.basename(__import__("sys").argv[0]) + " (python3 tools/schgen/run.py); edit the script, not this file} -600 -900 0 0 0.25 0.25 {}")
        open(path, "w").write("\n".join(out) + "\n")
        # symbol: pins in port order, inputs left, the rest right
        n = len(self.ports)
        h = 20 * (n + 1)
        s = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}',
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             'V {}', 'S {}', 'E {}',
             f'L 4 -60 -20 60 -20 {{}}', f'L 4 -60 {h} 60 {h} {{}}',
             f'L 4 -60 -20 -60 {h} {{}}', f'L 4 60 -20 60 {h} {{}}']
        for i, (d, name) in enumerate(self.ports):
            yy = 20 * i
            if d == "in":
                s.append(f"B 5 -102.5 {yy-2.5} -97.5 {yy+2.5} {{name={name} dir={d}}}")
                s.append(f"L 7 -100 {yy} -60 {yy} {{}}")
                s.append(f"T {{{name}}} -55 {yy-6} 0 0 0.15 0.15 {{}}")
            else:
                s.append(f"B 5 97.5 {yy-2.5} 102.5 {yy+2.5} {{name={name} dir={d}}}")
                s.append(f"L 7 60 {yy} 100 {yy} {{}}")
                s.append(f"T {{{name}}} 55 {yy-6} 0 1 0.15 0.15 {{}}")
        s.append(f"T {{@symname}} -30 {h+5} 0 0 0.2 0.2 {{}}")
        s.append(f"T {{@name}} -30 -40 0 0 0.2 0.2 {{}}")
        open(path.replace(".sch", ".sym"), "w").write("\n".join(s) + "\n")
