#!/usr/bin/env python3
"""Figures of the detector, pumps and windows (group `pump`) at the corner in force.

Runs the group's plain decks through bench/sim.py (one ngspice a worker, THULC8_JOBS workers) and
returns {figure: value}. A failed simulation or a missing figure raises: no figure is ever made up.

    python3 bench/pump.py          # prints name = value at THULC8_CORNER (or signoff's corner)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sim  # noqa: E402

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")

# the detector deck's phase steps: -50..-20, -20..0, 0..20, 20..50 ps
STEPS = ("n50", "n20", "p20", "p50")

# Deck and the figures it must print (name = number).
WANT = {
    "pfd.sp": ["pfd_reset_ps", "pfd_up0_ps", "pfd_dn0_ps", "pfd_up200_ps", "pfd_dn200_ps",
               "pfd_gain_ps", "pfd_gain20_ps", "pfd_skew_ps", "pfd_idd_ua", "pfd_delay_ps",
               "pfd_delay_push_ps_per_v", "pfd_swing_short_pct", "pfd_cpi_gain_ua", "pfd_cpp_gain_ua"]
              + [f"pfd_{pump}_step_{s}_ua" for pump in ("cpi", "cpp") for s in STEPS],
    "cp_cap.sp": ["cp_p_cr_pf", "cp_p_rp_ac_kohm", "cp_i_cint_pf"],
    "cp_p_dc.sp": ["cp_p_up_ua_03", "cp_p_up_ua_06", "cp_p_up_ua_09", "cp_p_dn_ua_03",
                   "cp_p_dn_ua_06", "cp_p_dn_ua_09", "cp_p_ipr_v", "cp_p_rp_kohm", "cp_p_idd_ua"],
    "cp_i_dc.sp": ["cp_i_up_ua_03", "cp_i_up_ua_06", "cp_i_up_ua_09", "cp_i_idd_ua"],
    "cp_i_match.sp": ["cp_i_net_ua_03", "cp_i_net_ua_06", "cp_i_net_ua_09"],
    "cp_off.sp": ["cp_p_off_dv_mv", "cp_i_off_dv_mv", "cp_p_off_vmid_ua"],
    "viwin.sp": ["viwin_lo_v", "viwin_hi_v", "viwin_lo_up_v", "viwin_hi_down_v", "viwin_idd_ua"],
    "lockwin.sp": ["lockwin_ok", "lockwin_max_ok_ps"],
}


def cp_i_derived(figs):
    """cp_i's DN current at each vi, the UP current (operating point, which the trim loop does
    not touch) less the net current that simultaneous UP and DN pulses leave on vi
    (cp_i_match.sp), and the worst mismatch |net| / mean(UP, DN) in % over vi."""
    out = {}
    worst = None
    for v in ("03", "06", "09"):
        for k in (f"cp_i_up_ua_{v}", f"cp_i_net_ua_{v}"):
            if k not in figs:
                raise sim.SimError(f"figure {k} missing")
        up, net = figs[f"cp_i_up_ua_{v}"], figs[f"cp_i_net_ua_{v}"]
        dn = up - net
        if not up > 0 or not dn > 0:
            raise sim.SimError(f"cp_i at vi {v}: UP {up} uA, DN {dn} uA")
        out[f"cp_i_dn_ua_{v}"] = dn
        pct = abs(net) / (0.5 * (up + dn)) * 100
        worst = pct if worst is None else max(worst, pct)
    out["cp_i_mismatch_pct"] = worst
    return out


def near_lock(figs):
    """Each pump's near-lock gain (charge per ps of lead, pfd.sp) over its DC current at 0.6 V,
    (UP + DN) / 2, and the worst step of either pump from its DC current in %: the detector
    gives the pumps their DC currents when pfd_gain_err_pct is small."""
    def get(k):
        v = figs.get(k)
        if not isinstance(v, (int, float)) or v != v:
            raise sim.SimError(f"figure {k} missing or not a number: {v!r}")
        return float(v)
    dc = {"cpp": 0.5 * (get("cp_p_up_ua_06") + get("cp_p_dn_ua_06")),
          "cpi": 0.5 * (get("cp_i_up_ua_06") + get("cp_i_dn_ua_06"))}
    out, worst = {}, None
    for pump, i in dc.items():
        if not i > 0:
            raise sim.SimError(f"{pump}: DC current {i} uA")
        out[f"pfd_{pump}_gain_rel"] = get(f"pfd_{pump}_gain_ua") / i
        for s in STEPS:
            err = abs(get(f"pfd_{pump}_step_{s}_ua") / i - 1) * 100
            worst = err if worst is None else max(worst, err)
    out["pfd_gain_err_pct"] = worst
    return out


# The decks whose figures the loop model and the loop bench's runs take (the rest judge the
# review's rows: en_cp off, viwin's thresholds, lockwin).
FOR_MODEL = ("pfd.sp", "cp_cap.sp", "cp_p_dc.sp", "cp_i_dc.sp", "cp_i_match.sp")
# bias_cgm's currents into the pumps (the supply group's deck): the model scales the decks' 75 uA
BIAS_WANT = ("bias.sp", ["bias_ip_ua", "bias_ii_ua"])


def model_figures():
    """The figures of FOR_MODEL and bias_cgm's pump currents."""
    out = figures(FOR_MODEL)
    name, want = BIAS_WANT
    res = sim.run_many([(name, open(os.path.join(DECKS, name)).read())])[name]
    for k in want:
        if k not in res:
            raise sim.SimError(f"{name}: figure {k} not printed")
        out[k] = res[k]
    return out


def figures(names=None):
    """Every deck's figures, or those of the decks named (e.g. FOR_MODEL)."""
    chosen = {name: want for name, want in WANT.items() if names is None or name in names}
    decks = [(name, open(os.path.join(DECKS, name)).read()) for name in chosen]
    res = sim.run_many(decks)
    out = {}
    for name, want in chosen.items():
        figs = res[name]
        for k in want:
            if k not in figs:
                raise sim.SimError(f"{name}: figure {k} not printed")
            out[k] = figs[k]
    out.update(cp_i_derived(out))
    if "pfd.sp" in chosen and "cp_p_dc.sp" in chosen:
        out.update(near_lock(out))
    out["pump_idd_ua"] = out["cp_p_idd_ua"] + out["cp_i_idd_ua"]
    return out


def main():
    return sim.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
