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
    for name, mod in GROUPS:
        for k, v in mod.figures().items():
            print(f"{k} = {v:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
