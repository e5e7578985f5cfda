#!/usr/bin/env python3
"""Supply paths at the corner in force: a small ripple on vdda into vddv, vddd, vmid and vbv.

    H_p(f) = v_p(f) / v_vdda(f)      p in vddv, vddd, vmid, vbv;  f in 1, 2, 5, 10, 20, 50 MHz

one AC analysis of the chip's supply network at its operating point (bench/decks/path_supply.sp:
bias_cgm, vrefs, ldo_v, ldo_d with their real neighbours as loads, the rails' mean currents made up
to what the block benches measured; its operating point's search starts from the network's nodeset,
bench/decks/path_supply_nodeset.sp, shared with noise_supply.sp). Figures, per path p and tone f:

    path_<p>_<f>mhz_mag   |H_p(f)|, volts on the node per volt on vdda (not dB)
    path_<p>_<f>mhz_deg   arg H_p(f) in degrees, (-180, 180]; negative = the node lags vdda
    path_<p>_max_mag      the largest |H_p| over the tones

`figures(figs)` takes what the earlier groups measured in the same run; the loads need
vco_i_ma, outbuf_i_ma (vddv) and div_iddd_ma, pfd_idd_ua, refbuf_i_ua, viwin_idd_ua (vddd), and
vref_v checks the operating point.
A missing figure, a failed simulation or a missing or garbled print raises.

    python3 bench/paths.py --figs FILE [--corner tt]   (FILE: 'name = value' lines, e.g. the
                                                       blocks bench's output at that corner)
    python3 bench/paths.py --figs FILE --nodeset       rewrites bench/decks/path_supply_nodeset.sp
                                                       from the deck's operating point (see there)
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sim  # noqa: E402

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
TONES_MHZ = (1, 2, 5, 10, 20, 50)
PATHS = ("vddv", "vddd", "vmid", "vbv")
# what each rail carries besides the operating point of the neighbours in the deck
NEEDS = ("vco_i_ma", "outbuf_i_ma", "div_iddd_ma", "pfd_idd_ua", "refbuf_i_ua", "viwin_idd_ua")


def need(figs, names, who):
    missing = [n for n in names if n not in figs]
    if missing:
        raise sim.SimError(f"{who}: figures missing from the run: {', '.join(missing)}")
    bad = [n for n in names if not math.isfinite(figs[n])]
    if bad:
        raise sim.SimError(f"{who}: figures not finite: {', '.join(bad)}")
    return [figs[n] for n in names]


def rail_targets(figs):
    """Mean current of each rail's loads (mA): vddv the VCO and outbuf; vddd the divider, the
    detector, the reference receiver and the vi window (lockwin has no current figure: left out)."""
    vco, ob, div, pfd, rb, viw = need(figs, NEEDS, "paths")
    return vco + ob, div + (pfd + rb + viw) / 1000.0


# The supply network's nodeset (path_supply_nodeset.sp): every net of the network and its loads at
# a measured operating point, shared by path_supply.sp and noise_supply.sp (the same network).
NODESET = "path_supply_nodeset.sp"
NODESET_MARK = "* nodeset here"
OP_MARK = "* operating point written here"


def read_nodeset():
    """The nodeset file's .nodeset lines (comments dropped); a missing, empty or garbled file raises."""
    path = os.path.join(DECKS, NODESET)
    if not os.path.exists(path):
        raise sim.SimError(f"{NODESET} is missing (python3 bench/paths.py --figs FILE --nodeset)")
    lines = []
    with open(path) as f:
        for l in f:
            s = l.strip()
            if not s or s.startswith("*"):
                continue
            if not NODESET_LINE.match(s):
                raise sim.SimError(f"{NODESET}: garbled line {s!r}")
            lines.append(s)
    if not lines:
        raise sim.SimError(f"{NODESET}: no .nodeset line")
    return "\n".join(lines)


NODESET_LINE = re.compile(r"^\.nodeset(\s+v\([a-z0-9_.]+\)=-?[0-9.]+(e-?[0-9]+)?)+$")
# The divider's nets have no DC path without a clock (its TSPC and latch nodes): each gets 1 Gohm,
# noiseless, to ground, so that direct Newton converges. ngspice's rshunt did it on every net and
# pulled vrefs' 2.2 Mohm filter nodes down (vref 0.989 V against 0.998 V at tt).
SHUNT_MARK = "* shunts here"
SHUNT_NETS = re.compile(r"v\((xdiv\.[a-z0-9_.]+)\)=")


