#!/usr/bin/env python3
"""The logic's cold-start lock time at the corner in force, for the blocks bench (lock_time row).

    lock_time.figures(figs) -> {lock_us, lock_us_245, lock_us_250, lock_us_255, lock_case_failures}
                               and, with the VCO's drift printed, dr5_vi_min_v, dr5_vi_max_v,
                               dr5_failures

figs is the dict of everything the blocks bench measured before it in the same run. From it and
from bench/vco.py's state of that run (vco._state['fits']: the bank's fit at vi = 0.3, 0.6, 0.9 V)
this writes the logic bench's parameter file (tb/typ.params' keys) in $SIGNOFF_DIR (or build/),
then runs tb/tb_logic.sv's cold-start case at 245, 250 and 255 MHz (bench/logic.py) and returns
the time from vdda's start to `locked`, each and the worst. The figures it needs:

    vco fits (vco._state)    a, w[7], q at each vi          1/f^2 = a + s + q s^2 (vco.fit)
    vco_kp_mhz_per_v         K_p at vmid
    cp_p_up_ua_06            I_p (uA), cp_p_rp_kohm  R_p (kOhm)
    cp_i_up_ua_06            I_i (uA)
    cp_i_cint_pf             C_int (pF) if printed, else the drawn MIM of xschem/cp_i.sch
    cp_p_cr_pf               C_r (pF) if printed, else the drawn MIM of xschem/cp_p.sch
    cs_ready_us              rails and references ready, from vdda's start (cold-start bench)
    cs_search_start_us       when the search may start (gates settled; cold-start bench)
    vco_drift_ppm_per_k      if printed: written, and the bench's drift cases run too (DR-5 at
                             this corner: lock at -40 C, then -40 -> 125 -> -40 C, and the same from
                             125 C; vi's least and greatest while locked). The cold starts run at
                             the fit's temperature, where drift does not enter.

A missing figure (other than those two capacitors) is an error, never a default. The lock time
is the simulation's own; lock_case_failures counts the bench's other checks in those three runs
(vi range, edge error, band reach, ...) so that a lock time from a run that broke one is seen.
Run alone, `python3 bench/lock_time.py FIGS.json` takes the figures and fits from a JSON file
({"figs": {...}, "fits": {"0.3": [a, [w0..w6], q], ...}}).
"""
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic  # noqa: E402
import sim  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
VIS = (0.3, 0.6, 0.9)
REFS = ("245", "250", "255")
MIM_F_PER_UM2 = 1.5e-15     # the kit's MIM density (kit notes): for a drawn capacitor's value


def need(figs, name):
    if name not in figs:
        raise sim.SimError(f"lock_time: figure {name} missing")
    v = float(figs[name])
    if v != v or v in (float("inf"), float("-inf")):
        raise sim.SimError(f"lock_time: figure {name} not finite")
    return v


def drawn_mim_f(sch, name):
    """The value of MIM capacitor `name` as drawn in xschem/<sch>: w * l * m * the kit's density."""
    text = open(os.path.join(ROOT, "xschem", sch)).read()
    m = re.search(r"\{name=" + name + r" model=cap_cmim w=([0-9.]+)u l=([0-9.]+)u m=(\d+)", text)
    if not m:
        raise sim.SimError(f"lock_time: capacitor {name} not found in xschem/{sch}")
    return float(m.group(1)) * float(m.group(2)) * int(m.group(3)) * MIM_F_PER_UM2


def f_model(a, w, q, code):
    """tb/vco_rn.sv's f_at(): the same equation as vco.f_fit."""
    s = sum(w[k] for k in range(7) if (code >> k) & 1)
    return 1.0 / (a + s + q * s * s) ** 0.5


