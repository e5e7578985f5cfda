#!/usr/bin/env python3
"""Noise of the loop's blocks at the corner in force, as flat figures for the model.

figures(figs) takes what the earlier groups measured in the same run (pfd_reset_ps, vmid_v, vref_v,
vco_i_ma, outbuf_i_ma, div_iddd_ma, pfd_idd_ua, refbuf_i_ua, viwin_idd_ua; a missing one raises)
and runs four decks of bench/decks/:

noise_cp.sp      the pumps' output current while on (UP and DN both, the reset pulse of a locked
                 detector) and idle, the output held. The pump's own noise while on is
                     S_on(f) = S_held,on(f) - S_held,idle(f)       (A^2/Hz, one-sided)
                 (the idle one holds Rp's 4kT/Rp). The pump is on for t_on = pfd_reset_ps in each
                 T = 4 ns: its output is S_on's noise times a window w(t) of duty d = t_on/T, whose
                 cycle average is (Fourier coefficients c_k = d sinc(k d))
                     S_avg(f) = sum_k |c_k|^2 S_on(|f - k f_ref|),
                 so white noise is weighted by d (sum_k |c_k|^2 = d) and slow (1/f) noise by d^2:
                 the averaged 1/f corner is about d times the corner while on.
                   -> noise_cp_p_a2_hz, noise_cp_p_fc_hz, noise_cp_i_a2_hz, noise_cp_i_fc_hz
                 (white level and corner of S_avg, fitted as below; the current into vp / vi)
noise_supply.sp  vddv, vddd, vmid, vbv: the supply network with the chip's loads (see the deck)
                   -> noise_<node>_v2_hz, noise_<node>_fc_hz (V^2/Hz one-sided, Hz)
noise_edges.sp   the detector's edges: ref through refbuf, 8 GHz through the divider to fb, both
                 into the pfd with its real loads (both pumps, lockwin). For each cell on those
                 paths the switching nodes are traced back from its output's edge: each step goes
                 to the node in the fan-in (gates of the devices on it, the far end of their
                 channels, of R and C) that crossed the middle of its swing last before it, until
                 the cell's input (ports and internal nodes found from the netlist; no internal
                 name is written here). At a node's crossing t* the cell is rebuilt with every one
                 of its nodes held at its value at t* (exactly the bias of that switching instant,
                 capacitor currents aside), the switching node held by a sensing source: its
                 current I is what slews the node (C dv/dt at t*) and its noise S_i (at 1 GHz,
                 white) the noise of the devices on that node. Noise that flows for the time tau
                 in which the node swings from its start to t* moves the crossing by q/I:
                     sigma_t^2 = S_i tau / (2 I^2)      (tau = 1.25 (t* - t_10%), a linear ramp)
                 A node with a differential partner (CML: opposite edges over the same range,
                 below 0.6 of the rail, together) counts at the instant their difference crosses 0:
                     sigma_t^2 = (sigma_1^2 s_1^2 + sigma_2^2 s_2^2) / (|s_1| + |s_2|)^2.
                 A node that no conduction current slews (under 1 fF effective: a gate fed through
                 a coupling capacitor, moved by the node before it) is left out and counted
                 (noise_<path>_skipped). A path's sigma_t^2 is the sum over its nodes. Each edge
                 is white from cycle to cycle, so at the 250 MHz detector input
                     L = 10 log10(4 pi^2 f_ref sigma_t^2)   dBc/Hz
                   -> noise_div_pn_dbc (fb's rising edge from the VCO's edge: two CML /2,
                      cml2cmos, three TSPC /2), noise_pfd_pn_dbc (ref to UPB falling and fb to DN
                      rising, the edges that switch the pumps' outputs, in quadrature),
                      noise_refbuf_pn_dbc (ref to refbuf's output rising), with noise_<path>_jit_fs
                 This is an estimate: tau's choice alone moves sigma_t by about sqrt(2) either way.
noise_outbuf.sp  outbuf and the sampler's gate: the gate's noise at the buffer's balanced point
                 over the gate's slew where it crosses vb; 10 kHz-100 MHz plus the white part
                 that sampling at 8 GHz folds into that band -> noise_outbuf_jit_fs (rms, fs)

Fits: white + 1/f with a roll-off, S(f) = S_w (1 + f_c/f) / (1 + (f/f_p)^2), least squares in
relative error over 10 kHz-100 MHz. S_w and f_c are the figures the interface names; f_p
(noise_<x>_pole_hz, 10 GHz = no roll-off in the band) says where the node's own filtering ends
the white part (the buffers' and regulators' outputs roll off inside the band: a model that takes
S_w flat to 100 MHz overstates them there). noise_<x>_fit_db is the worst distance (dB) of the
fit from the spectrum in the band; noise_<x>_rms_uv the spectrum's own integral, for a check.

    python3 bench/noise.py --figs FILE [--corner C]   (FILE: 'name = value' lines of the earlier
                                                     groups at that corner, e.g. the blocks bench's)
"""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import paths  # noqa: E402
import sim  # noqa: E402

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
F_REF = 250e6
BAND = (10e3, 100e6)
F_VCO = 8e9

