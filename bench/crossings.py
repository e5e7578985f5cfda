#!/usr/bin/env python3
"""Usage: python3 bench/crossings.py [OUT]   (make crossings; OUT is doc/crossings.md)
       python3 bench/crossings.py --stage STAGE --corner CORNER

Each block's shortest bench, the blocks bench's own stages, at the four crossings of bench/sim.py's
CORNERS, two runs at once; each figure against its row, written as a table to OUT. The second form
is one job: a stage's figures at one corner, printed as name = value.
"""
import concurrent.futures as cf
import datetime
import os
import re
import subprocess
import sys
import time
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import results_table  # noqa: E402
import sim  # noqa: E402

CROSSINGS = ["slow_cold", "fast_hot_low", "ss_bcs", "ff_wcs"]
ROW_FILES = ["signoff/thulc8.limits.toml", "signoff/thulc8.toml", "signoff/thulc8_vco.limits.toml"]
ROW_BENCHES = ("blocks", "vco")   # rows on the block benches; pfdcp, loop and model rows are not here
JOBS = 2


def _stages():
    import coldstart
    import divider
    import io_blocks
    import pump
    import supply
    import vco
    return {
        "vco": (vco.analog_figures, vco.supply_figures, vco.extras),
        "div1": (lambda: divider.figures(["cml_div1_fmax"]),),
        "div2": (lambda: divider.figures(["cml_div2_fmax"]),),
        "tspc": (lambda: divider.figures(["tspc_fmax"]),),
        "chain": (lambda: divider.figures(["div_chain"]),),
        # pump.figures reads cp_i's mismatch and the pumps' current with the detector
        "pfd": (lambda: pump.figures(["pfd.sp", "cp_p_dc.sp", "cp_i_dc.sp", "cp_i_match.sp"]),),
        "pumps": (lambda: pump.figures([n for n in pump.WANT if n != "pfd.sp"]),),
        "supply": (lambda: supply.figures(cold_start=False),),
        "coldstart": (coldstart.figures,),
        "io": (io_blocks.figures,),
    }


STAGE_NAMES = ["vco", "div1", "div2", "tspc", "chain", "pfd", "pumps", "supply", "coldstart", "io"]

# (block, stage, prefixes of its rows' figures, figures shown without a row)
BLOCKS = [
    ("VCO", "vco", ("f_low", "f_high", "overlap", "kp_", "vco_"),
     ["vco_gm_margin", "vco_tstart_ns", "vco_ki_mhz_per_v", "vco_ki_ratio", "vco_i_ma"]),
    ("first CML divider", "div1", ("dr10_div_margin",), ["div1_fmax_ghz", "vco_f_reach_ghz"]),
    ("second CML divider", "div2", ("dr10_div2_margin",), ["div2_fmax_ghz"]),
    ("TSPC divider", "tspc", ("tspc_",), ["tspc_fmax_ghz", "tspc_fmax_095_ghz"]),
    ("divider chain at 8 GHz", "chain", ("div",),
     ["div_fb_mhz", "div_tap_mhz", "div1_out_pp_v", "div2_out_pp_v", "cml2cmos_duty_pct"]),
    ("phase detector", "pfd", ("pfd_",), ["pfd_reset_ps", "pfd_gain_ps", "pfd_delay_ps"]),
    ("pumps and windows", "pumps", ("cp_", "viwin_", "lockwin_"),
     ["cp_p_up_ua_06", "cp_i_up_ua_06", "cp_i_mismatch_pct", "cp_p_rp_kohm", "lockwin_ok"]),
    ("regulators and references", "supply", ("ldo_", "vref", "vmid", "vbv"),
     ["ldo_vout_v", "ldo_settle_us", "vref_v", "vmid_v", "vbv_v", "vref_pm_deg"]),
    ("bias", "supply", ("bias_",), ["bias_ib_vco_ua", "bias_ip_ua", "bias_ii_ua", "bias_start_us"]),
    ("cold start", "coldstart", ("cs_",), []),
    ("receivers", "io", ("refbuf", "dr1_"), ["refbuf_delay_ps", "refbuf_a_delay_ps"]),
    ("output buffer and sampler", "io", ("outbuf_", "sampler_"),
     ["outbuf_gate_swing_v", "outbuf_edge_ps", "outbuf_i_ma"]),
    ("level shifter", "io", ("lvl_up_",), ["lvl_up_delay_ps"]),
]
# figures of the stages not run here: phase noise, supply paths, the model and the lock time
NOT_RUN = ("vco_pn_", "vco_tail_corner", "path_", "bw_", "peaking", "rj_", "sij_", "lock_us")
# computed here from the VCO's stage and a divider's (blocks.divider_margins)
MARGINS = {"dr10_div_margin": "div1", "dr10_div2_margin": "div2", "vco_f_reach_ghz": "div1"}