def params_text(figs, fits, t_fit_c):
    """The parameter file's text (SI units) from the figures (in their printed units) and fits."""
    lines = ["# thulc8 logic bench parameters, written by bench/lock_time.py from the blocks bench's",
             f"# figures at this corner (fit temperature {t_fit_c} C)."]
    for vi in VIS:
        if vi not in fits:
            raise sim.SimError(f"lock_time: no VCO fit at vi = {vi} V")
        a, w, q = fits[vi]
        if len(w) != 7:
            raise sim.SimError(f"lock_time: fit at vi = {vi} V has {len(w)} bit weights, not 7")
        sfx = f"{int(round(vi * 10)):02d}"
        lines.append(f"a_{sfx} {float(a):.12e}")
        lines += [f"w{k}_{sfx} {float(w[k]):.12e}" for k in range(7)]
        lines.append(f"q_{sfx} {float(q):.12e}")
    cint = (need(figs, "cp_i_cint_pf") * 1e-12 if "cp_i_cint_pf" in figs
            else drawn_mim_f("cp_i.sch", "CINT"))
    cr = (need(figs, "cp_p_cr_pf") * 1e-12 if "cp_p_cr_pf" in figs
          else drawn_mim_f("cp_p.sch", "CR"))
    ready = need(figs, "cs_ready_us")
    start = need(figs, "cs_search_start_us")
    if start < ready:
        raise sim.SimError(f"lock_time: cs_search_start_us {start} before cs_ready_us {ready}")
    vals = [
        ("t_fit_c", t_fit_c),
        ("kp_hz_per_v", need(figs, "vco_kp_mhz_per_v") * 1e6),
        ("ip_a", need(figs, "cp_p_up_ua_06") * 1e-6),
        ("rp_ohm", need(figs, "cp_p_rp_kohm") * 1e3),
        ("cr_f", cr),
        ("ii_a", need(figs, "cp_i_up_ua_06") * 1e-6),
        ("cint_f", cint),
        ("ready_us", ready),
        ("search_start_us", start),
    ]
    if "vco_drift_ppm_per_k" in figs:
        vals.append(("drift_ppm_per_k", need(figs, "vco_drift_ppm_per_k")))
    lines += [f"{k} {v:.12e}" for k, v in vals]
    return "\n".join(lines) + "\n"


def lock_figures(res):
    """{name: (figures, failures)} of the cold cases -> the lock-time figures (worst of three)."""
    out, fails = {}, 0
    for ref in REFS:
        name = f"cold_{ref}"
        if name not in res:
            raise sim.SimError(f"lock_time: case {name} did not run")
        figs, n = res[name]
        fails += n
        if "lock_us" not in figs:
            raise sim.SimError(f"lock_time: no lock at {ref} MHz within the bench's 60 us")
        out[f"lock_us_{ref}"] = figs["lock_us"]
    out["lock_us"] = logic.worst({r: out[f"lock_us_{r}"] for r in REFS})[0]
    out["lock_case_failures"] = fails
    return out


def dr5_figures(res):
    """{name: (figures, failures)} of the two drift cases -> vi's range over both, and failures."""
    lo, hi, fails = [], [], 0
    for name in ("drift", "drift_hot"):
        if name not in res:
            raise sim.SimError(f"lock_time: case {name} did not run")
        figs, n = res[name]
        fails += n
        if "vi_min_v" not in figs or "vi_max_v" not in figs:
            raise sim.SimError(f"lock_time: case {name} gave no vi range (no lock)")
        lo.append(figs["vi_min_v"])
        hi.append(figs["vi_max_v"])
    return {"dr5_vi_min_v": min(lo), "dr5_vi_max_v": max(hi), "dr5_failures": fails}


def figures(figs, fits=None, t_fit_c=None):
    """fits: {vi: (a, w, q)}, by default bench/vco.py's state of this process; t_fit_c: by default
    the corner's temperature."""
    if fits is None:
        import vco
        if not vco._state or "fits" not in vco._state:
            raise sim.SimError("lock_time: bench/vco.py has not run in this process (no fits)")
        fits = vco._state["fits"]
        # the SV model must give vco.f_fit's frequencies
        for vi in VIS:
            for code in (0, 37, 64, 127):
                f1, f2 = vco.f_fit(*fits[vi], code), f_model(*fits[vi], code)
                if abs(f1 - f2) > 1e-9 * f1:
                    raise sim.SimError(f"lock_time: model {f2} != vco.f_fit {f1} (code {code}, vi {vi})")
    if t_fit_c is None:
        t_fit_c = sim.corner()["temp"]
    d = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
    d = os.path.join(d, "lock_time")
    os.makedirs(d, exist_ok=True)
    path = os.path.join(d, "logic.params")
    with open(path, "w") as f:
        f.write(params_text(figs, fits, t_fit_c))
    names = [f"cold_{r}" for r in REFS]
    if "vco_drift_ppm_per_k" in figs:
        names += ["drift", "drift_hot"]
    try:
        res = logic.run_cases(names, path, d, lock_limit=False)
    except logic.ToolError as e:
        raise sim.SimError(f"lock_time: {e}")
    out = lock_figures(res)
    if "drift" in names:
        out.update(dr5_figures(res))
    return out


def main():
    if len(sys.argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    data = json.load(open(sys.argv[1]))
    fits = {float(k): (v[0], v[1], v[2]) for k, v in data["fits"].items()}
    try:
        out = figures(data["figs"], fits=fits, t_fit_c=data.get("t_fit_c", 27.0))
    except sim.SimError as e:
        print(e, file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
