#!/usr/bin/env python3
"""The project's extracted netlist of a drawn cell: Magic's extraction (`signoff extract`, one
device a finger or a unit) with identical parallel devices written once with m, every parasitic
capacitor kept.

    python3 layout/merge_parallel.py build/extracted/CELL.spice build/extracted/CELL.merged.spice

Why: Magic writes each finger of a multi-finger transistor and each unit of the bank as a device
of its own (vco_pair: 104 transistors for the schematic's 2), and ngspice evaluates the PSP model
once a device; the VCO bench then took 353 CPU-s at tt against 178 on the schematic (22 Dec,
vco_pair alone extracted). Written with m, the group is evaluated once.

The merge is exact: devices are merged only where they are identical, the same model with every
parameter equal (w, l, ng, as, ad, ps, pd, rfmode, ...) on the same nets, and m multiplies a
device's currents and charges in the kit's models. A transistor turned over (source and drain
exchanged, with its as/ad and ps/pd exchanged) is the same device. A resistor's two ends may be
in either order; a MIM's plates may not. Fingers are never folded into one device of ng fingers:
the kit's models give ng > 1 other edge terms (rfmode's dlq changes at ng < 3), so that would
not be the netlist Magic extracted. Capacitors (C lines) and all else are copied unchanged. A
device line this script can't read (an unknown model, a missing node, a value that is not a
number, a device already multiplied) fails: it writes nothing rather than a netlist with a device
left out or changed.
"""
import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$")
MIM = ("cap_cmim", "cap_rfcmim")
RES = ("rhigh", "rppd", "rsil")
NODES = {"cap_cmim": 2, "cap_rfcmim": 3, "rhigh": 3, "rppd": 3, "rsil": 3}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with its scale letter ('2u', '0.38p', '1e-15') as a float."""
    m = NUMBER.match(text.strip())
    if not m:
        raise MergeError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def parse_device(line):
    """(name, nodes, model, {param: text}) of an X line."""
    words = line.split()
    params = {}
    while words and "=" in words[-1]:
        k, _, v = words.pop().partition("=")
        params[k.lower()] = v
    params = dict(reversed(params.items()))  # in the line's order
    if len(words) < 3:
        raise MergeError(f"a device with no model: {line!r}")
    name, nodes, model = words[0], words[1:-1], words[-1]
    want = 4 if MOS.match(model) else NODES.get(model)
    if want is None:
        raise MergeError(f"unknown device model {model!r} in {line!r}")
    if len(nodes) != want:
        raise MergeError(f"{model} needs {want} nodes, got {len(nodes)}: {line!r}")
    return name, nodes, model, params


def canonical(nodes, model, params):
    """The key that identical parallel devices share."""
    p = dict(params)
    p.pop("m", None)
    nodes = tuple(nodes)
    if MOS.match(model):
        d, g, s, b = nodes
        turned = {**p, **{k: p[o] for k, o in (("as", "ad"), ("ad", "as"), ("ps", "pd"), ("pd", "ps"))
                          if o in p}}
        one = ((d, g, s, b), tuple(sorted(p.items())))
        other = ((s, g, d, b), tuple(sorted(turned.items())))
        return (model, *min(one, other))
    if model in RES:
        a, c, sub = nodes
        nodes = (*sorted((a, c)), sub)
    return (model, nodes, tuple(sorted(p.items())))


def merge(text):
    """The netlist text with identical parallel devices written once with m; returns
    (text, devices in, devices out)."""
    out, count, n_in = [], {}, 0
    for line in text.splitlines():
        if not line.strip() or line[0] not in "Xx":
            out.append(line)
            continue
        n_in += 1
        name, nodes, model, params = parse_device(line)
        if "m" in params and value(params["m"]) != 1:
            raise MergeError(f"a device already multiplied: {line!r}")
        for k in ("w", "l", "ng", "as", "ad", "ps", "pd"):
            if k in params:
                value(params[k])
        key = canonical(nodes, model, params)
        if key not in count:
            count[key] = [0, name, nodes, model, {k: v for k, v in params.items() if k != "m"}]
            out.append(key)
        count[key][0] += 1
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        n, name, nodes, model, params = count[item]
        words = [name, *nodes, model, *(f"{k}={v}" for k, v in params.items())]
        lines.append(" ".join(words + ([f"m={n}"] if n > 1 else [])))
    return "\n".join(lines) + "\n", n_in, len(count)


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[3].strip(), file=sys.stderr)
        return 2
    try:
        text, n_in, n_out = merge(open(argv[1]).read())
    except (MergeError, OSError) as e:
        print(f"merge_parallel: {argv[1]}: {e}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(text)
    print(f"{argv[2]}: {n_in} devices merged into {n_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
