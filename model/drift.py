"""R2-2: the VCO's drift from -40 to 125 C against the tuning left at viwin's thresholds.

After centring, vi rests between viwin's thresholds (measured: viwin_lo_v, viwin_hi_v). The loop
then holds lock over temperature with what is left of the integral range on either side:

    span_lo = (f(vi_lo) - f(0.3 V)) / f(vi_lo)     span_hi = (f(0.9 V) - f(vi_hi)) / f(vi_hi)
    drift   = |vco_drift_ppm_per_k| * 165 K
    drift_margin_pct = min over every band the search can choose of min(span_lo, span_hi) - drift

in % of the frequency (params.f_vco for the curve); positive holds, negative loses lock.
"""
from . import params as P

T_SPAN_K = 125.0 - (-40.0)
NAMES = ["vco_drift_ppm_per_k", "viwin_lo_v", "viwin_hi_v"]


def drift_figures(p, figs):
    f = P.need_all(figs, NAMES)
    drift_pct = abs(f["vco_drift_ppm_per_k"]) * T_SPAN_K * 1e-4
    lo, hi = f["viwin_lo_v"], f["viwin_hi_v"]
    if not P.VI_LO < lo < hi < P.VI_HI:
        raise ValueError(f"viwin thresholds {lo}, {hi} V not inside {P.VI_LO}-{P.VI_HI} V in order")
    spans = []
    for code in P.bands(p):
        flo, fhi = P.f_vco(p, code, lo), P.f_vco(p, code, hi)
        spans.append((code, 100 * (flo - P.f_vco(p, code, P.VI_LO)) / flo))
        spans.append((code, 100 * (P.f_vco(p, code, P.VI_HI) - fhi) / fhi))
    code, span = min(spans, key=lambda cs: cs[1])
    return {"drift_margin_pct": span - drift_pct, "model_drift_pct": drift_pct,
            "model_drift_span_min_pct": span, "model_drift_code": code}
