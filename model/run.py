"""The model's figures from the block benches' figures of one run, and its command line.

    figures(figs)      {name: float}: bw_min_mhz, bw_max_mhz, peaking_db (DR-4), rj_ps and
                       rj_<src>_fs, sij_ps and sij_<path>_fs, drift_margin_pct (R2-2), and the
                       model_* figures that say where each was found. Raises MissingFigure naming
                       every figure it lacks. The VCO's fits are bench/vco.py's of this process.

    python3 -m model.run [--corner C] [--budget] [--plot PNG] [--groups vco,pump,...]
        runs the block groups at the corner (as the blocks bench does; no cache), prints the
        figures as name = value and, with --budget, the jitter budget by source against the
        architecture's; --plot draws the phase noise by source from the same run (model/plot.py). Exits 1 when a simulation fails or a figure is missing, after printing
        what could be made and naming what is missing.
"""
import argparse
import importlib
import math
import os
import sys

from . import drift as D
from . import loop as L
from . import noise as NZ
from . import params as P
from . import supply as S

BENCH = P.BENCH


def parts(figs, fits=None, temp_c=None):
    """(figures, errors): each part of the model that its inputs allow, and why the others failed."""
    out, errors = {}, []
    try:
        p = P.from_figures(figs, fits=fits, temp_c=temp_c)
    except (P.MissingFigure, ValueError) as e:
        errors = [f"loop: {e}"]          # no part can be made; name what the others lack too
        for name, check in (("rj", lambda: NZ.inputs(figs)), ("sij", lambda: S.inputs(figs)),
                            ("drift", lambda: P.need_all(figs, D.NAMES))):
            try:
                check()
            except P.MissingFigure as e2:
                errors.append(f"{name}: {e2}")
        return out, errors
    ops = L.operating_points(p)
    for name, make in (("loop", lambda: L.bandwidth_figures(p, ops)),
                       ("rj", lambda: NZ.rj_figures(p, figs, ops)),
                       ("sij", lambda: S.sij_figures(p, figs, ops)),
                       ("drift", lambda: D.drift_figures(p, figs))):
        try:
            out.update(make())
        except (P.MissingFigure, ValueError) as e:
            errors.append(f"{name}: {e}")
    return out, errors


def figures(figs, fits=None, temp_c=None):
    """All the model's figures; raises when any part cannot be made."""
    out, errors = parts(figs, fits, temp_c)
    if errors:
        raise P.ModelError("; ".join(errors))
    return out


def budget_table(out):
    """Lines of the jitter budget: each group of sources against the architecture's budget (fs).
    RJ groups add their sources in quadrature (as the total does); sij groups add their paths'
    magnitudes (a bound: the total adds them with their phases)."""
    lines = [f"{'budget':<30}{'sources':<22}{'model fs':>10}{'budget fs':>11}  verdict"]
    if "rj_ps" in out:
        for g, (srcs, b) in NZ.BUDGET_PS.items():
            v = math.sqrt(sum(out[f"rj_{s}_fs"] ** 2 for s in srcs))
            lines.append(f"{'RJ ' + g:<30}{'+'.join(srcs):<22}{v:>10.1f}{b * 1e3:>11.0f}  "
                         f"{'within' if v <= b * 1e3 else 'OVER'}")
        rss = math.sqrt(sum(b * b for _, b in NZ.BUDGET_PS.values()))
        lines.append(f"{'RJ total (rss)':<30}{'':<22}{out['rj_ps'] * 1e3:>10.1f}{0.35e3:>11.0f}  "
                     f"{'within' if out['rj_ps'] <= 0.35 else 'OVER'}  (the groups' budgets: rss {rss * 1e3:.0f})")
    else:
        lines.append("RJ: not made (inputs missing)")
    if "sij_ps" in out:
        for g, (paths, b) in S.BUDGET_PS.items():
            if any(pth in S.PENDING for pth in paths):
                lines.append(f"{'sij ' + g:<30}{'+'.join(paths):<22}{'pending':>10}{b * 1e3:>11.0f}  "
                             f"{'; '.join(S.PENDING[pth] for pth in paths if pth in S.PENDING)}")
                continue
            v = sum(out[f"sij_{pth}_fs"] for pth in paths)
            lines.append(f"{'sij ' + g:<30}{'+'.join(paths):<22}{v:>10.1f}{b * 1e3:>11.0f}  "
                         f"{'within' if v <= b * 1e3 else 'OVER'}")
        lines.append(f"{'sij total (with phases)':<30}{'':<22}{out['sij_ps'] * 1e3:>10.1f}{0.35e3:>11.0f}  "
                     f"{'within' if out['sij_ps'] <= 0.35 else 'OVER'}")
    else:
        lines.append("sij: not made (inputs missing)")
    return lines


# The blocks bench's groups, in its order: (module, functions that return figures()).
GROUPS = [("vco", ("figures", "noise_figures", "supply_figures")), ("divider", ("figures",)),
          ("pump", ("figures",)), ("supply", ("figures",)), ("io_blocks", ("figures",)),
          ("noise", ("figures(figs)",)), ("paths", ("figures(figs)",))]


def run_groups(names):
    """Run the named groups at the corner in force. Returns (figs, errors)."""
    if BENCH not in sys.path:
        sys.path.insert(0, BENCH)
    import sim
    figs, errors = {}, []
    for mod_name, funcs in GROUPS:
        if mod_name not in names:
            continue
        try:
            mod = importlib.import_module(mod_name)
        except ImportError as e:
            errors.append(f"bench/{mod_name}.py: cannot import ({e})")
            continue
        for fn in funcs:
            takes_figs = fn.endswith("(figs)")
            fn = fn.replace("(figs)", "")
            if not hasattr(mod, fn):
                errors.append(f"bench/{mod_name}.py: no {fn}()")
                continue
            try:
                got = getattr(mod, fn)(figs) if takes_figs else getattr(mod, fn)()
            except (sim.SimError, P.MissingFigure, KeyError) as e:
                errors.append(f"bench/{mod_name}.py {fn}(): {e}")
                continue
            figs.update(got)
    return figs, errors


def main(argv=None):
    ap = argparse.ArgumentParser(description="thulc8's loop model at one corner")
    ap.add_argument("--corner", choices=("tt", "slow", "fast"))
    ap.add_argument("--budget", action="store_true", help="print the jitter budget by source")
    ap.add_argument("--plot", metavar="PNG", help="draw the phase noise by source (model/plot.py)")
    ap.add_argument("--inputs", action="store_true", help="print the block groups' figures too")
    ap.add_argument("--groups", default=",".join(g for g, _ in GROUPS),
                    help="block groups to run (default: all that the model reads)")
    a = ap.parse_args(argv)
    if a.corner:
        os.environ["THULC8_CORNER"] = a.corner
    figs, errors = run_groups(a.groups.split(","))
    if a.inputs:
        for k, v in figs.items():
            print(f"{k} = {v:.6g}")
    out, more = parts(figs)
    errors += more
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    if a.budget:
        print("\n".join(budget_table(out)))
    if a.plot and not errors:
        from . import plot
        print(f"plot: {plot.draw(P.from_figures(figs), figs, a.plot, os.environ.get('THULC8_CORNER', 'tt'))}")
    for e in errors:
        print(f"model: {e}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
