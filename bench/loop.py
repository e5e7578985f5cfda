#!/usr/bin/env python3
"""The loop bench at the corner in force.

1. The VCO's curve at this corner (bench/vco.py, the same measurement as the blocks bench; no
   cache): the band whose vi = 0.6 V frequency is nearest 32 * 250 MHz, and the starting vi.
2. The behavioural loop (ideal blocks, the same reference stimulus), as the reference reading.
3. The corner's whole transistor loop (spice/thulc8.sp: every block as transistors, the coils as
   pi models; sources for reference, supply and the logic's outputs), started near lock:
   a. pre-run: the loop deck with no reference and the pumps disabled (en_cp low, as during the
      band search) for PRE_NS: the VCO and divider run free at the starting vi; the feedback
      period gives the whole loop's frequency there, and vi is corrected by it through K_i;
   b. main run: the same deck from t = 0 at the corrected vi; the reference starts on the
      feedback edge predicted from the pre-run (scaled by the frequency correction) and the
      pumps are enabled 1 ns later; run for SETTLE_CYCLES + 50 reference cycles after that.
   Both runs use a 4 ps step (31 a VCO cycle; the 50-a-cycle VCO bench reads about 0.25 %
   higher, which the pre-run's correction absorbs).

Prints settled_phase_ps (mean |fb - ref| edge error at the detector's inputs over the last 50
reference cycles), settled_phase_signed_ps, power_mw (mean power from the 1.2 V supply over the
last 200 ns), loop_band, loop_tail_code, loop_vi_start_v, loop_vi_end_v, loop_pre_f_ghz, and
the behavioural figures. Writes the per-cycle record to $SIGNOFF_DIR (or build/loop/CORNER)/edges.csv.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_behav  # noqa: E402
import loopmeas  # noqa: E402
import sim  # noqa: E402
import vco  # noqa: E402

FREF = 250e6
N = 32
F_TARGET = N * FREF
T_STEP = "4p"
PRE_NS = 34.0
SETTLE_CYCLES = int(os.environ.get("THULC8_SETTLE_CYCLES", "10"))
T_START_NS = 2.0          # the tank's start-up, before which the pre-run's edges are not scaled
DECK = os.path.join(sim.ROOT, "bench/decks/loop.sp")


def kick(code):
    """The tank's start: an .ic on one switched-off bank unit's outp-side node (behind its MIM and
    its bias resistor, so the operating point barely moves), 0.3 V below its rest at vddv;
    released at t = 0 it kicks outp through the MIM. An .ic on outp itself would force tens of mA
    through the main coil in the operating point."""
    off = [k for k in range(6, 2, -1) if not (code >> k) & 1]
    if not off:
        raise sim.SimError(f"band {code}: no switched-off bank bit of weight >= 8 to kick the tank with")
    return f"v(xtop.xvco.xbank.np{off[0]})=0.7"


# The whole loop's operating point: gmin and source stepping fail on it as it stands (its
# dynamic TSPC and latch nodes have no DC path but leakage), and ngspice's fallback, a
# pseudo-transient, leaves vref's 22 us filter unsettled (vref read 0.74 to 0.83 V). A shunt of
# 1e9 Ohm on every node lets gmin stepping converge at every corner (1e10 did at tt and fast,
# not at slow). Its cost: 1 nA a volt into each node; through vref's 2.2 MOhm filter that is
# vref about 1 % low (0.946 V at slow against the vrefs bench's 0.956 V); on C_int over the run,
# microvolts. The nodeset tips the CML latches off balance, as the divider's chain bench does.
OPTIONS = "rshunt=1e9"
NODESET = (".nodeset v(xtop.xdiv.d2p)=0.9 v(xtop.xdiv.d2n)=0.8 "
           "v(xtop.xdiv.d4p)=0.9 v(xtop.xdiv.d4n)=0.8\n")


def base(code, tcode, vi0, tref0, tcp0):
    return (open(DECK).read() + f".param code={code} tcode={tcode} tref0={tref0:.6g} tcp0={tcp0:.6g}\n"
            f".ic v(xtop.vi)={vi0:.5f} v(xtop.vp)=0.6 {kick(code)}\n" + NODESET)


def pre_run(code, tcode, vi0):
    """Free-running feedback edges (ns) with no reference and the pumps off."""
    ctl = f"""