class RowError(ValueError):
    """A limits file or a printout that cannot be read: never a table."""


# ---- rows and their limits

def read_rows(paths):
    """[(config, row)] of every [[spec]] row on a block bench's figure, config the file's name
    less .limits.toml or .toml. A row without a figure bench.name, without a numeric min or max,
    or with min above max fails."""
    out = []
    for path in paths:
        config = re.sub(r"(\.limits)?\.toml$", "", os.path.basename(path))
        try:
            with open(path, "rb") as f:
                doc = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise RowError(f"{path}: {e}")
        for r in doc.get("spec", []):
            fig = r.get("figure")
            if not isinstance(fig, str) or not re.fullmatch(r"[a-z0-9_]+\.[a-z0-9_]+", fig):
                raise RowError(f"{path}: row {r.get('name')!r} has no figure bench.name: {fig!r}")
            if fig.split(".")[0] not in ROW_BENCHES:
                continue
            lim = [r[k] for k in ("min", "max") if k in r]
            if not lim or any(isinstance(x, bool) or not isinstance(x, (int, float)) for x in lim):
                raise RowError(f"{path}: row {r.get('name')!r} has no numeric min or max")
            if "min" in r and "max" in r and r["min"] > r["max"]:
                raise RowError(f"{path}: row {r.get('name')!r} has min above max")
            out.append((config, r))
    return out


def applies(row):
    """None when the row judges a single run at any corner, else why it is not judged here."""
    if "corners" in row:
        return "row at " + ", ".join(row["corners"]) + " only"
    if "samples" in row or "statistic" in row:
        return "row over mismatch samples"
    return None


def margin(value, row):
    """How far the value lies inside the row's limits (negative outside), in the row's unit."""
    m = []
    if "min" in row:
        m.append(value - row["min"])
    if "max" in row:
        m.append(row["max"] - value)
    return min(m)


def judge(value, row):
    return "met" if margin(value, row) >= 0 else "missed"


def worst(values, row):
    """The crossing of {crossing: value} with the least margin; the first such in a tie."""
    if not values:
        raise RowError("no value to take the worst of")
    return min(values, key=lambda c: margin(values[c], row))


def limit_text(row):
    return results_table.limit(row) + (f" {row['unit']}" if row.get("unit") else "")


# ---- one job's printout

LINE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.I)


def read_figures(text):
    """{name: value} of a job's stdout. Every line must be 'name = number'; one name twice fails."""
    out = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        m = LINE.match(line.strip())
        if not m:
            raise RowError(f"unparsed line: {line!r}")
        name = m.group(1).lower()
        if name in out:
            raise RowError(f"{name} printed twice")
        out[name] = float(m.group(2))
    if "bench_cpu_s" not in out:
        raise RowError("no bench_cpu_s: the printout stopped before its end")
    return out


def block_of(fig):
    """The block whose stage prints a figure, or None for a stage not run here."""
    if fig.startswith(NOT_RUN):
        return None
    for name, _, prefixes, _ in BLOCKS:
        if fig.startswith(prefixes):
            return name
    raise RowError(f"figure {fig} belongs to no block")


# ---- the runs

def cause_of(stderr, code):
    """A stopped job's last line on stderr, without its run folder's path (build/ is not kept)."""
    last = [line for line in stderr.splitlines() if line.strip()]
    return re.sub(r" in /[^ :]+:", ":", last[-1] if last else f"exit {code}")[:300]


