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
The VCO and the divider are swapped in alone (ALONE), each into bench/decks/loop_behav.sp with
every other block ideal, over a shorter run (T_ALONE): their 8 GHz nodes take 4 ps steps, about
1.1 CPU-s a ns each at tt.
  vco      the transistor VCO (band and tail code, vi0, vddv, vbv and vmid at the whole loop's
           levels at tt), its next stages as a load, an ideal /32 of its output
  divider  the phase integrator's 8 GHz outputs through the tank's 140 ohm a side into the
           transistor divider on an ideal vddd
Each step prints swap_<step>_settled_phase_ps (mean |fb - ref| at the detector's inputs over the
last 50 reference cycles); a run that fails to lock or to simulate fails the command.
"""
import os
import re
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


T_ALONE = 0.6e-6
# the whole loop's levels at tt (bench/loop.py --cp-off, band 93: 8.00008 GHz at vi 0.5903 V)
VCO_ALONE = """* the transistor VCO alone: ideal supply, bias and references at the whole loop's levels
.param code=93 tcode=14
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
vddv vddv 0 0.998
vbv vbv 0 0.9305
iib 0 ib 50u
vbyp byp 0 0
"""
VCO_ALONE += "".join(f"vb{k} b{k} 0 {{bit(code, {k})*vdd}}\n" for k in range(7))
VCO_ALONE += "".join(f"vt{k} t{k} 0 {{bit(tcode, {k})*vdd}}\n" for k in range(5))
VCO_ALONE += """xvco outp outn vp vi vbv b6 b5 b4 b3 b2 b1 b0 t4 t3 t2 t1 t0 ib byp vddv 0 vco
* the tank's start: 500 fC into outp at 10 ps, as the VCO bench kicks it
ikick 0 outp pulse(0 10m 10p 10p 10p 40p)
* the next stages (divider, output buffer) as the VCO bench's load
cldp outp 0 84.4f
cldn outn 0 84.4f
rldp outp vddv 3.09k
rldn outn vddv 3.09k
* an ideal /32 of the tank's zero crossings, fb at 1.0 V
bvd vd 0 v = v(outp) - v(outn)
avd [vd] [dvco] adcv
.model adcv adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
adiv dvco dfb div32
.model div32 d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
afb [dfb] [fb] dacfb
.model dacfb dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)
"""
DIV_ALONE = """* the transistor divider alone: the phase integrator's outputs, 0.45 V a side about 1.0 V,
* through the tank's ~140 ohm into the divider on an ideal vddd
bth 0 theta i = {foff} + {kp}*(v(vp)-{vmid}) + {ki}*(v(vi)-{vi0})
cth theta 0 1 ic=0
bop ops 0 v = 1.0 + 0.45*sin(2*pi*({nn}*{fref}*(time-1n-{tlag}) + v(theta)))
bon ons 0 v = 1.0 - 0.45*sin(2*pi*({nn}*{fref}*(time-1n-{tlag}) + v(theta)))
rop ops outp 140
ron ons outn 140
vddd vddd 0 1.0
ib1 vdda ib1 50u
ib2 vdda ib2 50u
xdiv outp outn fb tap ib1 ib2 vddd 0 divider
ctap tap 0 5f
.nodeset v(xdiv.d2p)=0.9 v(xdiv.d2n)=0.8 v(xdiv.d4p)=0.9 v(xdiv.d4n)=0.8
"""
ALONE = {"vco": VCO_ALONE, "divider": DIV_ALONE}
BEHAV_VCO = re.compile(r"^\* VCO as a phase integrator.*?^cfb fb 0 0\.1p\n", re.M | re.S)


def alone_deck(step):
    """bench/decks/loop_behav.sp with its phase integrator and /32 replaced by ALONE[step]; vi0
    and vmid at the whole loop's levels for the VCO, foff 0 (the loop pulls in the VCO's own
    offset, and the divider's delay as a phase)."""
    text = open(os.path.join(sim.ROOT, "bench/decks/loop_behav.sp")).read()
    if len(BEHAV_VCO.findall(text)) != 1 or ".options method=trap" not in text:
        raise sim.SimError("loop_behav.sp: its VCO block or its options line is gone")
    text = BEHAV_VCO.sub(lambda m: ALONE[step], text)
    text = text.replace(".param vmid=0.6 vi0=0.6 foff=8e6", ".param vmid=0.5924 vi0=0.5903 foff=0", 1)
    if step == "vco":   # no phase integrator
        text = text.replace(" v(theta)=0\n", "\n", 1)
    if "foff=0" not in text:
        raise sim.SimError("loop_behav.sp: its .param vmid vi0 foff line is gone")
    text = text.split(".options method=trap")[0]
    return text + loopmeas.record_control(f"{T_ALONE:g}", "4p", "v(ref) v(fb) v(vp) v(vi)",
                                          record(step), options=loop.OPTIONS)


def record(step):
    d = os.environ.get("SIGNOFF_DIR") or os.path.join(sim.ROOT, "build/loop", sim.corner()["name"])
    os.makedirs(d, exist_ok=True)
    return os.path.abspath(os.path.join(d, f"swap_{step}.txt"))


def figures(steps=None):
    steps = steps or STEPS + list(ALONE)
    sim.run_many([(f"swap_{s}", alone_deck(s) if s in ALONE else deck(s)) for s in steps], timeout=3 * 3600)
    out = {}
    for s in steps:
        ref = "v(ref)" if s in ALONE else "v(refd)"
        rows = loopmeas.cycles(loopmeas.read_record(open(record(s)).read()), 1 / FREF, ref=ref,
                               fb="v(fb)", vp="v(vp)", vi="v(vi)", vdd="-", t_from=0.5e-9)
        judged = loopmeas.settling(rows)
        out[f"swap_{s}_settled_phase_ps"] = judged["settled_phase_ps"]
        out[f"swap_{s}_signed_ps"] = judged["settled_phase_signed_ps"]
    failed = [s for s in steps if out[f"swap_{s}_settled_phase_ps"] > LOCK_PS]
    if failed:
        print("swaps that did not lock: " + ", ".join(failed), file=sys.stderr)
        sim.print_figures(lambda: out)
        sys.exit(1)
    return out


if __name__ == "__main__":
    only = [a for a in sys.argv[1:] if a in STEPS or a in ALONE]
    sys.exit(sim.print_figures(lambda: figures(only)))
