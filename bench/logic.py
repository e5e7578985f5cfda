#!/usr/bin/env python3
"""The logic bench (signoff command bench `logic`, no corners): thulc8_logic (rtl/) in its closed
loop of real-number models (tb/), every case of tb/tb_logic.sv and the reset test tb/tb_reset.sv
in Icarus, and the logic read and synthesised by Yosys with read_slang.

    python3 bench/logic.py                  all cases with tb/typ.params; prints name = value
    python3 bench/logic.py --params FILE    another parameter file (bench/lock_time.py writes one)
    python3 bench/logic.py --case cold_250  one case

Prints each case's figures as <case>_<name> = value, the figures the review table names
(lock_us_245 .. 255, drift_vi_min_v, ...), and last failures = N: the checks and assertions that
failed in all cases together. A tool that does not run (iverilog, vvp, yosys), a log that cannot
be read, an ERROR line or a case that ends without its failures line exits 1: never a pass.
Works in $SIGNOFF_DIR (or build/logic); at most THULC8_JOBS (default 2) simulations at once.
"""
import argparse
import concurrent.futures as cf
import os
import re
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
RTL = ["rtl/sync2.sv", "rtl/tapcount.sv", "rtl/search.sv", "rtl/lockdet.sv", "rtl/seq.sv",
       "rtl/regs.sv", "rtl/thulc8_logic.sv"]
MODELS = ["tb/vco_rn.sv", "tb/pump_rn.sv", "tb/pfd_rn.sv", "tb/div_rn.sv", "tb/loop_rn.sv"]
TYP = os.path.join(ROOT, "tb/typ.params")
TIMEOUT_S = 600            # one case; the longest (drift) takes about 20 s

# name: (tb case, reference in MHz). The cold starts are judged against the 30 us lock limit.
CASES = {
    "cold_245": ("cold", 245.0),
    "cold_250": ("cold", 250.0),
    "cold_255": ("cold", 255.0),
    "range_high": ("range", 300.0),     # 9.6 GHz: above code 0 at vi = 0.9 V
    "range_low": ("range", 215.0),      # 6.88 GHz: below code 127 at vi = 0.3 V
    "drift": ("drift", 250.0),          # -40 -> 125 -> -40 C
    "drift_hot": ("drift", 250.0),      # 125 -> -40 -> 125 C
    "rail_dead": ("rail_dead", 250.0),
    "tap_absent": ("tap_absent", 250.0),
    "tap_lost": ("tap_lost", 250.0),
    "tap_half": ("tap_half", 250.0),
    "ref_step": ("ref_step", 250.0),
    "vddd_lost": ("vddd_lost", 250.0),
    "ref_hits": ("ref_hits", 250.0),
    "ref_jump": ("ref_jump", 245.0),     # to 255 MHz: the loop holds it with vp, centring runs out
    "ref_jump_big": ("ref_jump", 250.0), # to 275 MHz: the count says the band is wrong
    "regs": ("regs", 250.0),
}
LOCK_LIMIT_US = 30.0

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
TEXT = re.compile(r"^(case|VCD info|.*\$finish called)")


class ToolError(RuntimeError):
    """A tool that did not run, or a log that cannot be read: the bench exits 1."""


def parse_log(text):
    """A case's log -> (figures {name: float}, failures). Every line must be a figure, a FAIL line,
    or one of the known text lines; the last figure must be 'failures = N', N equal to the number of
    FAIL lines. Anything else (an ERROR, a garbled line, no failures line) raises ToolError."""
    figs, fails, last = {}, 0, None
    for line in text.splitlines():
        line = line.rstrip()
        if not line or TEXT.match(line):
            continue
        if line.startswith("ERROR"):
            raise ToolError(line)
        if line.startswith("FAIL "):
            fails += 1
            continue
        m = FIGURE.match(line)
        if not m:
            raise ToolError(f"unreadable line in the log: {line!r}")
        figs[m.group(1)] = float(m.group(2))
        last = m.group(1)
    if last != "failures":
        raise ToolError("the log does not end with its failures line")
    n = figs.pop("failures")
    if n != int(n) or n < 0:
        raise ToolError(f"failures = {n} is not a count")
    if int(n) != fails:
        raise ToolError(f"failures = {int(n)} but {fails} FAIL lines")
    return figs, int(n)


def _run(cmd, cwd, timeout=TIMEOUT_S):
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as e:
        raise ToolError(f"{cmd[0]} not found: {e}")
    except subprocess.TimeoutExpired:
        raise ToolError(f"{' '.join(cmd[:3])} timed out after {timeout} s")
    return p


