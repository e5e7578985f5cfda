#!/usr/bin/env python3
"""Swaps: the behavioural loop with its ideal blocks replaced by transistor cells one step at a
time, each step a run that must still lock (make swaps CORNER=...).

The behavioural loop is bench/decks/loop_behav.sp's: VCO as a phase integrator (K_p = K_i =
400 MHz/V), an ideal /32 giving fb, a tri-state PFD of XSPICE flip-flops, current pumps into R_p
to vmid with C_r and onto C_int. The steps put in, cumulatively:
  pfd      the transistor detector (reference and feedback at vddd levels) with ideal pumps
  pumps    + cp_p and cp_i (their own R_p, C_r, C_int), ideal 75 uA bias sinks, ideal vmid
  bias     + bias_cgm (ip, ii as vref/R) and vrefs (vref, vmid) on the 1.2 V supply
  refbuf   + refbuf between the 1.2 V reference and the detector
The VCO and the divider are not swapped in here: each needs the 8 GHz time step, which costs as
much as the whole transistor loop, and the loop bench runs them all together (bench/loop.py).
Each step prints swap_<step>_settled_phase_ps (mean |fb - ref| at the detector's inputs over the
last 50 reference cycles); a run that fails to lock or to simulate fails the command.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop  # noqa: E402
import loopmeas  # noqa: E402
import sim  # noqa: E402

FREF = 250e6
T_STOP = 1.2e-6
STEPS = ["pfd", "pumps", "bias", "refbuf"]
LOCK_PS = 250.0    # the specification's loop_lock bar, applied to each swap

HEAD = """thulc8 swap {step}: the behavioural loop with transistor cells put in up to {step}
.param fref=250e6 nn=32 kp=400e6 ki=400e6 vi0=0.6 foff=8e6 tlag=300e-12
vdda vdda 0 {{vdd}}
vddd vddd 0 1.0
* VCO as a phase integrator and an ideal /32 (bench/decks/loop_behav.sp), fb at vddd levels
bth 0 theta i = {{foff}} + {{kp}}*(v(vp)-v(vmid)) + {{ki}}*(v(vi)-{{vi0}})
cth theta 0 1
bfb fbv 0 v = 1.0 * (sin(2*pi*({{fref}}*(time-1n-{{tlag}}) + v(theta)/{{nn}})) >= 0 ? 1 : 0)
rfb fbv fb 1k
cfb fb 0 10f
"""

# The reference (design review R3-4): 80 ps edges through a source impedance, as the chip drives
# each input: at vddd levels through 1 kOhm (about refbuf's output) onto the detector's input, or
# at vdda levels from a 50 Ohm generator into refbuf.
REF_VDDD = ("vrefin refg 0 pulse(0 1.0 {1n-40p} 80p 80p {0.5/fref-80p} {1/fref})\n"
            "rrefin refg refd 1k\n")
REF_BUF = ("vrefin refg 0 pulse(0 {vdd} {1n-40p} 80p 80p {0.5/fref-80p} {1/fref})\n"
           "rrefin refg ref 50\n"
           "xrb ref refd vddd 0 refbuf\n")

PFD_CELL = "xpfd refd fb up upb dn dnb vddd 0 pfd\n"

PUMPS_IDEAL = """* ideal pumps: UP raises vp and vi; R_p to vmid with C_r; C_int
vvm vmid 0 0.6
bcp 0 vp i = 0.75e-3*(v(up)-v(dn))
rp vp vmid 2.5e3
cr vp 0 2p
bci 0 vi i = 75e-6*(v(up)-v(dn))
cint vi 0 20p
"""
PUMPS_CELL = """* transistor pumps with their own R_p, C_r and C_int, enabled, vi not held
ven en 0 {vdd}
vhold hold 0 0
xcpp up upb dn dnb en vp vmid ip vdda 0 cp_p
xcpi up upb dn dnb en hold vi vmid ii vdda 0 cp_i
"""
BIAS_IDEAL = "vvm vmid 0 0.6\niip ip 0 75u\niii ii 0 75u\n"
BIAS_CELL = """* bias and references on the 1.2 V supply; the unused bias outputs into 0.6 V, as their NMOS diodes sit
venb enb 0 {vdd}
vfast fast 0 0
xbias vdda 0 enb vref ib1 ib2 ib3 ib4 ib5 ib6 ip ii bias_cgm
vl1 ib1 0 0.6
vl2 ib2 0 0.6
vl3 ib3 0 0.6
vl4 ib4 0 0.6
vl5 ib5 0 0.6
vl6 ib6 0 0.6
xrefs vdda vddd fast vref vmid vbv ready 0 vrefs
"""


def deck(step):
    k = STEPS.index(step)
    text = HEAD.format(step=step)
    text += REF_BUF if k >= 3 else REF_VDDD
    text += PFD_CELL
    if k >= 1:
        text += PUMPS_CELL + (BIAS_CELL if k >= 2 else BIAS_IDEAL)
    else:
        text += PUMPS_IDEAL
    text += ".ic v(theta)=0 v(vi)={vi0}\n"
    return text + loopmeas.record_control(f"{T_STOP:g}", "10p", "v(refd) v(fb) v(vp) v(vi)",
                                          record(step), options=loop.OPTIONS)


def record(step):
    d = os.environ.get("SIGNOFF_DIR") or os.path.join(sim.ROOT, "build/loop", sim.corner()["name"])
    os.makedirs(d, exist_ok=True)
    return os.path.abspath(os.path.join(d, f"swap_{step}.txt"))


def figures():
    sim.run_many([(f"swap_{s}", deck(s)) for s in STEPS], timeout=3 * 3600)
    out = {}
    for s in STEPS:
        rows = loopmeas.cycles(loopmeas.read_record(open(record(s)).read()), 1 / FREF, ref="v(refd)",
                               fb="v(fb)", vp="v(vp)", vi="v(vi)", vdd="-", t_from=0.5e-9)
        judged = loopmeas.settling(rows)
        out[f"swap_{s}_settled_phase_ps"] = judged["settled_phase_ps"]
        out[f"swap_{s}_signed_ps"] = judged["settled_phase_signed_ps"]
    failed = [s for s in STEPS if out[f"swap_{s}_settled_phase_ps"] > LOCK_PS]
    if failed:
        print("swaps that did not lock: " + ", ".join(failed), file=sys.stderr)
        sim.print_figures(lambda: out)
        sys.exit(1)
    return out


if __name__ == "__main__":
    sys.exit(sim.print_figures(figures))
