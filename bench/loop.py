#!/usr/bin/env python3
"""The loop bench at the corner in force: the architecture's two loop runs (Loop runs) and the
model comparison.

First the block figures the runs are fitted to, measured here at this corner (no cache): the VCO
group (bench/vco.py: the curve, the band, K_p, K_i, vco_i_ma), the divider group (current and
delay), the pump group (I_i, C_int; the model's inputs), and the io group's outbuf and refbuf decks
(the output buffer's current on vddv, the receiver's delay).

Run 1, settling (bench/decks/loop_settle.sp; R3-2, R3-17): the VCO and the divider behavioural,
fitted to those figures and drawing their measured currents from ldo_v and ldo_d; bias, vrefs,
both regulators, refbuf, pfd, both pumps and the windows as transistors; the reference through
50 Ohm with 80 ps edges (R3-4). It starts with the first fb edge S_TLAG after the first reference
edge and vi where the VCO bench's curve is S_FOFF off 32 f_ref (the start's true frequency error,
with vbv, vddv and vp as the operating point leaves them, is printed: settle_foff_mhz), runs
settle_cycles() reference cycles (>= 5/omega_z), then takes a reference phase step of S_DSTEP
for S_AFTER cycles. Settled is judged over the S_WINDOW
cycles before the step (loopmeas.settling): settled_phase_ps, settle_halves_ps,
settle_vi_slope_mv, settle_vp_dev_mv against settle_vp_ripple_mv.

Run 2, the whole transistor loop started in lock (bench/decks/loop.sp on spice/thulc8.sp; R3-3,
R3-15): vi is bisected (bracketed secant) on the same deck with the reference held low and the
pumps off, so that the VCO runs with its regulator, references, bias and loads (divider, output
buffer) at vp = vmid, until its frequency over BIS_WIN is 32 f_ref within BIS_TOL. The first free
run is in the band that the VCO bench's curve scaled by LOOP_VS_BENCH points to; it is kept when
the vi that run points to lies inside viwin's thresholds, else the band is chosen again from the
ratio it reads (whole_band). The main run
starts from that vi with the reference's first edge placed on a feedback edge of the accepted run
less the receiver's delay and the static phase that the detector and pumps hold at that vi
(bench/pfdcp.py's decks, nominal devices), enables the pumps 1 ns later and runs W_CYCLES cycles
with the reference edge moved +50 ps and then -50 ps (W_STEPS); beside it runs its twin, the same
deck with the edges not moved, whose edge errors are the steps' baseline (the loop is not quite at
rest when the first step comes, and a line through the cycles before it, carried on, misses).
Judged: loop_count_errors (fb cycles whose VCO count is not 32, every whole fb cycle of the run),
loop_err_max_ps, loop_err_shrinks, loop_vi_slope_ratio (vi's change a cycle, vi a mean over 8 VCO
cycles, against I_i e / C_int, I_i cp_i's DC current as bias_cgm sets it). power_mw is its mean
power from the 1.2 V supply from the first reference edge on.

step_err_pct: the model's phase step (model.loop.step_response with model.params.from_figures of
the figures above) against run 1's step and run 2's two steps; the worse, % of the step.

Records (waveforms) go to $SIGNOFF_DIR or build/loop/CORNER: settle.txt, bisect_N.txt, whole.txt,
whole_twin.txt, and the per-cycle tables settle_edges.csv, whole_edges.csv, whole_twin_edges.csv
(never committed).
"""
import concurrent.futures as cf
import inspect
import json
import math
import os
import resource
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import divider  # noqa: E402
import model.params  # noqa: E402
import loopmeas as lm  # noqa: E402
import pfdcp  # noqa: E402
import pump  # noqa: E402
import sim  # noqa: E402
import vco  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF
N = 32
VP_VI_WINDOW = 8 / (N * FREF)   # vp, vi: means over 8 VCO cycles (the tank's ripple on vi)
F_TARGET = N * FREF
DECKS = os.path.join(sim.ROOT, "bench/decks")

# ---- run 1: settling
S_TREF0 = 2e-9        # first reference edge
S_TLAG = 0.7e-9       # the first fb edge this much after it (>= 0.5 ns at the detector)
S_FOFF = -12e6        # the curve's frequency at the starting vi, from 32 f_ref (-0.15 %)
S_CYCLES_MIN = 375    # reference cycles before the step: at least 1.5 us, and >= 5 / omega_z
                      # (omega_z from the figures measured here; 1 / 0.26 us at tt)
S_WINDOW = 50         # the settled window: the last 50 cycles before the step
S_DSTEP = 100e-12     # the reference edge's delay from the step on
S_AFTER = 60          # cycles after the step (0.24 us, six times the loop's 1 / (2 pi f_c))
S_TMAX = "400p"       # largest time step: no 8 GHz node in this run. The kit's OSDI transistors
                      # give ngspice no truncation error, so steps are set by this bound and by the
                      # reference's PULSE corners (which resolve each edge; fb lies near them in
                      # lock). At tt over 30 cycles it read the edge error within 2.5 ps of a 10 ps
                      # bound (4x the cost) once inside 20 ps.
S_OPTIONS = ("rshunt=1e9", "rshunt=1e12")
# tried in this order, the second only when the first's operating point fails: with 1e12 the fast
# corner stopped on "timestep too small" at vbv after 227 ns; with 1e9 the operating point failed
# once at tt ("trouble with node vmid"). vi leaks 0.6 nA from 20 pF at 1e9: 1e-4 mV a cycle.
DIV_DELAY_DEFAULT_PS = 200.0   # used only while bench/divider.py prints no div_delay_ps
CINT_SCHEMATIC = 20e-12        # used only while bench/pump.py prints no cp_i_cint_pf

