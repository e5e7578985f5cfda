#!/usr/bin/env python3
"""usage: python3 bench/sweep_doc.py DIR [--keep OLD.md] > doc/supply_sweeps.md

The supply sweeps' document from the runs of bench/sweep_supply.py in DIR (DIR/CORNER/sweep.json,
corners tt, slow, fast). A corner not run, or whose run failed, is written as such, and the exit
status is then 1; a garbled or incomplete sweep.json raises. With --keep, the transistor tones of
OLD.md at corners whose run in DIR has none are kept, marked as such.
"""
import json
import math
import os
import re
import sys

CORNERS = ("tt", "slow", "fast")
PATHS = ("vco", "code", "vmid", "vbv", "refbuf", "div", "pfd", "outbuf")
SIJ_LIMIT_FS = 700.0


class Garbled(ValueError):
    pass


def load(path):
    try:
        with open(path) as f:
            r = json.load(f)
    except json.JSONDecodeError as e:
        raise Garbled(f"{path}: not JSON ({e})")
    for k in ("corner", "commit", "command", "start_utc", "end_utc", "cpu_min"):
        if k not in r:
            raise Garbled(f"{path}: no {k}")
    if "error" not in r:
        for k in ("sweep", "dr7", "model_cpu_min"):
            if k not in r:
                raise Garbled(f"{path}: no {k}")
        for row in r["sweep"]:
            vals = [row["sij_fs"]] + [row["paths_fs"][p] for p in PATHS]
            if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in vals):
                raise Garbled(f"{path}: a figure of the {row['tone_mhz']} MHz row is not a number")
    return r


def run_line(r):
    return (f"commit {r['commit']}, `{r['command']}`, {r['start_utc']} to {r['end_utc'][11:]}, "
            f"{r['cpu_min']:.1f} CPU-minutes")


def corner_section(r):
    out = [f"### {r['corner']}", "", f"Run: {run_line(r)}.", ""]
    if "error" in r and "sweep" not in r:
        return out + [f"**Failed**: {r['error']}", ""]
    out += ["sij by tone, fs rms, worst over bands and vi; each path's share at that worst point "
            "(the paths add with their phases, so the shares do not sum to sij):", "",
            "| tone MHz | sij fs | band, vi V | " + " | ".join(PATHS) + " |",
            "|---" * (3 + len(PATHS)) + "|"]
    worst = max(r["sweep"], key=lambda row: row["sij_fs"])
    for row in r["sweep"]:
        mark = " (worst)" if row is worst else ""
        out.append(f"| {row['tone_mhz']} | {row['sij_fs']:.0f}{mark} | {row['code']}, {row['vi']:.2f} | "
                   + " | ".join(f"{row['paths_fs'][p]:.0f}" for p in PATHS) + " |")
    verdict = "within" if worst["sij_fs"] <= SIJ_LIMIT_FS else "OVER"
    fr = r.get("figures_run")
    cost = (f"The block figures are those of the run of commit {fr['commit']}, `{fr['command']}`, {fr['start_utc']} to "
            f"{fr['end_utc'][11:]}, whose block groups cost {fr['model_cpu_min']:.1f} CPU-minutes." if fr else
            f"The block groups cost {r['model_cpu_min']:.1f} CPU-minutes.")
    out += ["", f"Worst: {worst['sij_fs']:.0f} fs at {worst['tone_mhz']} MHz, {verdict} the 700 fs limit. " + cost]
    if r.get("pending_paths"):
        out.append("Not in the model: " + "; ".join(f"{k} ({v})" for k, v in r["pending_paths"].items()) + ".")
    if "error" in r:
        out.append(f"**Failed after the model**: {r['error']}")
    return out + [""]


def dr7_table(runs):
    z = lambda c: f"{c['mag']:.2f} ({c['deg']:.0f})"  # noqa: E731
    out = ["| corner | tone MHz | push by vddv fs/mV (deg) | vddv per V of vdda | via vddv ps/V (deg) | "
           "bias current uA per V of vdda (deg) | push by the bias ps/uA (deg) | via the bias ps/V (deg) | "
           "sampling edge ps/V of vdda (deg) | fs rms at 20 mV p-p |", "|---" * 10 + "|"]
    for c in CORNERS:
        r = runs.get(c)
        if not r or "dr7" not in r:
            out.append(f"| {c} | – | " + " | ".join(["not run" if not r else "failed"] * 8) + " |")
            continue
        for row in r["dr7"]:
            tone = f"{row['tone_mhz']}" + ("" if row["measured"] else " (interpolated)")
            out.append(f"| {c} | {tone} | {z(row['push_vddv'])} | {row['vddv_per_vdda']:.4f} | {z(row['via_vddv'])} | "
                       f"{z(row['ib_per_vdda'])} | {row['push_ib']['mag']:.3f} ({row['push_ib']['deg']:.0f}) | "
                       f"{z(row['via_bias'])} | {z(row['model'])} | {row['rms_fs']:.1f} |")
    return out


KEPT_NOTE = ("Kept from the earlier document: this corner's last run did not run the tone, and the "
             "model's columns here are the model of the run named.")
