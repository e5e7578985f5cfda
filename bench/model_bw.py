#!/usr/bin/env python3
"""The model bench at the corner in force: the loop model's bandwidth and peaking over every band
the search can choose (DR-4; model/loop.py's bandwidth_figures, as the blocks bench's model stage
makes them), from the two groups that the loop part of the model reads, measured here: the VCO's
tuning group (bench/vco.py figures(): the bank's fits, K_p, K_i) and the detector and pumps' model
decks (bench/pump.py model_figures: I_p, R_p, C_r, C_int, I_i, the detector's delay, bias_cgm's
pump currents).

It carries the planted fault cp_p_rp_short's row (bw_min_tt). A fault reruns its row's bench, and
this bench makes the row's figure from the fewest block runs that make it, so that the rerun stays
within the plan's 10 CPU-minutes for a fault's bench; the blocks bench, which makes the same figure
with every other block's, costs more than that a corner.

    python3 bench/model_bw.py [--corner tt|slow|fast]
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import pump  # noqa: E402
import sim  # noqa: E402
import vco  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model import params as model_params  # noqa: E402


def figures():
    figs = dict(vco.figures())
    figs.update(pump.model_figures())
    try:
        return model_loop.bandwidth_figures(model_params.from_figures(figs))
    except (model_params.MissingFigure, ValueError) as e:   # a missing figure, an unstable loop
        raise sim.SimError(f"model: {e}")


if __name__ == "__main__":
    sys.exit(sim.print_figures(figures))
