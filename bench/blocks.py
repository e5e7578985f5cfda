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
    # DR-10: the first divider works to 1.1 times the VCO's highest frequency (code 0, vi = 0.9 V,
    # vp at vmid), both measured here at this corner. div1_fmax_ghz is the highest point of a
    # fixed frequency list that still divides, so the margin is read low, never high.
    print(f"dr10_div_margin = {figs['div1_fmax_ghz'] / figs['f_high_ghz']:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