def run_job(stage, corner, logdir):
    """One stage at one corner in its own process, one ngspice at a time. Returns
    {figs, cpu_s, status, cause, fallback}."""
    os.makedirs(logdir, exist_ok=True)
    env = dict(os.environ, THULC8_JOBS="1", THULC8_CORNER=corner)
    for k in [k for k in env if k.startswith("SIGNOFF_")]:
        del env[k]
    t0 = time.time()
    p = subprocess.run([sys.executable, os.path.abspath(__file__), "--stage", stage, "--corner", corner],
                       cwd=sim.ROOT, env=env, capture_output=True, text=True)
    with open(os.path.join(logdir, f"{stage}.log"), "w") as f:
        f.write(p.stdout + "\n--- stderr\n" + p.stderr)
    job = dict(stage=stage, corner=corner, figs={}, cpu_s=None, wall_s=time.time() - t0,
               status="ran", cause="", fallback="")
    kept = re.search(r"operating point by the pseudo-transient, figures kept: (.*)", p.stderr)
    job["fallback"] = kept.group(1).strip() if kept else ""
    if p.returncode != 0:
        job.update(status="stopped", cause=cause_of(p.stderr, p.returncode))
        return job
    try:
        job["figs"] = read_figures(p.stdout)
        job["cpu_s"] = job["figs"]["bench_cpu_s"]
    except RowError as e:
        job.update(status="stopped", cause=f"printout: {e}", figs={})
    return job


def with_margins(jobs):
    """The divider margins (DR-10) where the VCO's stage ran, each beside its divider's figures;
    a divider that stopped gives nan, and its margin is not kept."""
    import blocks
    for corner in CROSSINGS:
        v = jobs[(corner, "vco")]
        if v["status"] != "ran":
            continue
        fmax = {f"{s}_fmax_ghz": jobs[(corner, s)]["figs"].get(f"{s}_fmax_ghz", float("nan"))
                for s in ("div1", "div2")}
        os.environ["THULC8_CORNER"] = corner
        m = blocks.divider_margins({**v["figs"], **fmax})
        for fig, stage in MARGINS.items():
            if jobs[(corner, stage)]["status"] == "ran":
                jobs[(corner, stage)]["figs"][fig] = m[fig]


# ---- the table

def cell(jobs, corner, stage, fig, row):
    job = jobs[(corner, stage)]
    if job["status"] != "ran" or (fig in MARGINS and jobs[(corner, "vco")]["status"] != "ran"):
        return "stopped"
    if fig not in job["figs"]:
        return "not printed"
    v = job["figs"][fig]
    if row is None or applies(row):
        return f"{v:.4g}"
    return f"{v:.4g} {judge(v, row)}"


def fmt_corner(name):
    c = sim.CORNERS[name]
    return f"{c['process']}, {c['vdd']:g} V, {c['temp']:g} °C, {c['res']} passives"