# ---- run 2: the whole transistor loop
T_STEP = "4p"         # 31 steps a VCO cycle (architecture: kit-notes; the loop's cost)
BIS_NS = 16.0         # length of each bisection run
BIS_WIN = (10e-9, 16e-9)   # where the VCO's frequency is read (its start and vddv's dip are over)
BIS_TOL = 1e-4        # 0.01 %
BIS_MAX = 7
CPOFF_TREF0 = 2e-9    # the R2-1 run's reference: from 2 ns on, any phase
VI_HOLD_HINT = 0.6    # V, vi's nodeset when held at vmid: without it the R2-1 run's operating point
                      # failed at fast (band 98; the deck alone by hand, 24 Dec 02:20-02:32 UTC)
BAND_TRIES = 3        # bands tried by the bisection: the first choice, then as its runs read
VIWIN = (0.5, 0.7)    # V, viwin's lo and hi thresholds (architecture: Blocks and ports)
LOOP_VS_BENCH = 1.014    # the whole loop's VCO against the VCO bench's curve, the first run's guess
                      # (vbv from vrefs 0.945-0.965 V against the bench's 1.0 V, ldo_v, and the
                      # tail code, which the bench's curve holds at 0 and the loop takes from the
                      # table): 1.0140 at tt (band 92, vi 0.60; `signoff sim signoff/thulc8.toml
                      # loop --corner tt`, 23 Dec 00:10 UTC); in the CI runs of d720f5b and 901301b
                      # the bands it gave were kept at tt and slow (93, 76), and at fast the loop
                      # went 113, 84, 107. 1.006 at fast (CI run of 351a8fb) went 103, 84, 108, and
                      # band 108 read 7.818 GHz at vi 0.591 between 7.998 and 8.004 GHz at vi 0.587
                      # and 0.598, so its bisection stopped (doc/failures.md). A run that reads
                      # another ratio moves the band.
W_FIRST_NS = 6.0      # the reference starts on the first fb edge after this time
W_CYCLES = 26
W_STEPS = [(8, 50e-12), (20, -50e-12)]   # (first reference edge moved, by how much): 12 cycles
                      # apart, where a 4-6 MHz loop's response to the first is down to a third;
                      # 7 apart, the second step started inside the first's response and the
                      # model itself read its error 0.87 of its start six cycles on
W_BASE = (2, 7)       # the twin's straight line through these cycles, carried on, against the
                      # twin itself: printed for the record (loop_err_line_dev_ps)
OPTIONS = "rshunt=1e9"
NODESET = (".nodeset v(xtop.xdiv.d2p)=0.9 v(xtop.xdiv.d2n)=0.8 "
           "v(xtop.xdiv.d4p)=0.9 v(xtop.xdiv.d4n)=0.8\n")
# rshunt: the whole loop's operating point fails by gmin and source stepping (its dynamic TSPC and
# latch nodes have no DC path but leakage), and ngspice's pseudo-transient fallback leaves vref's
# 22 us filter unsettled. 1e9 Ohm on every node converges at every corner (1e10 did not at slow);
# it reads vref about 1 % low. The nodeset tips the CML latches off balance, as the chain bench does.


def out_dir():
    d = os.environ.get("SIGNOFF_DIR") or os.path.join(sim.ROOT, "build/loop", sim.corner()["name"])
    d = os.path.abspath(d)
    os.makedirs(d, exist_ok=True)
    return d


def need(figs, name):
    if name not in figs or not math.isfinite(figs[name]):
        raise sim.SimError(f"loop: figure {name} was not measured")
    return figs[name]


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# ---------------------------------------------------------------- block figures and fits

def block_figures():
    """The figures the runs are fitted to, measured at this corner."""
    figs = dict(vco.figures())
    for extra in ("supply_figures",):
        if hasattr(vco, extra) and not {"vco_push_vddv_mhz_per_v", "vco_kvbv_mhz_per_v"} <= set(figs):
            figs.update(getattr(vco, extra)())
    figs.update(divider.figures(["div_chain"]))
    figs.update(pump.model_figures())
    io = sim.run_many([(n, open(os.path.join(DECKS, n + ".sp")).read()) for n in ("outbuf", "refbuf")])
    figs["outbuf_i_ma"] = need(io["outbuf"], "outbuf_i_ma")
    figs["refbuf_delay_ps"] = need(io["refbuf"], "refbuf_delay_ps")
    return figs


def vco_points(figs):
    """{vi: f} of the band's five measured points (bench/vco.py's mid band, vp = vmid)."""
    f6 = need(figs, "vco_mid_f_ghz") * 1e9
    f3 = f6 * (1 + need(figs, "vco_span_lo_pct") / 100)
    f9 = f6 * (1 + need(figs, "vco_span_hi_pct") / 100)
    return {0.3: f3, 0.45: f3 + 0.15e6 * need(figs, "vco_ki_lo_mhz_per_v"), 0.6: f6,
            0.75: f9 - 0.15e6 * need(figs, "vco_ki_hi_mhz_per_v"), 0.9: f9}


def vco_fit(figs):
    """(c0..c4) of f(vi) = sum c_k (vi - 0.6)^k through the five points, and vi(f) on a fine grid."""
    pts = vco_points(figs)
    x = np.array(sorted(pts)) - 0.6
    c = np.polyfit(x, [pts[v] for v in sorted(pts)], 4)[::-1]
    xs = np.linspace(-0.3, 0.3, 6001)
    fs = sum(ck * xs ** k for k, ck in enumerate(c))
    if np.any(np.diff(fs) <= 0):
        raise sim.SimError("the VCO's fitted f(vi) is not rising over 0.3..0.9 V")
    return c, xs + 0.6, fs


