#!/usr/bin/env python3
"""CPU-minutes of every bench of a sign-off run, from the figure bench_cpu_s that each bench
command prints last (bench/sim.py's print_cpu: its own CPU time and its ngspice children's).

    python3 bench/cpu_report.py build/signoff/thulc8/report.json

Reads each run's command.log under the report's folder, spec/BENCH/CORNER[/SAMPLE]/, adds them
up by bench and prints one line a bench. A run whose log has no bench_cpu_s (it failed before
its end, or the bench doesn't print it) is counted and named, never read as zero CPU. Exits 1
when the report's folder or its spec/ runs are missing. A figure, not a gate.
"""
import os
import re
import sys

CPU = re.compile(r"^bench_cpu_s\s*=\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)


def read_log(text):
    """The bench_cpu_s of one run's log, or None when it printed none; two different values fail."""
    vals = {float(v) for v in CPU.findall(text)}
    if len(vals) > 1:
        raise ValueError(f"more than one bench_cpu_s in one log: {sorted(vals)}")
    return vals.pop() if vals else None


def tally(spec_dir):
    """{bench: (cpu_s, runs, runs_without_figure)} over every command.log below spec_dir/BENCH."""
    out = {}
    for bench in sorted(os.listdir(spec_dir)):
        bdir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bdir):
            continue
        cpu, runs, missing = 0.0, 0, 0
        for root, _, files in os.walk(bdir):
            if "command.log" in files:
                runs += 1
                v = read_log(open(os.path.join(root, "command.log"), errors="replace").read())
                if v is None:
                    missing += 1
                else:
                    cpu += v
        if runs:
            out[bench] = (cpu, runs, missing)
    return out


def main(argv):
    if len(argv) != 2:
        print(__doc__.splitlines()[3].strip(), file=sys.stderr)
        return 2
    spec_dir = os.path.join(os.path.dirname(argv[1]), "spec")
    if not os.path.isfile(argv[1]) or not os.path.isdir(spec_dir):
        print(f"no sign-off report or runs at {argv[1]}: bench CPU-minutes unknown", file=sys.stderr)
        return 1
    t = tally(spec_dir)
    total = 0.0
    for bench, (cpu, runs, missing) in t.items():
        total += cpu
        note = f"; {missing} run(s) printed no bench_cpu_s (failed or cut short)" if missing else ""
        print(f"bench {bench}: {cpu / 60:.1f} CPU-minutes over {runs} run(s){note}")
    print(f"benches in all: {total / 60:.1f} CPU-minutes (faults' reruns are in the CI total only)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