def shunt_lines(nodeset):
    """A 1 Gohm noiseless resistor to ground on each of the divider's nets in the nodeset's lines."""
    nets = sorted(set(SHUNT_NETS.findall(nodeset)))
    if not nets:
        raise sim.SimError(f"{NODESET}: no net of the divider (xdiv) to tie")
    return "\n".join(f"rsh{k} {n} 0 1e9 noisy=0" for k, n in enumerate(nets))


def network_deck(name, iv_ma, id_ma):
    """One of the supply network's decks (path_supply.sp, noise_supply.sp): the rails' targets set,
    the network's nodeset and the divider's shunts put in at their markers."""
    with open(os.path.join(DECKS, name)) as f:
        t = f.read()
    knob = ".param iv_target=0 id_target=0"
    if knob not in t:
        raise sim.SimError(f"{name}: its knobs line is gone")
    if NODESET_MARK not in t:
        raise sim.SimError(f"{name}: its nodeset marker is gone")
    if SHUNT_MARK not in t:
        raise sim.SimError(f"{name}: its shunts marker is gone")
    if re.search(r"^\.options.*\brshunt", t, re.M | re.I):
        raise sim.SimError(f"{name}: rshunt on every net moves vrefs' levels")
    t = t.replace(knob, f".param iv_target={iv_ma:.6g} id_target={id_ma:.6g}")
    ns = read_nodeset()
    return t.replace(NODESET_MARK, ns, 1).replace(SHUNT_MARK, shunt_lines(ns), 1)


def deck(iv_ma, id_ma):
    return network_deck("path_supply.sp", iv_ma, id_ma)


def seed_nets(values):
    """The nets of an operating point worth seeding: {name: volts} without branch currents,
    the resistors' thermal nodes (.dt) and the devices' numbered internal nodes (xc1.1)."""
    return {n: v for n, v in values.items()
            if "#" not in n and "(" not in n and not n.endswith(".dt")
            and not n.split(".")[-1].isdigit()}


def nodeset_text(values, how, per_line=6):
    """.nodeset lines of {net: volts}, grouped by the instance a net is in (top-level nets first),
    after a comment header saying how the values were made."""
    if not values:
        raise sim.SimError("nodeset: no nets")
    bad = [n for n, v in values.items() if not math.isfinite(v)]
    if bad:
        raise sim.SimError(f"nodeset: not finite: {', '.join(sorted(bad))}")
    groups = {}
    for n in sorted(values):
        groups.setdefault(n.split(".")[0] if "." in n else "", []).append(n)
    out = [f"* {l}" for l in how.splitlines()]
    for g in sorted(groups):
        ns = groups[g]
        for k in range(0, len(ns), per_line):
            out.append(".nodeset " + " ".join(f"v({n})={values[n]:.4f}" for n in ns[k:k + per_line]))
    return "\n".join(out) + "\n"


def make_nodeset(figs):
    """Run path_supply.sp once at the corner in force and write its final operating point as the
    network's nodeset (for when the cells change: until then direct Newton fails and the deck falls
    back on gmin stepping, source stepping and the transient, at 15 to 40 CPU-s an operating point)."""
    import noise  # the raw reader (noise imports this module)
    iv, idd = rail_targets(figs)
    need(figs, ["vref_v"], "paths")
    text = deck(iv, idd)
    if OP_MARK not in text:
        raise sim.SimError("path_supply.sp: its operating-point marker is gone")
    raw = os.path.join(sim.workdir("path_supply_op"), "op.raw")
    text = text.replace(OP_MARK, f"set filetype=ascii\nwrite {raw} all", 1)
    printed = sim.run(text, "path_supply_nodeset")[0]
    check_op(printed, "path", figs, "path_supply")
    values = seed_nets({k: float(v[0]) for k, v in noise.read_raw_ascii(raw).items()})
    os.remove(raw)
    c = sim.corner()
    how = (f"The supply network's nodeset for path_supply.sp and noise_supply.sp (bench/paths.py puts it\n"
           f"in at their marker): every net of the network and its loads at the operating point that\n"
           f"path_supply.sp found at {c['name']} ({c['vdd']} V, {c['temp']} C), written by\n"
           f"`python3 bench/paths.py --figs FILE --nodeset`. Remake it when a cell of the network or its\n"
           f"loads changes: a net that is gone fails the run (ngspice only warns), and values far from\n"
           f"the new point make direct Newton fail, so the decks fall back on gmin stepping, source\n"
           f"stepping and the transient (correct, at 15 to 40 CPU-s an operating point).")
    with open(os.path.join(DECKS, NODESET), "w") as f:
        f.write(nodeset_text(values, how))
    return len(values)