def vi_for(figs, f):
    _, vis, fs = vco_fit(figs)
    if not fs[0] <= f <= fs[-1]:
        raise sim.SimError(f"the band reaches {fs[0] / 1e9:.4f}..{fs[-1] / 1e9:.4f} GHz over vi 0.3..0.9 V, "
                           f"not {f / 1e9:.4f} GHz")
    return float(np.interp(f, fs, vis))


def div_fit(figs):
    """(current A, delay s, charge per fb edge C, notes) of the divider from its bench."""
    notes = {}
    if "div_iddd_ma" in figs:
        idd = figs["div_iddd_ma"] * 1e-3
    else:
        idd = need(figs, "div_i_ma") * 1e-3
        notes["loop_div_i_from_chain"] = 1.0
    if "div_delay_ps" in figs:
        tdiv = figs["div_delay_ps"] * 1e-12
    else:
        tdiv = DIV_DELAY_DEFAULT_PS * 1e-12
        notes["loop_div_delay_assumed"] = 1.0
    qfb = figs.get("div_q_fb_pc", 0.0) * 1e-12
    if "div_q_fb_pc" not in figs:
        notes["loop_div_qfb_assumed_zero"] = 1.0
    return idd, tdiv, qfb, notes


# ---------------------------------------------------------------- run 1: settling

def omega_z(figs, vi):
    """omega_z = K_i I_i / (C_int K_p I_p R_p) (architecture: Loop), K_i local at vi."""
    c, _, _ = vco_fit(figs)
    x = vi - 0.6
    ki = sum(k * ck * x ** (k - 1) for k, ck in enumerate(c) if k)
    ii = 0.5e-6 * (need(figs, "cp_i_up_ua_06") + need(figs, "cp_i_dn_ua_06"))
    cint = figs["cp_i_cint_pf"] * 1e-12 if "cp_i_cint_pf" in figs else CINT_SCHEMATIC
    return ki * ii / (cint * need(figs, "vco_kp_mhz_per_v") * 1e6 * need(figs, "cp_p_ipr_v"))


def settle_cycles(figs):
    return max(S_CYCLES_MIN, int(math.ceil(5 / omega_z(figs, vi_for(figs, F_TARGET)) / PERIOD)))


def f_behav(figs, rec, i):
    """The behavioural VCO's frequency at record point i (bench/decks/vco_behav.sp's equation)."""
    c, _, _ = vco_fit(figs)
    x = min(max(rec["v(vi)"][i] - 0.6, -0.3), 0.3)
    return (sum(ck * x ** k for k, ck in enumerate(c))
            + need(figs, "vco_kp_mhz_per_v") * 1e6 * (rec["v(vp)"][i] - vco.VMID)
            + figs.get("vco_kvbv_mhz_per_v", 0.0) * 1e6 * (rec["v(vbv)"][i] - vco.VBV)
            + figs.get("vco_push_vddv_mhz_per_v", 0.0) * 1e6 * (rec["v(vddv)"][i] - vco.VDDV))


def settle_text(figs):
    if vco.band_for(F_TARGET)[0] != int(need(figs, "vco_mid_code")):
        raise sim.SimError("the band nearest 32 f_ref is not the VCO bench's mid band, where K_i is measured")
    c, _, _ = vco_fit(figs)
    idd, tdiv, qfb, _ = div_fit(figs)
    vi0 = vi_for(figs, F_TARGET + S_FOFF)
    kvbv = figs.get("vco_kvbv_mhz_per_v", 0.0) * 1e6
    kpush = figs.get("vco_push_vddv_mhz_per_v", 0.0) * 1e6
    ns = settle_cycles(figs)
    tstop = S_TREF0 + (ns + S_AFTER - 0.4) * PERIOD
    text = open(os.path.join(DECKS, "loop_settle.sp")).read()
    for name in ("vco_behav.sp", "div_behav.sp"):
        text = text.replace(f".include {name}\n", open(os.path.join(DECKS, name)).read())
    text += (f".param tref0={S_TREF0:.6g} tlag={S_TLAG:.6g} tcp0={S_TREF0 + S_TLAG + 0.5e-9:.6g} "
             f"tdiv={tdiv:.6g} nstep={ns} dstep={S_DSTEP:.6g}\n"
             f".param vi0={vi0:.6f} ftgt={F_TARGET:.6g} c0={c[0]:.9g} c1={c[1]:.6g} c2={c[2]:.6g} "
             f"c3={c[3]:.6g} c4={c[4]:.6g} kp={need(figs, 'vco_kp_mhz_per_v') * 1e6:.6g} "
             f"kvbv={kvbv:.6g} kpush={kpush:.6g}\n"
             f".param vpz={vco.VMID} vbvz={vco.VBV} vddvz={vco.VDDV}\n"
             f".param ivco={need(figs, 'vco_i_ma') * 1e-3:.6g} iob={figs['outbuf_i_ma'] * 1e-3:.6g} "
             f"idd={idd:.6g} qfb={qfb:.6g}\n")
    rec = os.path.join(out_dir(), "settle.txt")
    vecs = "v(refd) v(fb) v(vp) v(vi) v(vddd) v(vddv) v(vmid) v(vbv) i(vsv) i(vsd)"
    text += f"""
.options method=trap @OPTIONS@
.control
set num_threads=1
save {vecs}
tran {S_TMAX} {tstop:.6g} 0 {S_TMAX}
set wr_singlescale
set wr_vecnames
wrdata {rec} {vecs}
.endc
.end
"""
    return text, rec, ns, vi0


