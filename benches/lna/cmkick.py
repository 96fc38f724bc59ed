"""Return of the LNA's first-stage common mode after a kick, from the netlist that signoff simulates.

The cmloop bench reads the loop's margin with the loop broken. Here the loop stays closed: we
put the same short charge on X and Y at once, from the block's own operating point, and time
how long their common mode takes to come back within a band of where it started.

The kick comes from two current sources added inside a copy of the subcircuit, which carry no
DC, so the operating point is the block's own. An .ic on X and Y would need their operating point
before the run, and would hold them through it, which opens the amplifier's loop through X and Y
while the operating point is solved.
"""

import sys
from pathlib import Path

import numpy as np

from cmloop import ANTENNA, deck_start, logical_lines, ngspice, read_text, signoff_paths, subcircuit, transient
from crasize.measure import MeasureError, settle_time, vector

SIDES = ("x", "y")

# 30 fC on each of X and Y moves them about 22 mV after extraction. At ss and -40 C, half and
# twice that charge moved the figure by 3% and 5%, so the loop is near linear there. The pulse
# lasts 0.1 ns, short against the loop's time constant of about 0.6 ns. A shorter pulse of the same
# charge reads high at the probed piece of X, by the drop of its current across the wiring.
KICK_AT_S = 0.5e-9
KICK_EDGE_S = 25e-12
KICK_TOP_S = 50e-12
KICK_CHARGE_C = 30e-15
KICK_END_S = KICK_AT_S + 2 * KICK_EDGE_S + KICK_TOP_S

# The band is 5% of the kick, the common mode's largest excursion once the pulse is over. A band
# in proportion keeps the figure the loop's own when its capacitance, and so the kick, changes.
BAND = 0.05

# A kick that moves X and Y less than this did not reach them.
LEAST_KICK_V = 1e-3

# A 20 ps step gave the figure within 0.002 ns of a 5 ps step at ss and -40 C. The run
# goes on for three times the row's limit after the kick, so that a loop that still rings near its
# end is read late, not settled.
STEP_S = 20e-12
END_S = 18.5e-9

CONTROL = """.control
set num_threads=1
option klu noinit
set wr_vecnames
set wr_singlescale
save v(xdut.x) v(xdut.y) v(out)
tran {step:g} {end:g} 0 {step:g}
wrdata cmkick.txt v(xdut.x) v(xdut.y) v(out)
.endc
.end
"""


def add_kick(netlist, cell="lna"):
    """The netlist with a current source from vss into each of X and Y inside cell."""
    lines = logical_lines(netlist)
    start, end = subcircuit(lines, cell)
    nets = {field.lower() for line in lines[start + 1:end] if line.strip() and line[0] not in "*." for field in line.split()[1:]}
    missing = [side for side in SIDES if side not in nets]
    if missing:
        raise MeasureError(f"netlist: .subckt {cell} has no net {' or '.join(missing)}")

    current = KICK_CHARGE_C / (KICK_TOP_S + KICK_EDGE_S)
    corners = [(0, 0), (KICK_AT_S, 0), (KICK_AT_S + KICK_EDGE_S, current),
               (KICK_END_S - KICK_EDGE_S, current), (KICK_END_S, 0)]
    shape = " ".join(f"{time:.6g} {value:.6g}" for time, value in corners)
    kick = [f"ikick_{side} vss {side} pwl({shape})" for side in SIDES]
    return "\n".join(lines[:end] + kick + lines[end:]) + "\n"


def measure(folder):
    """Time (s) after the kick from which the common mode of X and Y stays in its band, and its peak (V)."""
    data = folder / "cmkick.txt"
    vectors = transient(data, END_S, "ns", 1e-9)
    time = vectors["scale"]
    common = (vector(vectors, "v(xdut.x)", data) + vector(vectors, "v(xdut.y)", data)) / 2
    offset = common - common[0]

    peak = float(np.max(np.abs(offset[time >= KICK_END_S * (1 - 1e-9)]), initial=0.0))
    if peak < LEAST_KICK_V:
        raise MeasureError(f"{data}: the kick moved the common mode of X and Y {peak * 1e3:.3g} mV, "
                           f"less than {LEAST_KICK_V * 1e3:g} mV, so it did not reach them")
    band = BAND * peak
    drift = float(np.max(np.abs(offset[time < KICK_AT_S * (1 - 1e-9)]), initial=0.0))
    if drift > band / 10:
        raise MeasureError(f"{data}: the common mode moves {drift * 1e3:.3g} mV before the kick, more than a tenth "
                           f"of its {band * 1e3:.3g} mV band, so the run does not start from a settled operating point")
    settled = settle_time(time, common, common[0], band, KICK_AT_S, what=f"{data}: the common mode of X and Y")
    return settled, peak


def main():
    paths = signoff_paths("cmkick")
    if paths is None:
        return 2
    folder, header, netlist = paths

    try:
        (folder / "cmkick.spice").write_text(add_kick(read_text(netlist)))
        (folder / "cmkick.sp").write_text(
            deck_start("LNA common-mode kick on X and Y", header.resolve(), (folder / "cmkick.spice").resolve())
            + "vant ant 0 dc 0\n" + ANTENNA + CONTROL.format(step=STEP_S, end=END_S))
        # An output left from an earlier run would be read if ngspice wrote none.
        (folder / "cmkick.txt").unlink(missing_ok=True)
        ngspice(folder, "cmkick.sp", "cmkick.out")
        settled, peak = measure(folder)
    except (MeasureError, OSError) as error:
        print(f"cmkick: {error}", file=sys.stderr)
        return 1

    print(f"settle_us = {settled * 1e6:.6g}")
    print(f"kick_mv = {peak * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