def out_dir():
    d = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/logic")
    os.makedirs(d, exist_ok=True)
    return d


def compile_tb(d, top):
    """iverilog -g2012 of the RTL and the models with the bench `top`; returns the vvp file."""
    cmdf = os.path.join(d, "timescale.f")
    with open(cmdf, "w") as f:
        f.write("+timescale+1ps/1fs\n")       # the RTL has no delays and no timescale of its own
    out = os.path.join(d, f"{top}.vvp")
    srcs = [os.path.join(ROOT, s) for s in RTL + (MODELS if top == "tb_logic" else []) + [f"tb/{top}.sv"]]
    p = _run(["iverilog", "-g2012", "-c", cmdf, "-s", top, "-o", out] + srcs, d)
    if p.returncode != 0:
        raise ToolError(f"iverilog {top} failed: {p.stdout}{p.stderr}")
    return out


def synth(d):
    """Yosys reads the logic with read_slang (built in) and synthesises it; returns its cell count."""
    stat = os.path.join(d, "synth_stat.txt")
    script = (f"read_slang {' '.join(os.path.join(ROOT, s) for s in RTL)} --top thulc8_logic; "
              f"synth -top thulc8_logic; tee -q -o {stat} stat")
    p = _run(["yosys", "-q", "-p", script], d)
    if p.returncode != 0 or not os.path.exists(stat):
        raise ToolError(f"yosys failed: {p.stdout[-2000:]}{p.stderr[-2000:]}")
    m = re.search(r"^\s*(\d+)\s+cells\s*$", open(stat).read(), re.M)
    if not m:
        raise ToolError("yosys stat: no cell count")
    return int(m.group(1))


def run_vvp(vvp, args, d, tag):
    p = _run(["vvp", "-n", vvp] + args, d)
    with open(os.path.join(d, f"{tag}.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise ToolError(f"vvp {tag} exited {p.returncode}: {(p.stdout + p.stderr)[-1500:]}")
    try:
        return parse_log(p.stdout)
    except ToolError as e:
        raise ToolError(f"{tag}: {e}")


def run_cases(names, params, d, lock_limit=True):
    """Compile tb_logic and run the named cases; {name: (figures, failures)}."""
    vvp = compile_tb(d, "tb_logic")
    jobs = max(1, int(os.environ.get("THULC8_JOBS", "2")))

    def one(name):
        case, fref = CASES[name]
        args = [f"+params={params}", f"+case={case}", f"+fref_mhz={fref}"]
        if lock_limit:
            args.append(f"+lock_limit_us={LOCK_LIMIT_US}")
        if name == "drift_hot":
            args.append("+t_start_c=125")
        if name.startswith("ref_jump"):
            args.append("+fref2_mhz=" + ("255" if name == "ref_jump" else "275"))
        return run_vvp(vvp, args, d, name)

    out = {}
    with cf.ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(one, n): n for n in names}
        for fu in cf.as_completed(futs):
            out[futs[fu]] = fu.result()
    return out


def worst(values):
    """The worst (largest) of {key: lock time}, and its key."""
    if not values:
        raise ToolError("no values to take the worst of")
    k = max(values, key=lambda key: values[key])
    return values[k], k


def cpu_seconds():
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", default=TYP)
    ap.add_argument("--case", action="append", choices=sorted(CASES))
    a = ap.parse_args()
    d = out_dir()
    params = os.path.abspath(a.params)
    try:
        cells = synth(d)
        print(f"logic_cells = {cells}", flush=True)
        reset_figs, reset_fail = run_vvp(compile_tb(d, "tb_reset"), [], d, "reset")
        res = run_cases(a.case or list(CASES), params, d)
    except ToolError as e:
        print(f"logic bench: {e}", file=sys.stderr)
        return 1
    total = reset_fail
    print(f"reset_failures = {reset_fail}")
    for name in sorted(res):
        figs, n = res[name]
        total += n
        print(f"{name}_failures = {n}")
        for k, v in figs.items():
            print(f"{name}_{k} = {v:.6g}")
    locks = {n[-3:]: res[n][0]["lock_us"] for n in res if n.startswith("cold_") and "lock_us" in res[n][0]}
    for ref, v in sorted(locks.items()):
        print(f"lock_us_{ref} = {v:.6g}")
    if len(locks) == 3:
        print(f"lock_us = {worst(locks)[0]:.6g}")
    print(f"bench_cpu_s = {cpu_seconds():.1f}")
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
