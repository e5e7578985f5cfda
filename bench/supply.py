#!/usr/bin/env python3
"""Figures of the supply group (ldo, vrefs, bias_cgm) at the corner in force.

Runs the group's block decks through bench/sim.py (the corner comes from signoff's environment,
else THULC8_CORNER, else tt) and returns {figure: value}. Any failed simulation or missing figure
raises: no default is ever returned.

    python3 bench/supply.py            # prints name = value
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sim  # noqa: E402

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")


def deck(name):
    with open(os.path.join(DECKS, name)) as f:
        return f.read()


def ldo_at(load_ma):
    """The ldo deck at another steady load (ldo_d is designed for 8 mA, ldo_v for 12 mA)."""
    t = deck("ldo.sp")
    t = t.replace("iload vout 0 dc 12m", f"iload vout 0 dc {load_ma}m")
    t = t.replace("let iq = -i(vin) - 12m", f"let iq = -i(vin) - {load_ma}m")
    t = t.replace("at a 12 mA load", f"at a {load_ma} mA load")
    return t


def need(figs, tag, names):
    missing = [n for n in names if n not in figs]
    if missing:
        raise sim.SimError(f"{tag}: figures missing {missing}")
    return {n: figs[n] for n in names}


def figures():
    runs = sim.run_many([
        ("ldo", deck("ldo.sp")),
        ("ldo_8ma", ldo_at(8)),
        ("ldo_settle", deck("ldo_settle.sp")),
        ("ldo_pgood", deck("ldo_pgood.sp")),
        ("ldo_step", deck("ldo_step.sp")),
        ("vrefs", deck("vrefs.sp")),
        ("vrefs_settle", deck("vrefs_settle.sp")),
        ("bias", deck("bias.sp")),
        ("bias_start", deck("bias_start.sp")),
    ])
    out = {}
    out.update(need(runs["ldo"], "ldo", ["ldo_vout_v", "ldo_verr_mv", "ldo_pgood_v", "ldo_psrr_1mhz_db",
                                         "ldo_psrr_10mhz_db", "ldo_psrr_50mhz_db", "ldo_i_ua"]))
    d = need(runs["ldo_8ma"], "ldo_8ma", ["ldo_vout_v", "ldo_psrr_1mhz_db", "ldo_psrr_10mhz_db",
                                          "ldo_psrr_50mhz_db"])
    out.update({n.replace("ldo_", "ldo_8ma_"): v for n, v in d.items()})
    out.update(need(runs["ldo_settle"], "ldo_settle", ["ldo_settle_us", "ldo_pgood_us"]))
    out.update(need(runs["ldo_pgood"], "ldo_pgood", ["ldo_pgood_trip_pct"]))
    out.update(need(runs["ldo_step"], "ldo_step", ["ldo_step_vmax_v", "ldo_step_vmin_v", "ldo_ring_1ma_mv",
                                                   "ldo_ring_12ma_mv"]))
    v = need(runs["vrefs"], "vrefs", ["vref_v", "vmid_v", "vbv_v", "vref_rej_db", "vmid_rej_db",
                                      "vbv_rej_db", "vref_pole_hz", "vrefs_ia_ua", "vrefs_id_ua",
                                      "vmid_load_p20ua_mv", "vmid_load_m20ua_mv", "vrefs_ready_v",
                                      # the vref buffer: load regulation, loop, current, offset
                                      "vref_load_shift_pct", "vref_gates_shift_pct", "vref_pm_deg",
                                      "vref_ugf_mhz", "vref_loop_dc_db", "vref_buf_iq_ua",
                                      "vref_buf_offset_mv"])
    out.update(v)
    out.update(need(runs["vrefs_settle"], "vrefs_settle", ["vrefs_settle_us", "vref_settle_us",
                                                          "vmid_settle_us", "vrefs_ready_us",
                                                          "vrefs_ready_min_v"]))
    out.update(need(runs["bias"], "bias", ["bias_ib_vco_ua", "bias_ib_d1_ua", "bias_ib_d2_ua",
                                           "bias_ib_ob_ua", "bias_ib_lv_ua", "bias_ib_ld_ua",
                                           "bias_ip_ua", "bias_ii_ua", "bias_i_ua", "bias_off_i_ua"]))
    out.update(need(runs["bias_start"], "bias_start", ["bias_start_us"]))
    out["vrefs_i_ua"] = out["vrefs_ia_ua"] + out["vrefs_id_ua"]
    # the three cells' own quiescent current, with ldo counted twice (ldo_v and ldo_d)
    out["supply_i_ua"] = 2 * out["ldo_i_ua"] + out["vrefs_i_ua"] + out["bias_i_ua"]
    return out


def main():
    return sim.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
