#!/usr/bin/env python3
"""The blocks bench at the corner in force: every leaf cell measured through signoff's header and
netlist (or, outside signoff, bench/sim.py's), then the loop model and the logic's lock time fed
from those measurements. Nothing is carried over from another run: benches share no results.

Stages, in order (each returns {figure: value} and raises when a simulation fails):
  vco        tuning, gains, current, swing, stress (bench/vco.py); its phase noise by source
             (impulse sensitivity function and .noise) and its supply sensitivities and drift
  divider    the two CML stages' highest frequencies, the chain's current and delay
  pump       detector, pumps, windows: currents, R_p, C_r, C_int, delays
  supply     regulators, references, bias, and the transistor cold-start bench
  io         receivers, output buffer, sampler, level shifter, the logic clock from vdda alone
  noise      every other noise source at its bias point (bench/noise.py)
  paths      vdda ripple onto vddv, vddd, vmid and vbv (bench/paths.py)
  model      bandwidth, peaking, random and supply-induced jitter, drift margin (model/)
  lock       cold-start lock time of the logic with real-number models fitted here
             (bench/lock_time.py)
Then the design review's divider margins (DR-10) and the bench's CPU time.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import divider  # noqa: E402
import io_blocks  # noqa: E402
import lock_time  # noqa: E402
import noise  # noqa: E402
import paths  # noqa: E402
import pump  # noqa: E402
import sim  # noqa: E402
import supply  # noqa: E402
import vco  # noqa: E402
from model import params as model_params  # noqa: E402
from model import run as model_run  # noqa: E402

# Stages that measure cells alone, then stages that read what was measured before them.
ALONE = [vco.figures, vco.noise_figures, vco.supply_figures, divider.figures, pump.figures,
         supply.figures, io_blocks.figures]
AFTER = [noise.figures, paths.figures, model_run.figures, lock_time.figures]


def divider_margins(figs):
    """DR-10: each CML stage works to 1.1 times the highest frequency it can be given. The VCO's
    highest reachable frequency: code 0 at vi = 0.9 V (f_high) with vp driven from vmid to the
    supply at the K_p measured at vmid; K_p falls towards the rail, so this bound is high. Each
    fmax is the highest point of a list that still divides, so it is low: margins read low."""
    vdd = sim.corner()["vdd"]
    reach = figs["f_high_ghz"] + figs["vco_kp_mhz_per_v"] * (vdd - 0.6) / 1000
    return {"vco_f_reach_ghz": reach,
            "dr10_div_margin": figs["div1_fmax_ghz"] / reach,
            "dr10_div2_margin": figs["div2_fmax_ghz"] / (reach / 2)}


def main():
    figs = {}

    def show(new):
        for k, v in new.items():
            figs[k] = v
            print(f"{k} = {v:.6g}", flush=True)

    def timed(stage, *args):
        # each stage's CPU-seconds (this process and its ngspice runs): where the bench's cost lies
        c0 = sim.cpu_seconds()
        show(stage(*args))
        name = f"{stage.__module__.split('.')[-1]}_{stage.__name__}"
        print(f"cpu_{name}_s = {sim.cpu_seconds() - c0:.1f}", flush=True)

    try:
        for stage in ALONE:
            timed(stage)
        for stage in AFTER:
            timed(stage, dict(figs))
        show(divider_margins(figs))
    except (sim.SimError, model_params.ModelError, KeyError) as e:
        print(f"blocks: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    sim.print_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
