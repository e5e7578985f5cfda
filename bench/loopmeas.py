"""Measurement of a closed loop from its reference and feedback edges, shared by the behavioural
and the transistor loop benches (same stimulus, same reading).

At each rising edge of ref the deck finds the nearest rising edge of fb (searched from half a
reference period before) and samples vp and vi there. The figure settled_phase_ps is the mean
absolute ref-to-fb edge error over the last 50 reference cycles, as the specification's row
loop_lock defines it.
"""
import re

import sim

EDGE = re.compile(r"^edge\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
# Each line: cycle number, ref edge time (ns), fb edge minus ref edge (ps), vp and vi (V) at it.


def control(t_stop, t_step, n_edges, tref, vth, ref="v(ref)", fb="v(fb)", vp="v(vp)", vi="v(vi)",
            extra_save="", extra_meas="", options=""):
    """A .control section that runs the transient and prints one 'edge' line a reference cycle."""
    return f"""
.options method=trap {options}
.control
set num_threads=1
save {ref} {fb} {vp} {vi} {extra_save}
tran {t_step} {t_stop} 0 {t_step}
let k = 1
while k <= {n_edges}
  meas tran tr when {ref}={vth} rise=$&k
  let ts = tr - {tref / 2}
  meas tran tf when {fb}={vth} rise=1 td=$&ts
  meas tran vpk find {vp} at=$&tr
  meas tran vik find {vi} at=$&tr
  let dps = (tf - tr) * 1e12
  let tns = tr * 1e9
  echo edge $&k $&tns $&dps $&vpk $&vik
  let k = k + 1
end
{extra_meas}
.endc
.end
"""


def edges(log):
    """[(k, t_ref_ns, err_ps, vp, vi)] from the deck's 'edge' lines; a line that does not parse fails."""
    rows = []
    for line in log.splitlines():
        if line.startswith("edge "):
            m = EDGE.match(line)
            if not m:
                raise sim.SimError(f"unparsed edge line: {line!r}")
            rows.append((int(m.group(1)),) + tuple(float(x) for x in m.group(2, 3, 4, 5)))
    return rows


def settled_phase_ps(rows, last=50):
    """Mean |t_fb - t_ref| over the last `last` reference cycles, in ps; also the signed mean."""
    if len(rows) < last:
        raise sim.SimError(f"only {len(rows)} reference edges measured, {last} needed")
    err = [e for _, _, e, _, _ in rows[-last:]]
    # A missing fb edge (meas failed and kept an old value) shows as an error beyond half a
    # reference period (the search starts there): refuse it.
    if any(abs(e) > 2100 for e in err):
        raise sim.SimError("a feedback edge is missing in the window: the divider missed an edge")
    return sum(abs(e) for e in err) / len(err), sum(err) / len(err)