def settling_run(figs):
    """Run 1. Returns (figures, rows, steps for the model comparison, the baseline, vi settled)."""
    text, rec_path, ns, vi0 = settle_text(figs)
    c0 = cpu_children()
    for n, opt in enumerate(S_OPTIONS):
        try:
            log = sim.run(text.replace("@OPTIONS@", opt), f"loop_settle{n}", timeout=3 * 3600)[1]
            break
        except sim.SimError as e:
            if "operating point" not in str(e) or n == len(S_OPTIONS) - 1:
                raise
    cpu = cpu_children() - c0
    rec = lm.read_record(open(rec_path).read())
    rows = lm.cycles(rec, PERIOD, ref="v(refd)", fb="v(fb)", vp="v(vp)", vi="v(vi)", vdd="v(vddd)",
                     t_from=S_TREF0 - PERIOD / 4)
    write_rows(rows, "settle_edges.csv", "settling run (bench/loop.py run 1)")
    before = [r for r in rows if r[0] <= ns]
    after = [r for r in rows if r[0] > ns]
    out = lm.settling(before, S_WINDOW)
    # the regulators' loads and ripple in the settled window (R3-17)
    out.update(lm.supplies(rec, before[-S_WINDOW][1], before[-1][1] + PERIOD))
    first = next((r for r in rows if not math.isnan(r[2])), None)
    out.update({
        "settle_err0_ps": first[2] * 1e12 if first else math.nan,
        "settle_foff_mhz": (f_behav(figs, rec, 0) - F_TARGET) / 1e6,
        "settle_vi0_v": vi0,
        "settle_vi_v": before[-1][4],
        "settle_cycles": float(len(before)),
        "settle_wz_us": 1e6 / omega_z(figs, before[-1][4]),
        "settle_cpu_s": cpu,
        # a start from the pseudo-transient is kept: the run is judged 1.5 us later (R3-2)
        "settle_op_fallback": float(sim.pseudo_transient(log)),
    })
    return out, after, out["settled_phase_signed_ps"] * 1e-12, before[-1][4]


# ---------------------------------------------------------------- run 2: the whole loop

def whole_text(code, tcode, vi, tref0, tcp0, steps, t_stop, rec, vecs, opts="", hold=0, refon=1):
    """The whole deck; vi None: no .ic on vi (with hold=1 the tie to vmid sets it, from a nodeset
    at VI_HOLD_HINT)."""
    text = open(os.path.join(DECKS, "loop.sp")).read()
    text += (f".param code={code} tcode={tcode} tref0={tref0:.6g} tcp0={tcp0:.6g} hold={hold} "
             f"refon={refon}")
    k_prev = 1
    for j, (k, d) in enumerate(steps, 1):      # edge k is the first moved: n_j edges before it
        text += f" n{j}={k - k_prev} dstep{j}={d:.6g}"
        k_prev = k
    ic_vi = "" if vi is None else f"v(xtop.vi)={vi:.6f} "
    text += f"\n.ic {ic_vi}{kick(code, tank_rest(code, tcode))}\n" + NODESET
    if vi is None:
        text += f"\n.nodeset v(xtop.vi)={VI_HOLD_HINT}"
    text += f"""
.options method=trap {OPTIONS} {opts}
.control
set num_threads=1
save {vecs}
tran {T_STEP} {t_stop:.6g} 0 {T_STEP}
set wr_singlescale
set wr_vecnames
wrdata {rec} {vecs}
.endc
.end
"""
    return text


KICK_DV = 0.002       # V, outp above and outn below their rest: 1.8 mA more, and less, in the coil's
                      # halves (1.13 Ohm each); the tank is at 90 % of its swing within 1.5 ns.
                      # 10 mV failed the operating point more often (band 111 at fast)


def kick(code, rest):
    """The tank's start, the same in every band (0 to 127): an .ic of outp KICK_DV above and outn
    KICK_DV below their rest (tank_rest), so that the coil's halves start with a differential
    current and the centre tap, vddv, carries none of it. Released at t = 0 it leaves no node off
    its rest: the first cut's .ic on a switched-off bank unit's node (none in bands 120-127)
    relaxed over tens of ns, and the free-running VCO drifted 105 ppm from 7 to 40 ns (band 93,
    tt; doc/failures.md)."""
    if not 0 <= code <= 127:
        raise sim.SimError(f"band {code}: no such bank code")
    return f"v(xtop.outp)={rest + KICK_DV:.6f} v(xtop.outn)={rest - KICK_DV:.6f}"


_rest = {}


def tank_rest(code, tcode):
    """V: outp's and outn's DC level (vddv less the pair's current in a coil half) in the whole
    deck's operating point, once a bench run: the same in every band, whose codes only switch
    capacitors."""
    for opts in ("", "gminsteps=0"):
        if "v" in _rest:
            break
        text = open(os.path.join(DECKS, "loop.sp")).read()
        text += f".param code={code} tcode={tcode}\n" + NODESET
        text += f"""
.options {OPTIONS} {opts}
.control
set num_threads=1
op
let p_outp = v(xtop.outp)
let p_outn = v(xtop.outn)
echo "tank_outp_v = $&p_outp"
echo "tank_outn_v = $&p_outn"
.endc
.end
"""
        figs, log = sim.run(text, "loop_op")
        if sim.pseudo_transient(log):
            sim.redone("loop_op")
            continue
        try:
            vp_, vn_ = figs["tank_outp_v"], figs["tank_outn_v"]
        except KeyError as e:
            raise sim.SimError(f"loop_op: {e} not printed")
        if not (0.5 < vp_ < 1.3 and abs(vp_ - vn_) < 1e-3):
            raise sim.SimError(f"loop_op: outp {vp_} V and outn {vn_} V are no tank at rest")
        _rest["v"] = 0.5 * (vp_ + vn_)
    if "v" not in _rest:
        raise sim.SimError("loop_op: the operating point came only from ngspice's pseudo-transient")
    return _rest["v"]