OUTBUF_ROW = re.compile(r"^\| sampling less VCO output \(outbuf\) \| ([-\d.]+) \(([-\d]+)\) \|", re.M)
TONE_RUN = re.compile(r"The run with the tone: commit (\S+),")


def kept_tones(path, corners):
    """{(corner, tone MHz): lines} of an earlier document's transistor tones at the corners."""
    text = open(path).read()
    part = re.split(r"(?m)^## A tone through the whole transistor loop$", text, maxsplit=1)
    if len(part) != 2:
        raise Garbled(f"{path}: no transistor tone section")
    out = {}
    for block in re.split(r"(?m)^(?=### )", part[1].split("\n## ", 1)[0]):
        m = re.match(r"### (\w+), ([\d.]+) MHz\n", block)
        if not m or m.group(1) not in corners:
            continue
        if not OUTBUF_ROW.search(block) or not TONE_RUN.search(block):
            raise Garbled(f"{path}: the {m.group(1)}, {m.group(2)} MHz tone has no outbuf row or run")
        lines = block.rstrip("\n").split("\n")
        if KEPT_NOTE not in lines:
            lines[1:1] = ["", KEPT_NOTE]
        out[(m.group(1), float(m.group(2)))] = lines + [""]
    return out


def outbuf_against_loop(runs, kept):
    """The model's outbuf path against the whole loop's sampling edge less its VCO output edge."""
    rows = []
    for c in CORNERS:
        r = runs.get(c, {})
        loops = [(lp["tone_mhz"], lp["measured_s_per_v"]["sample_less_vco"]["mag"] * 1e12,
                  lp["measured_s_per_v"]["sample_less_vco"]["deg"], lp["run"]["commit"])
                 for lp in r.get("loop", {}).values()]
        for (kc, t), lines in kept.items():
            if kc == c:
                text = "\n".join(lines)
                m = OUTBUF_ROW.search(text)
                loops.append((t, float(m.group(1)), float(m.group(2)), TONE_RUN.search(text).group(1) + " (kept)"))
        for t, mag, deg, commit in sorted(loops):
            mod = next((row["model"] for row in r.get("dr7", []) if row["tone_mhz"] == t), None)
            cmp = (f"{mod['mag']:.2f} ({mod['deg']:.0f}) | {mod['mag'] / mag:.2f}, {(mod['deg'] - deg + 180) % 360 - 180:+.0f} deg"
                   if mod else "– | –")
            rows.append(f"| {c} | {t:g} | {mag:.2f} ({deg:.0f}) | {commit} | {cmp} |")
    if not rows:
        return []
    return (["The model's outbuf path against the whole transistor loop's sampling edge less its VCO output "
             "edge (the section below), per volt of vdda:", "",
             "| corner | tone MHz | loop ps/V (deg) | loop run, commit | model's outbuf path ps/V (deg) | "
             "model against loop: size, phase |", "|---" * 6 + "|"] + rows + [""])


def loop_section(r, lp):
    st, run = r["loop_start"], lp["run"]
    fl = st.get("floor_run", run)
    m = lp["measured_s_per_v"]
    out = [f"### {r['corner']}, {lp['tone_mhz']:g} MHz", "",
           f"The run with the tone: commit {run['commit']}, `{run['command']}`, {run['utc']} "
           f"({run['cpu_min']:.1f} CPU-minutes, {run['runs']} run(s)); the run without ripple: commit "
           f"{fl['commit']}, {fl['utc']}; read by {run_line(r)}. "
           f"Band {st['band']}, tail code {st['tail']}, vi {st['vi_run']:.4f} V "
           f"(bisected: {st['f_bisect_ghz']:.5f} GHz, {st['bisect_runs']} run(s), {st['cpu_bisect_min']:.1f} "
           f"CPU-minutes); the tone from {st['t_rip_s'] * 1e9:.1f} ns, read over {lp.get('periods', st['periods'])} period(s) from "
           f"{st['t0_s'] * 1e9:.1f} ns. vdda read {lp['vdda_peak_v']['mag'] * 1e3:.2f} mV peak; vddv carried "
           f"{lp['vddv_per_vdda']['mag']:.4f} of it ({lp['vddv_per_vdda']['deg']:.0f} deg).", "",
           "| edge | transistors ps/V (deg) | trend orders 0-3: ps/V | fs rms at 20 mV p-p | model at 8 GHz "
           "ps/V (deg) | fs rms | model, loop's band and vi ps/V (deg) | fs rms |", "|---" * 8 + "|"]
    a, b = lp["model_8ghz"], lp["model_loop_band"]
    for edge, k, key in (("VCO output", "vco", "output"), ("sampling (sampler gate)", "sample", "sample"),
                         ("sampling less VCO output (outbuf)", "sample_less_vco", "sample_less_vco"),
                         ("feedback", "fb", None)):
        sp = lp.get("trend_spread_s_per_v", {}).get(k)
        spread = f"{min(z['mag'] for z in sp) * 1e12:.1f} to {max(z['mag'] for z in sp) * 1e12:.1f}" if sp else "–"
        row = (f"| {edge} | {m[k]['mag'] * 1e12:.2f} ({m[k]['deg']:.0f}) | {spread} | "
               f"{lp['measured_rms_fs'][k]:.1f} | ")
        if key:
            row += " | ".join(f"{x[key + '_s_per_v']['mag'] * 1e12:.2f} ({x[key + '_s_per_v']['deg']:.0f}) | "
                              f"{x[key + '_rms_fs']:.1f}" for x in (a, b)) + " |"
        else:
            row += "– | – | – | – |"
        out.append(row)
    ratio = m["vco"]["mag"] / a["output_s_per_v"]["mag"]
    dphi = (m["vco"]["deg"] - a["output_s_per_v"]["deg"] + 180) % 360 - 180
    out += ["", f"VCO output, transistors against the model at 8 GHz: {ratio:.2f} times its size, "
            f"{dphi:+.0f} degrees from its phase. The sampling edge's {lp['measured_rms_fs']['sample']:.0f} fs rms is "
            f"{'within' if lp['measured_rms_fs']['sample'] <= SIJ_LIMIT_FS else 'OVER'} the 700 fs limit at this tone."]
    out += ["", f"The model's paths at 8 GHz (band {a['code']}, vi {a['vi']:.3f} V), fs rms: "
            + ", ".join(f"{k} {v:.1f}" for k, v in a["paths_rms_fs"].items()) + ".", ""]
    return out