.options method=trap {OPTIONS}
.control
set num_threads=1
save v(xtop.fb) v(xtop.vi)
tran {T_STEP} {PRE_NS}n 0 {T_STEP}
let k = 1
while k <= 7
  meas tran tfb when v(xtop.fb)=0.5 rise=$&k
  let tns = tfb * 1e9
  echo fbedge $&k $&tns
  let k = k + 1
end
meas tran vie find v(xtop.vi) at={PRE_NS - 0.1}n
echo pre_vi_v = $&vie
.endc
.end
"""
    figs, log = sim.run(base(code, tcode, vi0, 1.0, 1.0) + ctl, "loop_pre", timeout=3 * 3600)
    t = [float(m.group(2)) for m in re.finditer(r"^fbedge (\d+) (\S+)", log, re.M)]
    if len(t) != 7 or any(b <= a for a, b in zip(t, t[1:])):
        raise sim.SimError(f"pre-run: feedback edges not found or not rising in time: {t}")
    return t, figs


def out_dir():
    d = os.environ.get("SIGNOFF_DIR") or os.path.join(sim.ROOT, "build/loop", sim.corner()["name"])
    os.makedirs(d, exist_ok=True)
    return d


def figures():
    figs = {}
    vco.figures()                                  # the curve at this corner, measured here
    code, vi0 = vco.band_for(F_TARGET)
    tcode = vco.tail_for(code)
    figs.update(loop_behav.figures())

    t, _ = pre_run(code, tcode, vi0)
    t_fb = (t[-1] - t[1]) / (len(t) - 2)           # ns, from the settled edges
    f_pre = N / (t_fb * 1e-9)
    ki = vco.ki_hz_per_v(code, vi0)
    vi1 = vi0 + (F_TARGET - f_pre) / ki
    if not 0.3 <= vi1 <= 0.9:
        raise sim.SimError(f"band {code}: the loop runs at {f_pre / 1e9:.4f} GHz at vi = {vi0:.3f} V; "
                           f"vi {vi1:.3f} V would be needed, outside 0.3..0.9 V")
    # The feedback edges at vi1, scaled from the pre-run's; the reference starts on the first after PRE_NS - 6 ns.
    scale = f_pre / F_TARGET
    period = 1e9 / FREF
    k_last = len(t) - 1
    pred = [T_START_NS + (t[k_last] - T_START_NS) * scale + j * period for j in range(-6, 4)]
    t_align = min(p for p in pred if p > PRE_NS - 6.0)
    t_stop = t_align + (SETTLE_CYCLES + 50 + 1) * period
    n = SETTLE_CYCLES + 50
    meas = (f"meas tran iavg avg i(vdda) from={t_stop - 200:.4f}n to={t_stop:.4f}n\n"
            f"let pmw = -iavg * {sim.corner()['vdd']} * 1000\n"
            "echo power_mw = $&pmw\n")
    text = base(code, tcode, vi1, t_align * 1e-9, (t_align + 1.0) * 1e-9) + loopmeas.control(
        f"{t_stop:.4f}n", T_STEP, n, period * 1e-9, "0.5",  # vddd / 2 at the detector
        ref="v(xtop.refd)", fb="v(xtop.fb)", vp="v(xtop.vp)", vi="v(xtop.vi)",
        extra_save="i(vdda)", extra_meas=meas, options=OPTIONS)
    figs_loop, log = sim.run(text, "loop", timeout=4 * 3600)
    rows = loopmeas.edges(log)
    with open(os.path.join(out_dir(), "edges.csv"), "w") as f:
        f.write("# written by bench/loop.py: cycle, t_ref_ns, fb_minus_ref_ps, vp_v, vi_v\n")
        for r in rows:
            f.write(",".join(f"{x:.6g}" for x in r) + "\n")
    mean_abs, mean = loopmeas.settled_phase_ps(rows)
    if "power_mw" not in figs_loop:
        raise sim.SimError("the loop printed no power_mw")
    figs.update({"settled_phase_ps": mean_abs, "settled_phase_signed_ps": mean,
                 "power_mw": figs_loop["power_mw"], "loop_band": code, "loop_tail_code": tcode,
                 "loop_vi_start_v": vi1, "loop_vi_end_v": rows[-1][4],
                 "loop_pre_f_ghz": f_pre / 1e9})
    return figs


if __name__ == "__main__":
    for k, v in figures().items():
        print(f"{k} = {v:.6g}")