# The whole deck's operating point converges or not by the smallest of changes (vi, the kick,
# gmin stepping on or off), and its fallback, ngspice's pseudo-transient, ends with vddv far
# below its rest. A run is made again until its operating point comes without the fallback, each
# try changed: (vi's nudge, extra options); 0.2 mV of vi is 0.1 MHz at K_i.
OP_TRIES = ((0.0, ""), (0.0, "gminsteps=0"), (0.2e-3, ""), (0.2e-3, "gminsteps=0"))


def run_whole_deck(make_text, vi, tag):
    """sim.run_clean of a whole-loop deck made by make_text(vi, options) over OP_TRIES (at fast,
    band 111, one run in three fell back, and a run 2.2 % slow with vddv at 0.66 V misled the
    bisection). Returns the vi run."""
    (dvi, _), _, _ = sim.run_clean(lambda d, o: make_text(vi + d, o), tag, OP_TRIES, timeout=4 * 3600)
    return vi + dvi


def free_run(code, tcode, vi, n):
    """The whole deck with the reference held low and the pumps off: (vi run, f_vco over BIS_WIN,
    fb edges)."""
    rec = os.path.join(out_dir(), f"bisect_{n}.txt")   # n: band_run
    vecs = "v(xtop.outp) v(xtop.outn) v(xtop.fb) v(xtop.vddd) v(xtop.vddv) v(xtop.vmid) v(xtop.vbv)"
    vi = run_whole_deck(lambda v, o: whole_text(code, tcode, v, 1.0, 1.0, [], BIS_NS * 1e-9, rec,
                                                vecs, o), vi, f"loop_bisect{n}")
    r = lm.read_record(open(rec).read())
    c = lm.rising(r["time"], r["v(xtop.outp)"] - r["v(xtop.outn)"], 0.0)
    c = c[(c >= BIS_WIN[0]) & (c <= BIS_WIN[1])]
    if len(c) < 20:
        raise sim.SimError(f"bisection run {n}: the VCO gave {len(c)} cycles in the window")
    return vi, (len(c) - 1) / (c[-1] - c[0]), lm.rising(r["time"], r["v(xtop.fb)"], r["v(xtop.vddd)"] / 2)


CPOFF_TRIES = (("",), ("gminsteps=0",))


def cp_off_run(code, tcode):
    """R2-1: the band search's state, en_cp low and hold_vi high (vi tied to vmid: no .ic on vi),
    twice in the bisection's band: with the reference from CPOFF_TREF0 on, and with the same
    generator into a dummy (refon=0: the same time steps). Neither pump may pull the VCO."""
    vecs = "v(xtop.outp) v(xtop.outn) v(xtop.vp) v(xtop.vmid) v(xtop.vi) v(xtop.vbv) v(xtop.vddd) v(xtop.refd)"
    recs = {}
    for refon in (1, 0):
        rec = os.path.join(out_dir(), f"cp_off_ref{refon}.txt")
        sim.run_clean(lambda o: whole_text(code, tcode, None, CPOFF_TREF0, 1.0, [], BIS_NS * 1e-9, rec,
                                           vecs, o, hold=1, refon=refon),
                      f"loop_cp_off_ref{refon}", CPOFF_TRIES, timeout=4 * 3600)
        recs[refon] = lm.read_record(open(rec).read())
    return cp_off_compare(recs[1], recs[0])


def cp_off_compare(on, off, win=BIS_WIN):
    """The two cp_off records (with and without the reference): the VCO's frequency over win with
    the reference against without it (ppm); the largest difference of vp - vmid between them there
    (mV, the run without it read at the other's time points); and, for the record, vp's largest
    move from vmid without the reference (the tank's own coupling into vp) and vi's and vmid's
    mean moves. Too few VCO cycles, or a run with reference edges where none is wanted, fails."""
    f, d, mean = {}, {}, {}
    for name, r in (("on", on), ("off", off)):
        t = r["time"]
        c = lm.rising(t, r["v(xtop.outp)"] - r["v(xtop.outn)"], 0.0)
        c = c[(c >= win[0]) & (c <= win[1])]
        if len(c) < 20:
            raise sim.SimError(f"cp_off run ({name} reference): {len(c)} VCO cycles in the window")
        f[name] = (len(c) - 1) / (c[-1] - c[0])
        d[name] = (t, r["v(xtop.vp)"] - r["v(xtop.vmid)"])
        w = (t >= win[0]) & (t <= win[1])
        mean[name] = {k: float(np.mean(r[f"v(xtop.{k})"][w])) for k in ("vi", "vmid")}
    edges = {k: len(lm.rising(r["time"], r["v(xtop.refd)"], 0.5)) for k, r in (("on", on), ("off", off))}
    if edges["on"] < 2 or edges["off"]:
        raise sim.SimError(f"cp_off runs: {edges['on']} reference edges with the reference and "
                           f"{edges['off']} without it")
    t_on, d_on = d["on"]
    w = (t_on >= win[0]) & (t_on <= win[1])
    diff = d_on[w] - np.interp(t_on[w], *d["off"])
    t_off, d_off = d["off"]
    w_off = (t_off >= win[0]) & (t_off <= win[1])
    return {"loop_cp_off_df_ppm": (f["on"] / f["off"] - 1) * 1e6,
            "loop_cp_off_vp_mv": float(np.max(np.abs(diff))) * 1e3,
            "loop_cp_off_vp_own_mv": float(np.max(np.abs(d_off[w_off]))) * 1e3,
            "loop_cp_off_dvi_mv": (mean["on"]["vi"] - mean["off"]["vi"]) * 1e3,
            "loop_cp_off_dvmid_mv": (mean["on"]["vmid"] - mean["off"]["vmid"]) * 1e3}