def table(rows, jobs, run_line):
    """The markdown of doc/crossings.md. Returns (text, problems): problems are the figures that a
    stage which ran did not print (a table with any is not a clean run)."""
    problems = []
    lines = [
        "# The blocks at the crossings", "",
        f"Generated by `bench/crossings.py` ({run_line}); do not edit, rerun `make crossings`.",
        "Outside the check: the specification's corners are tt, slow and fast; these four cross "
        "them. Each block runs the blocks bench's own stage for it, once a crossing, with the drawn "
        "VCO core extracted and the other cells as schematics. Limits are read from the rows of the "
        "sign-off configurations thulc8 and thulc8_vco; a row that names its corners, or one judged "
        "over mismatch samples, is shown but not judged. Figures without a row are shown for "
        "reading, with no limit.", "",
        "| crossing | process, supply, temperature, passives |", "|---|---|"]
    lines += [f"| {c} | {fmt_corner(c)} |" for c in CROSSINGS]

    judged = {c: {"met": [], "missed": []} for c in CROSSINGS}
    body = []
    for block, stage, _, shown in BLOCKS:
        mine = [(cf_, r) for cf_, r in rows if block_of(r["figure"].split(".")[1]) == block]
        body += ["", f"## {block}", "",
                 "| figure | row | limit | " + " | ".join(CROSSINGS) + " | least margin |",
                 "|---|---|---|" + "---|" * len(CROSSINGS) + "---|"]
        for config, r in mine:
            fig = r["figure"].split(".")[1]
            cells = [cell(jobs, c, stage, fig, r) for c in CROSSINGS]
            for c, text in zip(CROSSINGS, cells):
                if text == "not printed":
                    problems.append(f"{c} {stage}: {fig}")
            why = applies(r)
            vals = {c: jobs[(c, stage)]["figs"][fig] for c in CROSSINGS
                    if jobs[(c, stage)]["status"] == "ran" and fig in jobs[(c, stage)]["figs"]}
            if why:
                least = why
            else:
                least = worst(vals, r) if vals else "–"
                for c, v in vals.items():
                    judged[c][judge(v, r)].append(f"{config}:{r['name']}" + (" (stretch)" if r.get("stretch") else ""))
            body.append(f"| {fig} | {config}: {r['name']}{' (stretch)' if r.get('stretch') else ''} | "
                        f"{limit_text(r)} | " + " | ".join(cells) + f" | {least} |")
        for fig in shown:
            if any(r["figure"].endswith("." + fig) for _, r in mine):
                continue
            cells = [cell(jobs, c, stage, fig, None) for c in CROSSINGS]
            for c, text in zip(CROSSINGS, cells):
                if text == "not printed":
                    problems.append(f"{c} {stage}: {fig}")
            body.append(f"| {fig} | – | – | " + " | ".join(cells) + " | – |")

    lines += ["", "## Headline", "",
              "| crossing | rows met | rows missed | stages stopped |", "|---|---|---|---|"]
    for c in CROSSINGS:
        stopped = [s for s in STAGE_NAMES if jobs[(c, s)]["status"] != "ran"]
        lines.append(f"| {c} | {len(judged[c]['met'])} | {', '.join(judged[c]['missed']) or 'none'} | "
                     f"{', '.join(stopped) or 'none'} |")
    lines += body
    lines += ["", "## Runs", "",
              "One process a stage and crossing (`bench/crossings.py --stage STAGE --corner CROSSING`), "
              "one ngspice at a time in it, two at once. Operating points that ngspice found only "
              "by its pseudo-transient fallback are named; their figures are kept, not examined.", "",
              "| crossing | stage | status | CPU s | pseudo-transient operating points | cause |",
              "|---|---|---|---|---|---|"]
    for c in CROSSINGS:
        for s in STAGE_NAMES:
            j = jobs[(c, s)]
            cpu = f"{j['cpu_s']:.0f}" if j["cpu_s"] is not None else "–"
            cause = j["cause"].replace("|", "/")
            lines.append(f"| {c} | {s} | {j['status']} | {cpu} | {j['fallback'] or 'none'} | {cause} |")
    nr = sorted({f"{cf_}:{r['name']}" for cf_, r in rows if block_of(r["figure"].split(".")[1]) is None})
    lines += ["", "Rows on the block benches not run here (phase noise, supply paths, the loop model, "
              "lock time): " + (", ".join(nr) or "none") + "."]
    return "\n".join(lines) + "\n", problems


def git(*args):
    return subprocess.run(["git", *args], cwd=sim.ROOT, capture_output=True, text=True).stdout.strip()


def main(argv):
    if "--stage" in argv:
        makers = _stages()[argv[argv.index("--stage") + 1]]
        return sim.print_figures(*makers)
    out = argv[1] if len(argv) > 1 else os.path.join(sim.ROOT, "doc", "crossings.md")
    try:
        rows = read_rows([os.path.join(sim.ROOT, p) for p in ROW_FILES])
        for _, r in rows:
            block_of(r["figure"].split(".")[1])
    except RowError as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 2
    commit = git("rev-parse", "--short", "HEAD")
    dirty = " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""
    start = datetime.datetime.now(datetime.timezone.utc)
    c0 = sim.cpu_seconds()
    logroot = os.path.join(sim.ROOT, "build", "crossings")
    todo = [(c, s) for s in STAGE_NAMES for c in CROSSINGS]
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=JOBS) as ex:
        futs = {ex.submit(run_job, s, c, os.path.join(logroot, c)): (c, s) for c, s in todo}
        for fu in cf.as_completed(futs):
            j = fu.result()
            jobs[futs[fu]] = j
            print(f"{j['corner']} {j['stage']}: {j['status']} {j['cause']}", file=sys.stderr, flush=True)
    with_margins(jobs)
    end = datetime.datetime.now(datetime.timezone.utc)
    cpu_min = (sim.cpu_seconds() - c0) / 60
    run_line = (f"run of `python3 bench/crossings.py` (`make crossings`) at {commit}{dirty}, "
                f"{start:%d %b %Y %H:%M}-{end:%H:%M} UTC, {cpu_min:.1f} CPU-minutes, {JOBS} runs at once")
    try:
        text, problems = table(rows, jobs, run_line)
    except RowError as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 2
    with open(out, "w") as f:
        f.write(text)
    print(f"wrote {out}: {run_line}", file=sys.stderr)
    stopped = [f"{c} {s}" for (c, s), j in jobs.items() if j["status"] != "ran"]
    if stopped or problems:
        print("crossings: stopped: " + ", ".join(stopped + problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