def complex_of(printed, p, f):
    """H_p at f MHz from the deck's printed real and imaginary parts."""
    re_, im_ = f"path_{p}_{f}mhz_re", f"path_{p}_{f}mhz_im"
    for k in (re_, im_):
        if k not in printed:
            raise sim.SimError(f"path_supply: {k} not printed")
        if not math.isfinite(printed[k]):
            raise sim.SimError(f"path_supply: {k} not finite")
    fk = printed.get(f"path_freq_{f}mhz_hz")
    if fk is None or abs(fk - f * 1e6) > 1e-6 * f * 1e6:
        raise sim.SimError(f"path_supply: the sweep point for {f} MHz is at {fk} Hz")
    return complex(printed[re_], printed[im_])


def read(printed):
    """{name: value} of magnitude and phase (degrees, (-180, 180]) for every path and tone."""
    out = {}
    for p in PATHS:
        for f in TONES_MHZ:
            h = complex_of(printed, p, f)
            if h == 0:
                raise sim.SimError(f"path_supply: {p} at {f} MHz is exactly 0 (no path: a broken deck)")
            deg = math.degrees(math.atan2(h.imag, h.real))
            out[f"path_{p}_{f}mhz_mag"] = abs(h)
            out[f"path_{p}_{f}mhz_deg"] = 180.0 if deg == -180.0 else deg
        # the worst tone of the path (DR-6 asks vmid and vbv >= 43 dB below vdda, 1-50 MHz)
        out[f"path_{p}_max_mag"] = max(out[f"path_{p}_{f}mhz_mag"] for f in TONES_MHZ)
    return out


def rail_currents(printed, prefix, iv, idd, who):
    """The rails' currents as run: each at its target, or above it with no sink when the loads
    draw more at rest (that excess is reported; a rail short of its target is an error)."""
    out = {}
    for rail, target in (("vddv", iv), ("vddd", idd)):
        i, sink = need(printed, [f"{prefix}_i_{rail}_ma", f"{prefix}_sink_{rail}_ma"], who)
        if i < target * 0.98 or (sink > 0 and i > target * 1.02):
            raise sim.SimError(f"{who}: {rail} carries {i:.4g} mA (sink {sink:.4g} mA), "
                               f"not its {target:.4g} mA")
        out[f"{prefix}_i_{rail}_ma"] = i
        out[f"{prefix}_{rail}_excess_ma"] = max(0.0, i - target) if sink == 0 else 0.0
    return out


def check_op(printed, prefix, figs, who):
    """The network's operating point must be the chip's: vref at the supply bench's vref_v
    (2 %), each rail within 50 mV of vref (the regulators follow it). A transient operating point
    that stopped before vref's filter settled fails here."""
    (vref_fig,) = need(figs, ["vref_v"], who)
    names = [f"{prefix}_op_vref_v", f"{prefix}_op_vddv_v", f"{prefix}_op_vddd_v"]
    vref, vddv, vddd = need(printed, names, who)
    if abs(vref - vref_fig) > 0.02 * vref_fig or abs(vddv - vref) > 0.05 or abs(vddd - vref) > 0.05:
        raise sim.SimError(f"{who}: operating point is not the chip's (vref {vref:.4g} V against "
                           f"{vref_fig:.4g} V, vddv {vddv:.4g} V, vddd {vddd:.4g} V)")


def figures(figs):
    iv, idd = rail_targets(figs)
    need(figs, ["vref_v"], "paths")
    printed = sim.run(deck(iv, idd), "path_supply")[0]
    check_op(printed, "path", figs, "path_supply")
    out = read(printed)
    out.update(rail_currents(printed, "path", iv, idd, "path_supply"))
    return out


FIG_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figs_file(path):
    """'name = value' lines (a group bench's or the blocks bench's output); other lines ignored,
    a figure line whose value is not a number raises."""
    figs = {}
    with open(path) as f:
        for line in f:
            m = FIG_LINE.match(line)
            if not m:
                continue
            try:
                figs[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                raise sim.SimError(f"{path}: figure {m.group(1)} is not a number: {m.group(2)!r}")
    return figs


def main():
    if "--figs" not in sys.argv:
        print("usage: paths.py --figs FILE [--corner C] [--nodeset]", file=sys.stderr)
        return 2
    figs = read_figs_file(sys.argv[sys.argv.index("--figs") + 1])
    if "--nodeset" in sys.argv:
        return sim.print_figures(lambda: {"path_nodeset_nets": float(make_nodeset(figs))})
    return sim.print_figures(lambda: figures(figs))


if __name__ == "__main__":
    sys.exit(main())