class OutOfBand(sim.SimError):
    """The band's vi range can't reach 32 f_ref; trail: its runs (vi, f)."""
    def __init__(self, text, trail):
        super().__init__(text)
        self.trail = trail


def band_for_ratio(r):
    """The band whose curve, the VCO bench's scaled by r, is nearest 32 f_ref at vi = 0.6 V (as the
    logic's search would step), and the vi where that scaled curve meets 32 f_ref (0.3..0.9 V)."""
    fits = vco._state["fits"]
    best = min(range(128), key=lambda k: abs(r * vco.f_fit(*fits[0.6], k) - F_TARGET))
    vi_b = 0.6 + (F_TARGET - r * vco.f_fit(*fits[0.6], best)) / (r * vco.ki_hz_per_v(best, 0.6))
    return best, min(0.9, max(0.3, vi_b))


def band_from_run(code, vi, f):
    """band_for_ratio of this run's ratio to the VCO bench's curve in band code at vi."""
    fits = vco._state["fits"]
    bench = vco.f_fit(*fits[0.6], code) + vco.ki_hz_per_v(code, 0.6) * (vi - 0.6)
    return band_for_ratio(f / bench)


def bisect_bands(code, tcode, vi, ki, first=None):
    """bisect() in the band chosen, and where its runs show that band can't reach 32 f_ref within
    vi 0.3..0.9 V, again in the band that its last run points to (at most BAND_TRIES bands).
    Returns (code, tcode, vi, f, fb edges, runs made)."""
    runs = 0
    for _ in range(BAND_TRIES):
        try:
            vi, f, fb, trail = bisect(code, tcode, vi, ki, first)
            return code, tcode, vi, f, fb, runs + len(trail) - (first is not None)
        except OutOfBand as e:
            runs += len(e.trail) - (first is not None)
            new, vi = band_from_run(code, *e.trail[-1])
            if new == code:
                raise
            code, tcode, ki, first = new, vco.tail_for(new), vco.ki_hz_per_v(new, 0.6), None
    raise sim.SimError(f"bisection: no band of {BAND_TRIES} reached 32 f_ref")


def bisect(code, tcode, vi, ki, first=None):
    """vi at which the transistor VCO runs at F_TARGET within BIS_TOL: a step from the curve's K_i,
    then, while the runs stay on one side, twice the secant's step (a falling K_i stalls a plain
    secant: 7 runs at slow, band 73, all low); inside the bracket regula falsi (bisection when a
    side repeats). first: a run already made at vi, (f, fb edges)."""
    lo = hi = None
    last_side = None
    trail = []
    for n in range(1, BIS_MAX + 1):
        vi, f, fb = first if (n == 1 and first) else free_run(code, tcode, vi, f"{code}_{n}")
        trail.append((vi, f))
        if abs(f / F_TARGET - 1) <= BIS_TOL:
            return vi, f, fb, trail
        side = "lo" if f < F_TARGET else "hi"
        if side == "lo":
            lo = (vi, f)
        else:
            hi = (vi, f)
        if lo and hi:
            if side == last_side:
                vi = 0.5 * (lo[0] + hi[0])
            else:
                vi = lo[0] + (F_TARGET - lo[1]) * (hi[0] - lo[0]) / (hi[1] - lo[1])
        elif len(trail) > 1 and (f - trail[-2][1]) * (vi - trail[-2][0]) > 0:
            # still one side: twice the secant's step, to bracket a curve whose K_i falls
            s1 = (F_TARGET - f) * (vi - trail[-2][0]) / (f - trail[-2][1])
            vi = vi + s1 if not 0.3 <= vi + s1 <= 0.9 else min(0.9, max(0.3, vi + 2.0 * s1))
        else:
            vi = vi + (F_TARGET - f) / ki
        last_side = side
        if not 0.3 <= vi <= 0.9:
            raise OutOfBand(f"bisection in band {code}: vi {vi:.4f} V needed, outside 0.3..0.9 V "
                            f"(vi, f so far: {trail})", trail)
    raise sim.SimError(f"bisection in band {code}: not within {BIS_TOL * 100} % after {BIS_MAX} runs: {trail}")


def whole_band(figs):
    """The band for the whole loop and its first free run. The whole loop's VCO (its regulator, vbv
    from vrefs, the divider's and output buffer's loads, the 4 ps step) runs at a ratio of the VCO
    bench's curve; the first run is made in the band that LOOP_VS_BENCH, that ratio as runs have
    read it, points to. That band is kept where the vi its run points to lies inside viwin's
    thresholds (the logic's centring steps the band only while viwin says lo or hi); else the band
    is chosen again from the ratio that run reads. Returns (code, tcode, vi, K_i, first run or
    None, the run's ratio)."""
    code, vi = band_for_ratio(LOOP_VS_BENCH)
    vi, f, fb = free_run(code, vco.tail_for(code), vi, f"{code}_1")
    fits = vco._state["fits"]
    r = f / (vco.f_fit(*fits[0.6], code) + vco.ki_hz_per_v(code, 0.6) * (vi - 0.6))
    ki = vco.ki_hz_per_v(code, vi)
    if VIWIN[0] < vi + (F_TARGET - f) / ki < VIWIN[1]:   # viwin would say neither lo nor hi
        return code, vco.tail_for(code), vi, ki, (vi, f, fb), r
    best, vi_b = band_from_run(code, vi, f)
    if best == code:
        return code, vco.tail_for(code), vi, ki, (vi, f, fb), r
    return best, vco.tail_for(best), vi_b, vco.ki_hz_per_v(best, 0.6), None, r