def document(runs, missing, kept=None):
    out = ["# Supply sweeps", "",
           "Generated by `bench/sweep_doc.py` from the runs of `bench/sweep_supply.py` (`make sweep-supply`); "
           "do not edit by hand. 20 mV peak-to-peak on vdda; every figure from the block benches at the "
           "corner (the VCO core extracted, the other cells' schematics) through the supply model "
           "(model/supply.py), except the transistor tone. A commit marked + ran with changes to bench/, "
           "model/, spice/, xschem/ or layout/ not yet committed.", ""]
    out += ["## The model by corner", ""]
    for c in CORNERS:
        if c in runs:
            out += corner_section(runs[c])
        else:
            out += [f"### {c}", "", "Not run.", ""]
    out += ["## Sampling edge per volt of vdda: the model's outbuf path (DR-7)", "",
            "outbuf's push by a tone on vddv and by a tone on its bias current (bench/decks/outbuf_push_tone.sp: "
            "outbuf with its samplers, the VCO's centre tap and outbuf's own vb on vddv, fed bias_cgm's current "
            "at the corner; the tone read by coherent detection in the edge shifts of its second period) at "
            "1, 10 and 50 MHz, magnitude and phase interpolated in log f between; vddv's ripple per volt of "
            "vdda from the supply network deck and the bias current's from bias_cgm on vdda "
            "(bench/decks/outbuf_bias_ac.sp). Positive: later. The push decks run in the io group "
            "(bench/io_blocks.py), within the block groups' cost above.", ""]
    kept = kept or {}
    out += dr7_table(runs) + [""] + outbuf_against_loop(runs, kept)
    out += ["## A tone through the whole transistor loop", "",
            "The whole transistor loop started in lock (the loop bench's band choice and bisection), run "
            "twice from the same start: with the tone on vdda (the bank and tail codes at vdda levels) "
            "and without it. Each edge of the first less the nearest of the second, read by coherent "
            "detection over whole tone periods with a quadratic trend beside it, per volt of vdda as "
            "read in the run. The model's figure is its path sum at that tone (the detector's path in "
            "its worse sign): the output edge without outbuf's path, the sampling edge with it.", ""]
    if not any(runs[c].get("loop") for c in runs) and not kept:
        out += ["No transistor tone was run.", ""]
    for c in CORNERS:
        for lp in sorted(runs.get(c, {}).get("loop", {}).values(), key=lambda x: x["tone_mhz"]):
            out += loop_section(runs[c], lp)
        for (kc, _), lines in sorted(kept.items(), key=lambda kv: kv[0][1]):
            if kc == c:
                out += lines
    if missing:
        out += ["## Not run or failed", ""] + [f"- {m}" for m in missing] + [""]
    return "\n".join(out)


def main():
    args = sys.argv[1:]
    keep = None
    if "--keep" in args:
        i = args.index("--keep")
        keep = args[i + 1] if i + 1 < len(args) else None
        args = args[:i] + args[i + 2:]
    if len(args) != 1 or ("--keep" in sys.argv and not keep):
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    runs, missing = {}, []
    for c in CORNERS:
        p = os.path.join(args[0], c, "sweep.json")
        if not os.path.exists(p):
            missing.append(f"{c}: no run")
            continue
        runs[c] = load(p)
        if "error" in runs[c]:
            missing.append(f"{c}: {runs[c]['error']}")
    try:
        kept = kept_tones(keep, [c for c in CORNERS if not runs.get(c, {}).get("loop")]) if keep else {}
    except (OSError, Garbled) as e:
        print(f"sweep_doc: {e}", file=sys.stderr)
        return 3
    print(document(runs, missing, kept))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