# ---------------------------------------------------------------- spectra and fits


NZ_LINE = re.compile(r"^nz\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def parse_spectra(log, names, min_points=20):
    """The 'nz NAME FREQ PSD' lines a deck echoes -> {name: (f, S)}. A garbled nz line, a
    missing name, too few points, frequencies not rising or a PSD not finite and >= 0 raise."""
    got = {}
    for line in log.splitlines():
        if not line.startswith("nz"):
            continue
        m = NZ_LINE.match(line)
        if not m:
            raise sim.SimError(f"garbled spectrum line: {line!r}")
        try:
            f, s = float(m.group(2)), float(m.group(3))
        except ValueError:
            raise sim.SimError(f"garbled spectrum line: {line!r}")
        got.setdefault(m.group(1).lower(), []).append((f, s))
    out = {}
    for n in names:
        pts = got.get(n)
        if not pts or len(pts) < min_points:
            raise sim.SimError(f"spectrum {n}: {0 if not pts else len(pts)} points printed, "
                               f"{min_points} needed")
        f = np.array([p[0] for p in pts])
        s = np.array([p[1] for p in pts])
        if not np.all(np.isfinite(f)) or not np.all(np.isfinite(s)) or np.any(s < 0):
            raise sim.SimError(f"spectrum {n}: a value is not finite or is negative")
        if np.any(np.diff(f) <= 0):
            raise sim.SimError(f"spectrum {n}: frequencies do not rise")
        out[n] = (f, s)
    return out


POLE_GRID = np.logspace(5, 10, 101)  # 100 kHz to 10 GHz; the top means no roll-off in the band


def fit_white_flicker(f, s, band=BAND):
    """S(f) = S_w (1 + f_c/f) / (1 + (f/f_p)^2) fitted in relative error over the band: S_w and
    f_c by linear least squares at each f_p of a grid, the f_p with the least error kept (the
    grid's top, 10 GHz, when the spectrum does not roll off in the band). Returns (S_w, f_c, f_p,
    worst deviation in dB over the band). A spectrum with no 1/f part gets f_c = 0."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    sel = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if sel.sum() < 4:
        raise sim.SimError(f"fit: {sel.sum()} points in the band, 4 needed")
    fb, sb = f[sel], s[sel]
    if np.any(sb <= 0):
        raise sim.SimError("fit: a PSD of 0 in the band")
    best = None
    for fp in POLE_GRID:
        g = 1 / (1 + (fb / fp) ** 2)
        A = np.column_stack([g / sb, g / (fb * sb)])
        (a, b), *_ = np.linalg.lstsq(A, np.ones_like(fb), rcond=None)
        if b < 0:  # no 1/f part: the white level alone, in the same relative error
            a, b = float(np.sum(g / sb) / np.sum((g / sb) ** 2)), 0.0
        if not a > 0:
            continue
        err = float(np.sum(((a + b / fb) * g / sb - 1) ** 2))
        if best is None or err < best[0] * (1 - 1e-9):
            best = (err, float(a), float(b), float(fp))
    if best is None:
        raise sim.SimError("fit: no positive white level at any roll-off")
    _, a, b, fp = best
    model = (a + b / fb) / (1 + (fb / fp) ** 2)
    dev = float(np.max(np.abs(10 * np.log10(model / sb))))
    return a, b / a, fp, dev


def band_integral(f, s, band=BAND):
    """Integral of S over the band (trapezoids in log-log interpolation on the printed points)."""
    g = np.logspace(math.log10(band[0]), math.log10(band[1]), 400)
    sg = interp_loglog(f, s, g)
    return float(np.trapezoid(sg, g)) if hasattr(np, "trapezoid") else float(np.trapz(sg, g))


def interp_loglog(f, s, x):
    """S at x, interpolated in log-log; held at the end values outside the printed range."""
    f = np.asarray(f, float)
    s = np.maximum(np.asarray(s, float), 1e-300)
    x = np.clip(np.asarray(x, float), f[0], f[-1])
    return np.exp(np.interp(np.log(x), np.log(f), np.log(s)))


def window_average(f, s_on, duty, f_eval, f_ref=F_REF):
    """Cycle average of noise S_on switched on for a fraction duty of each reference cycle:
    S_avg(f) = sum_k |c_k|^2 S_on(|f - k f_ref|), c_k = duty sinc(k duty). Harmonics beyond the
    printed spectrum take its last value (the rest of sum |c_k|^2 = duty)."""
    if not 0 < duty < 1:
        raise sim.SimError(f"pump on-time fraction {duty} is not in (0, 1)")
    f = np.asarray(f, float)
    kmax = int(f[-1] // f_ref)
    k = np.arange(-kmax, kmax + 1)
    ck2 = (duty * np.sinc(k * duty)) ** 2
    tail = duty - ck2.sum()
    out = []
    for fe in np.atleast_1d(f_eval):
        fk = np.abs(fe - k * f_ref)
        out.append(np.sum(ck2 * interp_loglog(f, s_on, fk)) + max(tail, 0.0) * s_on[-1])
    return np.array(out)


def pn_dbc(sigma_t, f_ref=F_REF):
    """Phase-noise floor (dBc/Hz) of an edge at f_ref whose timing is white with rms sigma_t."""
    if not sigma_t > 0:
        raise sim.SimError(f"edge jitter {sigma_t} is not positive")
    return 10 * math.log10(4 * math.pi ** 2 * f_ref * sigma_t ** 2)


def deck(name, knobs=None):
    with open(os.path.join(DECKS, name)) as f:
        t = f.read()
    for old, new in (knobs or {}).items():
        if old not in t:
            raise sim.SimError(f"{name}: knobs line {old!r} is gone")
        t = t.replace(old, new)
    return t


# ---------------------------------------------------------------- pumps


def pump_figures(figs, printed, log):
    (reset_ps,) = paths.need(figs, ["pfd_reset_ps"], "noise (pumps)")
    duty = reset_ps * 1e-12 * F_REF
    sp = parse_spectra(log, ["np1", "np0", "ni1", "ni0"])
    out = {"noise_cp_duty": duty}
    for pump, on, idle in (("cp_p", "np1", "np0"), ("cp_i", "ni1", "ni0")):
        f, s1 = sp[on]
        f0, s0 = sp[idle]
        if len(f0) != len(f) or np.any(np.abs(f0 / f - 1) > 1e-6):
            raise sim.SimError(f"{pump}: on and idle spectra on different frequencies")
        s_on = np.maximum(s1 - s0, 0.0)
        fe = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 41)
        s_avg = window_average(f, s_on, duty, fe)
        w, fc, fp, dev = fit_white_flicker(fe, s_avg)
        out[f"noise_{pump}_a2_hz"] = w
        out[f"noise_{pump}_fc_hz"] = fc
        out[f"noise_{pump}_pole_hz"] = fp
        out[f"noise_{pump}_fit_db"] = dev
        # while on, before the weighting (for a check: white x duty, corner / duty)
        w_on, fc_on, _, _ = fit_white_flicker(f, s_on)
        out[f"noise_{pump}_on_a2_hz"] = w_on
        out[f"noise_{pump}_on_fc_hz"] = fc_on
    return out


# ---------------------------------------------------------------- supply network


def supply_figures(log):
    sp = parse_spectra(log, ["vddv", "vddd", "vmid", "vbv"])
    out = {}
    for n, (f, s) in sp.items():
        w, fc, fp, dev = fit_white_flicker(f, s)
        out[f"noise_{n}_v2_hz"] = w
        out[f"noise_{n}_fc_hz"] = fc
        out[f"noise_{n}_pole_hz"] = fp
        out[f"noise_{n}_fit_db"] = dev
        out[f"noise_{n}_rms_uv"] = math.sqrt(band_integral(f, s)) * 1e6
    return out


# ---------------------------------------------------------------- edges (divider, pfd, refbuf)

PININFO = re.compile(r"^\*\.PININFO\s+(.*)$", re.I)


def parse_subckts(text):
    """{name: {'ports': [...], 'dirs': {port: I|O|B}, 'lines': [device/instance lines]}}"""
    subs, cur = {}, None
    lines = text.splitlines()
    joined = []
    for l in lines:  # join '+' continuation lines
        if l.startswith("+") and joined:
            joined[-1] += " " + l[1:]
        else:
            joined.append(l)
    for l in joined:
        s = l.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            tok = low.split()
            cur = {"ports": [t for t in tok[2:] if "=" not in t], "dirs": {}, "lines": []}
            subs[tok[1]] = cur
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            m = PININFO.match(s)
            if m:
                for item in m.group(1).split():
                    p, _, d = item.partition(":")
                    cur["dirs"][p.lower()] = d.upper()
            elif low and low[0] in "xmrclqdv" and not low.startswith("*"):
                cur["lines"].append(low)
    return subs


def instance_nodes(line):
    """Nodes and model/subckt name of a device or instance line (tokens before the first k=v)."""
    tok = []
    for t in line.split()[1:]:
        if "=" in t:
            break
        tok.append(t)
    return tok[:-1], tok[-1]


def flatten(top_lines, subs, prefix=""):
    """Leaf instances reached from top-level instance lines: {path: (cell, {port: net})}.
    A leaf is a subckt whose body has no instance of another subckt of `subs`."""
    leaves = {}

    def walk(line, pre, netmap):
        nodes, cell = instance_nodes(line)
        name = line.split()[0]
        path = pre + name
        sub = subs.get(cell)
        if sub is None:
            return
        if len(nodes) != len(sub["ports"]):
            raise sim.SimError(f"{path}: {len(nodes)} nodes for {cell}'s {len(sub['ports'])} ports")
        pmap = {p: netmap(n) for p, n in zip(sub["ports"], nodes)}
        children = [l for l in sub["lines"] if l.startswith("x") and instance_nodes(l)[1] in subs]
        if not children:
            leaves[path] = (cell, pmap)
            return

        def inner(n, pmap=pmap, path=path):
            return pmap[n] if n in pmap else (n if n == "0" else f"{path}.{n}")
        for c in children:
            walk(c, path + ".", inner)

    for l in top_lines:
        walk(l, prefix, lambda n: n)
    return leaves


def cell_nodes(cell, subs):
    """Internal nodes of a leaf cell (its devices' nodes that are not ports)."""
    sub = subs[cell]
    seen = []
    for l in sub["lines"]:
        for n in instance_nodes(l)[0]:
            if n not in sub["ports"] and n != "0" and n not in seen:
                seen.append(n)
    return seen


def read_raw_ascii(path):
    """ngspice ascii raw file -> {vector name (lowercase, without v()): array}."""
    with open(path) as f:
        txt = f.read()
    if "\nValues:\n" not in txt or "\nVariables:\n" not in txt:
        raise sim.SimError(f"{path}: not an ascii raw file")
    hdr, vals = txt.split("\nValues:\n", 1)
    names = []
    for l in hdr.split("\nVariables:\n", 1)[1].strip().splitlines():
        parts = l.split()
        if len(parts) < 3:
            raise sim.SimError(f"{path}: garbled variable line {l!r}")
        names.append(re.sub(r"^v\((.*)\)$", r"\1", parts[1].lower()))
    nv = len(names)
    tok = vals.split()
    if len(tok) % (nv + 1):
        raise sim.SimError(f"{path}: {len(tok)} values do not fill rows of {nv}")
    a = np.array(tok, dtype=object).reshape(-1, nv + 1)[:, 1:].astype(float)
    return {n: a[:, i] for i, n in enumerate(names)}


def crossings(t, v, level):
    """[(time, +1 rising | -1 falling)] where v crosses level, linearly interpolated (a sample
    exactly at the level counts as above it, so it makes one crossing, not two)."""
    d = np.asarray(v, float) - level
    above = d >= 0
    out = []
    for i in np.nonzero(above[1:] != above[:-1])[0]:
        tc = t[i] + (t[i + 1] - t[i]) * (-d[i]) / (d[i + 1] - d[i])
        out.append((float(tc), 1 if above[i + 1] else -1))
    return out


def value_at(t, v, tc):
    return float(np.interp(tc, t, v))


def slope_at(t, v, tc):
    i = int(np.clip(np.searchsorted(t, tc) - 1, 0, len(t) - 2))
    lo, hi = max(i - 1, 0), min(i + 2, len(t) - 1)
    return float((v[hi] - v[lo]) / (t[hi] - t[lo]))


def sig(wave, nets):
    """A signal: one net (single-ended) or the difference of two (a differential pair)."""
    return wave[nets[0]] if len(nets) == 1 else wave[nets[0]] - wave[nets[1]]


def sig_level(wave, nets):
    if len(nets) == 2:
        return 0.0
    v = wave[nets[0]]
    return 0.5 * (v.min() + v.max())


def switching_nodes(wave, t, nodes, t0, t1, min_swing=0.1):
    """Every crossing of the middle of its swing in (t0, t1] by a node that swings at least
    min_swing: [(node, t*, dir, (lo, hi), slope, t_10)], t_10 the time that edge left 10 % of
    the swing (nan if before the saved window)."""
    found = []
    for n in nodes:
        v = wave.get(n)
        if v is None:
            raise sim.SimError(f"node {n} was not saved")
        lo, hi = float(v.min()), float(v.max())
        if hi - lo < min_swing:
            continue
        for tc, d in crossings(t, v, 0.5 * (lo + hi)):
            if not t0 < tc <= t1:
                continue
            start = lo + 0.1 * (hi - lo) if d > 0 else hi - 0.1 * (hi - lo)
            before = [c[0] for c in crossings(t, v, start) if c[0] < tc]
            found.append((n, tc, d, (lo, hi), slope_at(t, v, tc), before[-1] if before else math.nan))
    return found


def hold_deck(cases, subs):
    """One deck: for each case (cell, {node: volts at t*}, switching node) a fresh instance with
    every node held, the switching node through a sensing source read by a 1-ohm CCVS; the noise
    of each sensed current at 1 GHz and each held current."""
    lines = ["noise_hold: each switching node's current and its noise at its switching instant",
             "* written by bench/noise.py from noise_edges.sp's saved window (see its docstring)"]
    for k, (cell, volts, node) in enumerate(cases):
        ports = subs[cell]["ports"]
        pn = [f"h{k}_{p}" for p in ports]
        lines.append(f"xh{k} {' '.join(pn)} {cell}")
        for p, n in zip(ports, pn):
            target = n if p != node else None
            if target:
                lines.append(f"vh{k}_{p} {n} 0 dc {volts[p]:.6g}")
        for n, v in volts.items():
            if n in ports or n == node:
                continue
            lines.append(f"vh{k}_i_{n} xh{k}.{n} 0 dc {v:.6g}")
        sense_node = f"h{k}_{node}" if node in ports else f"xh{k}.{node}"
        lines.append(f"vs{k} {sense_node} 0 dc {volts[node]:.6g}")
        lines.append(f"hs{k} ns{k} 0 vs{k} 1")
    lines += ["vac nac 0 dc 0 ac 1", "rac nac 0 1k", ".options method=trap", ".control",
              "set num_threads=1", "op"]
    for k in range(len(cases)):
        lines.append(f'echo "hold_i_{k} = $&i(vs{k})"')
    # one noise analysis a case; the plot changes with each, so the loop runs over names
    lines.append("foreach k " + " ".join(str(k) for k in range(len(cases))))
    # one frequency: ngspice makes the spectrum's plot only (no integrated one) and selects it
    lines.append("  noise v(ns{$k}) vac lin 1 1g 1g")
    lines.append("  let s = onoise_spectrum^2")
    lines.append('  echo "hold_s_{$k} = $&s"')
    lines.append("end")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


EDGES_RUN = "tran 2p 12n 0 2p"
TREF_LINE = re.compile(r"^\.param tref=([0-9.]+)n$", re.M)
WINDOW = (1.6e-9, 1.4e-9)   # saved before and after fb's edge: the chain's delay (0.57-0.83 ns)
                            # with its first input edge, and DN after fb with the reset at slow


def edges_deck():
    """noise_edges.sp with the divider's shunts (paths.shunt_lines) at its marker."""
    text = deck("noise_edges.sp")
    if paths.SHUNT_MARK not in text:
        raise sim.SimError("noise_edges.sp: its shunts marker is gone")
    return text.replace(paths.SHUNT_MARK, paths.shunt_lines(paths.read_nodeset()), 1)


def rising(wave, net):
    t = wave["time"]
    return [c[0] for c in crossings(t, wave[net], sig_level(wave, [net])) if c[1] > 0]


def edge_timing(wave, tref):
    """From the first run (tref s): fb's second rising edge and the tref that puts refbuf's output
    on it (the reference's period is 1 / F_REF)."""
    for net in ("time", "fb", "refd"):
        if net not in wave:
            raise sim.SimError(f"noise_edges: {net} not in the first run's record")
    fb, rd = rising(wave, "fb"), rising(wave, "refd")
    if len(fb) < 2 or not rd:
        raise sim.SimError(f"noise_edges: {len(fb)} fb and {len(rd)} refd rising edges in the first "
                           "run, 2 and 1 needed")
    return fb[1], tref + (fb[1] - rd[0]) % (1 / F_REF)


def edge_text(text, tref, t_fb, saves, raw):
    """The deck run with tref, saves written into raw: the whole first run (t_fb None), or the
    window around t_fb."""
    if len(TREF_LINE.findall(text)) != 1:
        raise sim.SimError("noise_edges.sp: its '.param tref=...n' line is gone")
    for mark in (EDGES_RUN, "write edges.raw", "* saves"):
        if mark not in text:
            raise sim.SimError(f"noise_edges.sp: its line {mark!r} is gone")
    text = TREF_LINE.sub(f".param tref={tref * 1e9:.6f}n", text)
    if t_fb is not None:
        text = text.replace(EDGES_RUN, f"tran 2p {(t_fb + WINDOW[1]) * 1e9:.4f}n "
                                       f"{(t_fb - WINDOW[0]) * 1e9:.4f}n 2p")
    text = text.replace("write edges.raw", f"write {raw}")
    return text.replace("* saves", "\n".join(f".save v({n})" for n in saves))


def edge_setup():
    """The edges deck's first run, and the second's text with a .save for every node of the cells
    on the paths; its leaves and fb's edge."""
    subs = parse_subckts(sim.cells_text() + "\n" + sim.levels_text())
    text = edges_deck()
    body = text.split("\n.control")[0]
    top = [l.strip().lower() for l in body.splitlines()[1:] if l.strip().lower().startswith("x")]
    leaves = flatten(top, subs)
    saves = set()
    for path, (cell, pmap) in leaves.items():
        saves.update(n for n in pmap.values() if n != "0")
        saves.update(f"{path}.{n}" for n in cell_nodes(cell, subs))
    raw_dir = sim.workdir("noise_edges_raw")
    m = TREF_LINE.search(text)
    if not m:
        raise sim.SimError("noise_edges.sp: its '.param tref=...n' line is gone")
    first = os.path.join(raw_dir, "first.raw")
    sim.run(edge_text(text, float(m.group(1)) * 1e-9, None, ["fb", "refd"], first), "noise_edges_find")
    t_fb, tref = edge_timing(read_raw_ascii(first), float(m.group(1)) * 1e-9)
    os.remove(first)
    raw = os.path.join(raw_dir, "edges.raw")
    return edge_text(text, tref, t_fb, sorted(saves), raw), subs, leaves, raw, t_fb


# the signal ports of the cells on the paths: (inputs, outputs); a pair is differential
SIGNAL_PORTS = {
    "cml_div2": (("ip", "in"), ("op", "on")),
    "cml_div2_in": (("ip", "in"), ("op", "on")),
    "cml2cmos": (("ip", "in"), ("out",)),
    "tspc_div2": (("clk",), ("q",)),
    "refbuf": (("in",), ("out",)),
}


def driver_of(leaves, nets):
    for path, (cell, pmap) in leaves.items():
        sp = SIGNAL_PORTS.get(cell)
        if sp and tuple(pmap[p] for p in sp[1]) == tuple(nets):
            return path
    return None


def event_chain(leaves, wave, t, out_nets, out_dir, t_max):
    """From an output edge back through the cells that made it: [(leaf, t_in, t_out)]."""
    chain = []
    nets, direction, limit = tuple(out_nets), out_dir, t_max
    while True:
        leaf = driver_of(leaves, nets)
        if leaf is None:
            break
        cell, pmap = leaves[leaf]
        cr = [c for c in crossings(t, sig(wave, nets), sig_level(wave, nets))
              if c[0] <= limit and (direction == 0 or c[1] == direction)]
        if not cr:
            raise sim.SimError(f"{leaf}: no output edge in the saved window")
        t_out = cr[-1][0]
        in_nets = tuple(pmap[p] for p in SIGNAL_PORTS[cell][0])
        ci = [c for c in crossings(t, sig(wave, in_nets), sig_level(wave, in_nets)) if c[0] < t_out]
        if not ci:
            raise sim.SimError(f"{leaf}: no input edge before its output edge")
        chain.append((leaf, ci[-1][0], t_out))
        nets, direction, limit = in_nets, 0, ci[-1][0] + 1e-13
    return chain


def fanin(cell, subs, node):
    """Nodes that can move `node`: the gates of the MOS devices whose channel touches it, the other
    end of those channels, and the other end of any two-terminal device (R, C) on it."""
    out = set()
    for l in subs[cell]["lines"]:
        nodes, model = instance_nodes(l)
        if "mos" in model and len(nodes) >= 3:
            d, g, s = nodes[:3]
            if node in (d, s):
                out.update((g, s if node == d else d))
        elif len(nodes) >= 2 and node in nodes[:2]:
            out.add(nodes[1] if node == nodes[0] else nodes[0])
    out.discard(node)
    return out


def is_partner(a, b, full_swing):
    """Two switching records of one differential pair: opposite directions, the same range
    (within a fifth of the swing), a swing below 0.6 of the cell's rail (CML, not two
    rail-to-rail branches), crossing their middles within 0.75 of the shorter edge."""
    (lo_a, hi_a), (lo_b, hi_b) = a[3], b[3]
    sw = min(hi_a - lo_a, hi_b - lo_b)
    if max(hi_a - lo_a, hi_b - lo_b) >= 0.6 * full_swing:
        return False
    same = abs(lo_a - lo_b) < 0.2 * sw and abs(hi_a - hi_b) < 0.2 * sw
    edge = min(a[1] - a[5], b[1] - b[5])
    return bool(a[2] != b[2] and same and abs(a[1] - b[1]) < 0.6 * 1.25 * edge)


def leaf_cases(leaf, cell, pmap, subs, wave, t, t0, t1, out_port, exclude):
    """The switching nodes of one leaf on its edge from (input edge at t0) to (out_port's edge at
    t1): traced back from the output, each step to the crossing in its fan-in that came last
    before it (after t0), until the fan-in holds no such crossing (the input's turn). Nodes of
    the cell that switch in the window off that path (the other half of a state machine, a
    reset) are left out. A node with a differential partner (CML) is taken with it at the instant
    their difference crosses 0. Returns the hold cases."""
    internal = cell_nodes(cell, subs)
    full = {p: pmap[p] for p in subs[cell]["ports"]}
    full.update({n: f"{leaf}.{n}" for n in internal})
    cand = [n for n in full if n not in exclude and full[n] != "0"]
    back = {full[n]: n for n in cand}
    recs = [(back[r[0]],) + r[1:] for r in
            switching_nodes(wave, t, [full[n] for n in cand], t0 - 1e-12, t1 + 40e-12)]
    outs = [r for r in recs if r[0] == out_port]
    # the cell's rail-to-rail range (its supply's level over ground)
    full_swing = (max(float(wave[full[n]].max()) for n in cand)
                  - min(0.0, min(float(wave[full[n]].min()) for n in cand)))
    if not outs:
        raise sim.SimError(f"{leaf}: its output {out_port} does not switch between its input's "
                           f"edge and its own")

    def partner(r):
        qs = [q for q in recs if q[0] != r[0] and is_partner(r, q, full_swing)]
        if not qs:
            return None, r[1]
        q = min(qs, key=lambda q: abs(q[1] - r[1]))
        mid = 0.5 * (q[1] + r[1])
        cr = crossings(t, wave[full[r[0]]] - wave[full[q[0]]], 0.0)
        if not cr:
            return None, r[1]
        return q, min(cr, key=lambda c: abs(c[0] - mid))[0]

    cur = min(outs, key=lambda r: abs(r[1] - t1))
    path = [cur]
    while True:
        mate = partner(cur)[0]
        fi = fanin(cell, subs, cur[0])
        done = {r[0] for r in path} | ({mate[0]} if mate else set())
        prev = [q for q in recs if q[0] in fi and q[0] not in done
                and t0 - 1e-12 < partner(q)[1] < partner(cur)[1]]
        if not prev:
            break
        cur = max(prev, key=lambda q: partner(q)[1])
        path.append(cur)
    cases, seen = [], set()
    for r in path:
        q, td = partner(r)
        for x in ([r, q] if q else [r]):
            if x[0] in seen:
                continue
            seen.add(x[0])
            if not x[5] < td:
                raise sim.SimError(f"{leaf}.{x[0]}: its edge's start is not in the saved window")
            volts = {m: (0.0 if full[m] == "0" else value_at(t, wave[full[m]], td)) for m in full}
            mate = (q if x is r else r)[0] if q else None
            cases.append(dict(leaf=leaf, node=x[0], mate=mate, t=td, dir=x[2],
                              slope=slope_at(t, wave[full[x[0]]], td), tau=1.25 * (td - x[5]),
                              hold=(cell, volts, x[0])))
    return cases


def pair_up(cases):
    """Group cases into single nodes and differential pairs (their 'mate' names each other)."""
    groups, done = [], set()
    for i, a in enumerate(cases):
        if i in done:
            continue
        done.add(i)
        j = next((j for j, b in enumerate(cases) if j not in done and b["leaf"] == a["leaf"]
                  and a.get("mate") == b["node"] and b.get("mate") == a["node"]), None)
        if j is None:
            groups.append((a,))
        else:
            done.add(j)
            groups.append((a, cases[j]))
    return groups


C_MIN_FF = 1.0


def node_sigma2(s_i, i_hold, tau):
    """sigma_t^2 = S_i tau / (2 I^2) for one switching node."""
    if not i_hold or not math.isfinite(i_hold):
        raise sim.SimError("a switching node's held current is zero")
    return s_i * tau / (2 * i_hold ** 2)


def group_sigma2(members):
    """[(sigma_t^2, slope)] of one node or a differential pair -> sigma_t^2 of the crossing."""
    if len(members) == 1:
        return members[0][0]
    (v1, s1), (v2, s2) = members
    return (v1 * s1 ** 2 + v2 * s2 ** 2) / (abs(s1) + abs(s2)) ** 2


EDGE_TOL = 10e-12


def edge_figures(raw_path, subs, leaves, t_fb_first=None):
    """The paths' switching nodes in the second run's window; t_fb_first: fb's edge in the first
    run, which the second must repeat with refbuf's output on it, within EDGE_TOL (the ref edge
    now beside it moves fb by 1-2 ps through the detector's input)."""
    wave = read_raw_ascii(raw_path)
    if t_fb_first is not None:
        fb, rd = rising(wave, "fb"), rising(wave, "refd")
        if (not any(abs(f - t_fb_first) < EDGE_TOL for f in fb)
                or not any(abs(r - t_fb_first) < EDGE_TOL for r in rd)):
            raise sim.SimError(f"noise_edges: fb {fb} and refd {rd} in the window, not both at the first "
                               f"run's {t_fb_first * 1e9:.4f} ns")
    t = wave.pop("time")
    # fb's last rising edge with the DN edge after it, and the ref edge through refbuf to UPB
    def edges(net, d):
        return [c[0] for c in crossings(t, wave[net], sig_level(wave, [net])) if c[1] == d]
    fb_up, dn_up = edges("fb", 1), edges("dn", 1)
    pairs = [(f, d) for f in fb_up for d in dn_up if 0 < d - f < 1e-9]
    if not pairs:
        raise sim.SimError("noise_edges: no fb rising edge followed by DN in the saved window")
    t_fb, t_dn = pairs[-1]
    ref_up, rdup, upb_dn = edges("ref", 1), edges("refd", 1), edges("upb", -1)
    rpairs = [(r, o, u) for r in ref_up for o in rdup for u in upb_dn
              if 0 < o - r < 1e-9 and 0 < u - o < 1e-9]
    if not rpairs:
        raise sim.SimError("noise_edges: no ref edge through refbuf to UPB in the saved window")
    t_ref, t_refd, t_upb = rpairs[-1]

    paths_ = {}
    # divider: fb's rising edge back to the VCO's edge
    div_cases = []
    for leaf, t0, t1 in event_chain(leaves, wave, t, ["fb"], +1, t_fb + 1e-13):
        cell, pmap = leaves[leaf]
        div_cases += leaf_cases(leaf, cell, pmap, subs, wave, t, t0, t1, SIGNAL_PORTS[cell][1][0],
                                exclude=set(SIGNAL_PORTS[cell][0]) | {"ib"})
    paths_["div"] = div_cases
    # refbuf: ref rising to refd rising
    rb = [p for p, (c, pm) in leaves.items() if c == "refbuf" and pm["out"] == "refd"]
    pf = [p for p, (c, pm) in leaves.items() if c == "pfd"]
    if len(rb) != 1 or len(pf) != 1:
        raise sim.SimError("noise_edges: one refbuf driving refd and one pfd expected")
    cell, pmap = leaves[rb[0]]
    paths_["refbuf"] = leaf_cases(rb[0], cell, pmap, subs, wave, t, t_ref, t_refd, "out",
                                  exclude={"in"})
    # pfd: refd rising to upb falling, fb rising to dn rising
    cell, pmap = leaves[pf[0]]
    up = leaf_cases(pf[0], cell, pmap, subs, wave, t, t_refd, t_upb, "upb", exclude={"ref", "fb"})
    dn = leaf_cases(pf[0], cell, pmap, subs, wave, t, t_fb, t_dn, "dn", exclude={"ref", "fb"})
    for c in dn:
        c["leaf"] = pf[0] + ":dn"
    paths_["pfd"] = up + dn

    allc = [c for v in paths_.values() for c in v]
    if not all(paths_.values()):
        raise sim.SimError("noise_edges: a path with no switching node: " +
                           ", ".join(k for k, v in paths_.items() if not v))
    return paths_, allc


def edge_results(paths_, allc, printed):
    """sigma_t and the floor of each path. A node whose held current cannot slew it (an
    effective capacitance under C_MIN_FF: a gate reached through a coupling capacitor, moved by
    the node before it, not by a conduction current) is left out and counted."""
    out = {}
    for k, c in enumerate(allc):
        i_k, s_k = printed.get(f"hold_i_{k}"), printed.get(f"hold_s_{k}")
        if i_k is None or s_k is None:
            raise sim.SimError(f"noise_hold: case {k} ({c['leaf']} {c['node']}) not printed")
        c["c_ff"] = abs(i_k / c["slope"]) * 1e15
        c["skip"] = c["c_ff"] < C_MIN_FF
        c["sigma2"] = 0.0 if c["skip"] else node_sigma2(s_k, i_k, c["tau"])
    for name, cases in paths_.items():
        total = 0.0
        for g in pair_up(cases):
            live = [c for c in g if not c["skip"]]
            if live:
                total += group_sigma2([(c["sigma2"], c["slope"]) for c in live])
        sigma = math.sqrt(total)
        out[f"noise_{name}_jit_fs"] = sigma * 1e15
        out[f"noise_{name}_pn_dbc"] = pn_dbc(sigma)
        out[f"noise_{name}_nodes"] = float(sum(not c["skip"] for c in cases))
        out[f"noise_{name}_skipped"] = float(sum(c["skip"] for c in cases))
    return out


# ---------------------------------------------------------------- outbuf


def outbuf_figures(printed, log):
    (slew_mv_ps,) = paths.need(printed, ["noise_ob_slew_mv_per_ps"], "noise_outbuf")
    slew = slew_mv_ps * 1e9  # V/s
    if not slew > 0:
        raise sim.SimError("noise_outbuf: the gate's slew is not positive")
    f, s = parse_spectra(log, ["gate"])["gate"]
    vband = band_integral(f, s, BAND)
    vall = band_integral(f, s, (f[0], f[-1]))
    # the band itself plus the white part that 8 GHz sampling folds into 2 x 100 MHz of 8 GHz
    jit = math.sqrt(vband + vall * 2 * BAND[1] / F_VCO) / slew
    return {"noise_outbuf_jit_fs": jit * 1e15, "noise_outbuf_edge_fs": math.sqrt(vall) / slew * 1e15,
            "noise_outbuf_slew_mv_per_ps": slew_mv_ps}


# ---------------------------------------------------------------- all


def figures(figs):
    vmid, = paths.need(figs, ["vmid_v"], "noise")
    paths.need(figs, ["pfd_reset_ps", "vref_v"], "noise")
    iv, idd = paths.rail_targets(figs)
    edges_text, subs, leaves, raw, t_fb = edge_setup()
    runs = sim.run_many([
        ("noise_cp", deck("noise_cp.sp", {".param vmidval=0.6 vival=0.6":
                                          f".param vmidval={vmid:.6g} vival=0.6"})),
        ("noise_supply", paths.network_deck("noise_supply.sp", iv, idd)),
        ("noise_edges", edges_text),
        ("noise_outbuf", deck("noise_outbuf.sp")),
    ], logs=True)
    out = {}
    (vref_fig,) = paths.need(figs, ["vref_v"], "noise")
    (vref_cp,) = paths.need(runs["noise_cp"][0], ["noise_cp_op_vref_v"], "noise_cp")
    if abs(vref_cp - vref_fig) > 0.02 * vref_fig:
        raise sim.SimError(f"noise_cp: vref {vref_cp:.4g} V, not the supply bench's {vref_fig:.4g} V")
    out.update(pump_figures(figs, *runs["noise_cp"]))
    paths.check_op(runs["noise_supply"][0], "noise_sup", figs, "noise_supply")
    out.update(paths.rail_currents(runs["noise_supply"][0], "noise_sup", iv, idd, "noise_supply"))
    out.update(supply_figures(runs["noise_supply"][1]))
    out.update(outbuf_figures(*runs["noise_outbuf"]))
    if not os.path.exists(raw):
        raise sim.SimError(f"noise_edges: {raw} not written")
    paths_, allc = edge_figures(raw, subs, leaves, t_fb)
    os.remove(raw)  # a waveform: read, not kept
    printed, _ = sim.run(hold_deck([c["hold"] for c in allc], subs), "noise_hold")
    out.update(edge_results(paths_, allc, printed))
    return out


def main():
    if "--figs" not in sys.argv:
        print("usage: noise.py --figs FILE [--corner C]", file=sys.stderr)
        return 2
    figs = paths.read_figs_file(sys.argv[sys.argv.index("--figs") + 1])
    return sim.print_figures(lambda: figures(figs))


if __name__ == "__main__":
    sys.exit(main())
