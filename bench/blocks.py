#!/usr/bin/env python3
"""The blocks bench at the corner in force: every leaf cell measured through signoff's header and
netlist (or, outside signoff, bench/sim.py's), group by group.

Groups: vco (tuning, gains, current, swing, stress), divider, pump (detector, pumps, windows),
supply (regulators, references, bias), io (receivers, output buffer, sampler, the logic clock
from vdda alone). Each group's figures() raises when a simulation fails; so does this bench.
The model rows (bandwidth, peaking, jitter, supply-induced jitter, lock time) come with the model
and are on the pending list.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import divider  # noqa: E402
import sim  # noqa: E402
import io_blocks  # noqa: E402
import pump  # noqa: E402
import supply  # noqa: E402
import vco  # noqa: E402

GROUPS = [("vco", vco), ("divider", divider), ("pump", pump), ("supply", supply), ("io", io_blocks)]


def main():
    figs = {}
    for name, mod in GROUPS:
        for k, v in mod.figures().items():
            figs[k] = v
            print(f"{k} = {v:.6g}", flush=True)
    # DR-10: the first divider works to 1.1 times the VCO's highest reachable frequency, both
    # measured here at this corner. Reachable: code 0 at vi = 0.9 V (f_high) with vp driven from
    # vmid to the supply at the K_p measured at vmid; K_p falls towards the rail, so this bound
    # is high. div1_fmax_ghz is the highest point of a fixed list that still divides, so it is low:
    # the margin is read low, never high.
    vdd = sim.corner()["vdd"]
    f_reach = figs["f_high_ghz"] + figs["vco_kp_mhz_per_v"] * (vdd - 0.6) / 1000
    print(f"vco_f_reach_ghz = {f_reach:.6g}", flush=True)
    print(f"dr10_div_margin = {figs['div1_fmax_ghz'] / f_reach:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
