#!/usr/bin/env python3
"""Writes every leaf cell's xschem schematic and symbol (xschem/*.sch, *.sym) from the scripts
below this folder, one a cell or a few, each holding the cell's devices with the reason for each
size. The schematics are generated files: edit these scripts and run this, not the .sch files.

    python3 tools/schgen/run.py

Each group's scripts use that group's own small writer (divider/schgen.py, pump/sch.py,
vco/gen.py, supply/gen.py, io/gen.py): the five were written by the five block designers in
parallel and are not merged yet.
"""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = {
    "divider": ["tspc.py", "cml.py"],
    "pump": ["pfd.py", "cp_p.py", "cp_i.py", "viwin.py", "lockwin.py"],
    "vco": ["cells.py"],
    "supply": ["ldo_cell.py", "bias_cell.py", "vrefs_cell.py"],
    "io": ["cells.py"],
}

for group, scripts in SCRIPTS.items():
    for s in scripts:
        subprocess.run([sys.executable, s], cwd=os.path.join(HERE, group), check=True)