def whole_rows(rec, tref0):
    return lm.cycles(rec, PERIOD, ref="v(xtop.refd)", fb="v(xtop.fb)", vp="v(xtop.vp)",
                     vi="v(xtop.vi)", vdd="v(xtop.vddd)", t_from=tref0 - PERIOD / 4,
                     window=VP_VI_WINDOW)


def whole_measure(rec_text, twin_text, tref0, figs):
    """Run 2's judgements from its record and its twin's: (figures, rows, the baseline error)."""
    rec = lm.read_record(rec_text)
    t = rec["time"]
    rows = whole_rows(rec, tref0)
    twin = whole_rows(lm.read_record(twin_text), tref0)
    write_rows(rows, "whole_edges.csv", "whole transistor loop (bench/loop.py run 2)")
    write_rows(twin, "whole_twin_edges.csv", "its twin without the steps (bench/loop.py run 2)")
    tfb = lm.rising(t, rec["v(xtop.fb)"], rec["v(xtop.vddd)"] / 2)
    counts = lm.vco_counts(t, rec["v(xtop.outp)"] - rec["v(xtop.outn)"], tfb)
    errs = np.array([r[2] for r in rows])
    k0 = W_STEPS[0][0]
    base = lm.twin_baseline(rows, twin, k0)
    line = lm.trend(twin, *W_BASE)
    shrink, ratio = lm.shrinks(rows, W_STEPS, base)
    ii = model.params.i_i_dc(figs)   # as bias_cgm sets it, not the deck's 75 uA
    if "cp_i_cint_pf" in figs:
        cint = need(figs, "cp_i_cint_pf") * 1e-12
    else:   # until bench/pump.py prints it: the schematic's 4 MIM of 57.7 um square
        cint = CINT_SCHEMATIC
    vi_ratio = lm.vi_slope_ratio([r for r in rows if r[0] >= 2], ii, cint)
    m = t >= tref0
    p_w = -np.trapezoid(rec["i(vdda)"][m], t[m]) / (t[m][-1] - t[m][0]) * sim.corner()["vdd"]
    out = {
        "loop_count_errors": float(lm.count_errors(counts, N)), "loop_count_cycles": float(len(counts)),
        "loop_fb_missing": float(np.count_nonzero(np.isnan(errs))),
        "loop_err_max_ps": float(np.nanmax(np.abs(errs))) * 1e12 if np.any(~np.isnan(errs)) else math.inf,
        "loop_err_base_ps": float(base(k0)) * 1e12,
        "loop_err_drift_ps": float(base(rows[-1][0]) - base(k0)) / (rows[-1][0] - k0) * 1e12,
        "loop_err_line_dev_ps": float(max(abs(line(r[0]) - base(r[0])) for r in rows if r[0] >= k0)) * 1e12,
        "loop_err_shrinks": float(shrink), "loop_err_shrink_ratio": ratio,
        "loop_vi_slope_ratio": vi_ratio,
        "loop_vi_end_v": rows[-1][4],
        "power_mw": p_w * 1e3,
    }
    if out["loop_fb_missing"]:
        out["loop_err_max_ps"] = math.inf
    return out, rows, base


