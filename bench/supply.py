#!/usr/bin/env python3
"""Figures of the supply group (ldo, vrefs, bias_cgm) at the corner in force, with the cold-start
bench (bench/coldstart.py).

Runs the group's block decks through bench/sim.py (the corner comes from signoff's environment,
else THULC8_CORNER, else tt) and returns {figure: value}. Any failed simulation or missing figure
raises: no default is ever returned.

The regulator's loop gain (bench/decks/ldo_loop.sp) is read here: the deck prints, for each load,
the voltage-injection and current-injection ratios at the loop's break (Vfb); tian() combines them
into the loop gain and phase_margin() reads the least margin over its unity-gain crossings.

    python3 bench/supply.py            # prints name = value
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import coldstart  # noqa: E402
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


def tian(tv, ti):
    """The loop gain from the two injections at one break (Tian's method): tv = -v(out)/v(in) with
    a test voltage in series, ti = i(out)/i(in) with a test current into the break, 'out' the side
    the loop drives and 'in' the side that drives the loop. Exact for a single loop through the
    break, whatever the impedances on either side: T = (tv*ti - 1)/(tv + ti + 2)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(f, t):
    """(margin in degrees, crossing frequency in Hz): the least phase margin over every frequency
    at which |t| crosses 1, t the loop gain of a negative-feedback loop (positive at low
    frequency). The crossing is interpolated in log f and log |t|; the phase is unwrapped from the
    lowest frequency. Raises ValueError for a loop gain that cannot be read: fewer than 3 points,
    frequencies that are not positive and rising, a value that is not a number, a gain that is not
    above 1 at the lowest frequency or not below it at the highest, or a phase at the lowest
    frequency outside +-90 degrees (a positive loop, or a swapped sign)."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or len(f) < 3:
        raise ValueError("loop gain needs 3 points or more, one a frequency")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise ValueError("loop gain holds a value that is not a number")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and rising")
    mag = np.abs(t)
    if mag[0] <= 1:
        raise ValueError("loop gain is not above 1 at the lowest frequency")
    if mag[-1] >= 1:
        raise ValueError("loop gain is still not below 1 at the highest frequency")
    ph = np.unwrap(np.angle(t))
    if abs(ph[0]) >= math.pi / 2:
        raise ValueError("loop gain is not positive at the lowest frequency (positive feedback "
                         "or a swapped sign)")
    lm, lf = np.log(mag), np.log(f)
    best = None
    for i in np.nonzero((lm[:-1] > 0) != (lm[1:] > 0))[0]:
        x = lm[i] / (lm[i] - lm[i + 1])
        pm = 180 + math.degrees(ph[i] + x * (ph[i + 1] - ph[i]))
        fc = math.exp(lf[i] + x * (lf[i + 1] - lf[i]))
        if best is None or pm < best[0]:
            best = (pm, fc)
    return best


def read_loop(log):
    """{load_ma: (f, tv, ti)} from the ldo_loop deck's 'lg load f re(tv) im(tv) re(ti) im(ti)'
    lines. Raises ValueError on a line that does not parse."""
    rows = {}
    for line in log.splitlines():
        if not line.startswith("lg "):
            continue
        p = line.split()
        try:
            v = [float(x) for x in p[1:]]
        except ValueError:
            raise ValueError(f"unparsed loop-gain line: {line!r}")
        if len(v) != 6:
            raise ValueError(f"unparsed loop-gain line: {line!r}")
        rows.setdefault(v[0], []).append(v[1:])
    out = {}
    for load, r in rows.items():
        a = np.array(r)
        out[load] = (a[:, 0], a[:, 1] + 1j * a[:, 2], a[:, 3] + 1j * a[:, 4])
    return out


LOOP_LOADS_MA = [0.1, 0.2, 0.5, 1, 2, 4, 8, 12]


def loop_figures(log):
    """ldo_pm_min_deg, the least phase margin over the loads 0.1 mA to full load, and the load
    where it occurs (ldo_pm_min_load_ma), with the crossing frequency there and at full load."""
    data = read_loop(log)
    if sorted(data) != sorted(LOOP_LOADS_MA):
        raise ValueError(f"loop gain read at loads {sorted(data)}, not {LOOP_LOADS_MA}")
    pms = {}
    for load, (f, tv, ti) in data.items():
        pms[load] = phase_margin(f, tian(tv, ti))
    worst = min(pms, key=lambda k: pms[k][0])
    return {"ldo_pm_min_deg": pms[worst][0], "ldo_pm_min_load_ma": worst,
            "ldo_pm_min_ugf_mhz": pms[worst][1] / 1e6, "ldo_pm_12ma_deg": pms[12][0],
            "ldo_ugf_12ma_mhz": pms[12][1] / 1e6}


def need(figs, tag, names):
    missing = [n for n in names if n not in figs]
    if missing:
        raise sim.SimError(f"{tag}: figures missing {missing}")
    return {n: figs[n] for n in names}


def figures(cold_start=True):
    """The group's figures, and the transistor cold start's unless cold_start is False."""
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
        ("ldo_loop", deck("ldo_loop.sp")),
    ], logs=True)
    logs = {k: v[1] for k, v in runs.items()}
    runs = {k: v[0] for k, v in runs.items()}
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
    try:
        out.update(loop_figures(logs["ldo_loop"]))
    except ValueError as e:
        raise sim.SimError(f"ldo_loop: {e}")
    out["vrefs_i_ua"] = out["vrefs_ia_ua"] + out["vrefs_id_ua"]
    # the three cells' own quiescent current, with ldo counted twice (ldo_v and ldo_d)
    out["supply_i_ua"] = 2 * out["ldo_i_ua"] + out["vrefs_i_ua"] + out["bias_i_ua"]
    # the transistor cold start (DR-1, DR-2, R3-9, R3-14)
    if cold_start:
        out.update(coldstart.figures())
    return out


def main():
    return sim.print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