def whole_run(figs):
    c0 = cpu_children()
    code, tcode, vi0, ki, first, ratio = whole_band(figs)
    code, tcode, vi, f, fb, runs = bisect_bands(code, tcode, vi0, ki, first)
    c1 = cpu_children()
    t_fb = [t for t in fb if t > W_FIRST_NS * 1e-9]
    if not t_fb:
        raise sim.SimError(f"bisection: no feedback edge after {W_FIRST_NS} ns (fb edges {fb})")
    cp_off = cp_off_run(code, tcode)
    # in lock: fb - ref at the static phase that the detector and pumps hold at this vi
    phi0 = pfdcp.static_phase(vi)
    tref0 = t_fb[0] - (figs["refbuf_delay_ps"] + phi0) * 1e-12
    t_stop = tref0 + (W_CYCLES + 0.75) * PERIOD   # the last row's vi window inside
    rec_path = os.path.join(out_dir(), "whole.txt")
    twin_path = os.path.join(out_dir(), "whole_twin.txt")
    vecs = ("v(xtop.refd) v(xtop.fb) v(xtop.outp) v(xtop.outn) v(xtop.vp) v(xtop.vi) v(xtop.vddd) "
            "v(xtop.vmid) v(xtop.vbv) v(xtop.vddv) i(vdda)")
    twin_steps = [(k, 0.0) for k, _ in W_STEPS]     # the same sources, the edges not moved

    def deck(steps, path):
        return lambda v, o: whole_text(code, tcode, v, tref0, tref0 + 1e-9, steps, t_stop, path, vecs, o)
    if sim.jobs() >= 2:    # in the settling run's worker: in the CI runs its run ended before the
                           # bisection and R2-1's runs did, so the two go at once
        with cf.ThreadPoolExecutor(max_workers=1) as ex:
            fu = ex.submit(run_whole_deck, deck(twin_steps, twin_path), vi, "loop_whole_twin")
            vi_run = run_whole_deck(deck(W_STEPS, rec_path), vi, "loop_whole")
            vi_twin = fu.result()
    else:
        vi_run = run_whole_deck(deck(W_STEPS, rec_path), vi, "loop_whole")
        vi_twin = run_whole_deck(deck(twin_steps, twin_path), vi, "loop_whole_twin")
    if vi_twin != vi_run:
        raise sim.SimError(f"run 2's twin found its operating point at vi {vi_twin}, the run at {vi_run}")
    vi = vi_run
    c2 = cpu_children()
    m_out, rows, base = whole_measure(open(rec_path).read(), open(twin_path).read(), tref0, figs)
    out = {
        "loop_band": float(code), "loop_tail_code": float(tcode),
        "loop_vi_bisect_v": vi, "loop_f_bisect_ghz": f / 1e9,
        "loop_bisect_runs": float(runs + 1),   # and whole_band's first free run
        "loop_vco_vs_bench": ratio, "loop_bench_band": float(vco.band_for(F_TARGET)[0]),
        "loop_bisect_cpu_s": c1 - c0, "loop_whole_cpu_s": c2 - c1,   # with the twin, cp_off and pfdcp's pair
        "loop_op_retries": float(len(sim.fallbacks["redone"])),
        "loop_tank_rest_v": _rest["v"], "loop_start_phase_ps": phi0,
    }
    out.update(m_out)
    out.update(cp_off)
    t_edge = {r[0]: r[1] for r in rows}
    steps = [(t_edge[k], d) for k, d in W_STEPS if k in t_edge]
    if len(steps) != len(W_STEPS):
        raise sim.SimError("run 2: a step's reference edge was not measured")
    short = ([r[1] for r in rows], [r[2] - base(r[0]) for r in rows], steps)
    return out, short, vi


def write_rows(rows, name, what):
    with open(os.path.join(out_dir(), name), "w") as f:
        f.write(lm.rows_text(rows, what))


# ---------------------------------------------------------------- the model comparison

def model_response(figs, code, vi):
    """The model's step response in loopmeas's sign at this band and vi, or None and why when the
    model or a figure it needs is missing."""
    try:
        import model.loop
    except ImportError as e:
        return None, f"model not importable: {e}"
    try:
        p = model.params.from_figures(figs)
    except Exception as e:   # a figure the model needs is not printed yet by its bench
        return None, f"model.params.from_figures: {type(e).__name__}: {e}"
    params = inspect.signature(model.loop.step_response).parameters
    kw = {k: v for k, v in (("code", code), ("vi", vi)) if k in params}
    return lm.model_in_our_sign(model.loop.step_response, p, **kw), ""


def figures():
    c_start = cpu_children()
    t_start = time.time()
    figs = block_figures()
    with open(os.path.join(out_dir(), "block_figures.json"), "w") as f:   # what the runs were fitted to
        json.dump({"figures": figs, "vco_fits": {str(v): [a, list(w), q] for v, (a, w, q)
                                                  in vco._state.get("fits", {}).items()}},
                  f, indent=1, default=float)
    out = {k: v for k, v in div_fit(figs)[3].items()}
    if "vco_kvbv_mhz_per_v" not in figs or "vco_push_vddv_mhz_per_v" not in figs:
        out["loop_vco_supply_terms_missing"] = 1.0
    if "cp_i_cint_pf" not in figs:
        out["loop_cint_assumed"] = 1.0
    if sim.jobs() >= 2:
        with cf.ProcessPoolExecutor(max_workers=1) as ex:
            fu = ex.submit(settling_run, figs)
            w_out, short, vi_w = whole_run(figs)
            s_out, after, s_base, vi_s = fu.result()
    else:
        s_out, after, s_base, vi_s = settling_run(figs)
        w_out, short, vi_w = whole_run(figs)
    out.update(s_out)
    out.update(w_out)

    resp_s, why = model_response(figs, int(figs["vco_mid_code"]), vi_s)
    resp_w, _ = model_response(figs, int(w_out["loop_band"]), vi_w)
    if resp_s is None or resp_w is None:
        print(f"loop: step_err_pct not measured: {why}", file=sys.stderr)
    else:
        t_s = [r[1] for r in after]
        e_s = [r[2] - s_base for r in after]
        out["step_err_settle_pct"] = lm.step_error_pct(t_s, e_s, [(t_s[0], S_DSTEP)], resp_s)
        t_w, e_w, steps = short
        out["step_err_short_pct"] = lm.step_error_pct(t_w, e_w, steps, resp_w)
        out["step_err_pct"] = max(out["step_err_settle_pct"], out["step_err_short_pct"])
    out["loop_cpu_s"] = cpu_children() - c_start
    out["loop_wall_s"] = time.time() - t_start
    return out


def cp_off_figures():
    """R2-1's run alone (--cp-off): the VCO group, run 2's band and bisection, then cp_off_run."""
    code, tcode, vi0, ki, first, _ = whole_band(vco.figures())
    code, tcode, vi, f, _, _ = bisect_bands(code, tcode, vi0, ki, first)
    out = {"loop_band": float(code), "loop_tail_code": float(tcode), "loop_vi_bisect_v": vi,
           "loop_f_bisect_ghz": f / 1e9}
    out.update(cp_off_run(code, tcode))
    return out


if __name__ == "__main__":
    sys.exit(sim.print_figures(cp_off_figures if "--cp-off" in sys.argv else figures))
