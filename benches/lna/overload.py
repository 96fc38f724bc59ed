"""Recovery of the LNA from an overload at its antenna, from the netlist that signoff simulates.

From the block's own operating point, a burst at the antenna drives the output to the rails. We
then time how long the gain at 3 MHz takes to come back to its value before the burst, and the
difference of the boost gates to its operating point. The boost-gate bias resistors rectify the
swing of `in`, so an overload can leave the boost pair's gates apart long after the burst.

The gain is read from short probe tones, one before the burst and a few after it at times that
double. The tones are corners of a PWL source, so that ngspice steps onto them, and the run takes
coarse steps between them.
"""

import math
import sys
from pathlib import Path

import numpy as np

from cmloop import ANTENNA, deck_start, ngspice, read_text, signoff_paths, transient
from crasize.measure import MeasureError, fundamental, settle_time, vector

FREQUENCY_HZ = 3e6
PERIOD_S = 1 / FREQUENCY_HZ

# The burst is a sine source that a second one cancels after whole cycles. A sine source has no
# corners, so ngspice steps through the burst by its truncation error, about 20 steps a cycle.
# At ss and 120 C on the schematic, a PWL burst of 64 corners a cycle read the gain of the first
# probe 0.46 dB lower, the gate difference there 0.06 mV further off, and the probe at 62.5 us
# within 0.02 dB.
BURST_V = 0.1
BURST_CYCLES = 30
BURST_AT_S = 4e-6
BURST_END_S = BURST_AT_S + BURST_CYCLES * PERIOD_S

# Each probe tone lasts four cycles, and its gain is read from the last two. Switching the tone
# on excites the lower band edge, which has not decayed by then, but the reading before the burst
# holds the same remainder, so it cancels while the band edge is where it was.
PROBE_V = 1e-3
PROBE_CYCLES = 4
READ_CYCLES = 2
REFERENCE_AT_S = 1e-6

# The probe readings end at these times after the burst, doubling up to twice the row's limit of
# 1000 us with one reading ending on the limit. The gain recovery is the end of the first reading
# from which every reading is within its band, so the figure is late by up to half of itself, and
# the row is decided at its limit without that error. At ss and 120 C on the netlist with wire
# resistance, a second run with a steady probe and steps of 20 ns had the gain back within 0.5 dB
# 80 us after the burst, where these readings give 125 us. Its readings at 31.25 and 62.5 us were
# 0.6 and 0.1 dB lower than these.
READ_ENDS_S = tuple(1e-3 * 2.0 ** power for power in range(-7, 2))

END_S = BURST_END_S + READ_ENDS_S[-1] + 1e-6

# Eight PWL corners a cycle give a probe whose fundamental is 5% below its amplitude, in the
# reading before the burst as in those after it.
PROBE_CORNERS = 8

# Between the tones the run takes steps of up to 20 us, where only the bias nets move.
LONGEST_STEP_S = 20e-6

GAIN_BAND_DB = 0.5
GATE_BAND_V = 5e-3

# The burst must take the output to within a tenth of the supply of each rail.
RAIL_FRACTION = 0.1

SOURCES = """vburst ant burst_end sin(0 {burst:g} {frequency:g} {burst_at:.12g})
vburst_end burst_end probe sin(0 {burst_negative:g} {frequency:g} {burst_end:.12g})
vprobe probe 0 dc 0 pwl(
{corners}
+ )
"""

CONTROL = """.control
set num_threads=1
option klu
set wr_vecnames
set wr_singlescale
save v(vdd) v(ant) v(out) v(xdut.gb1) v(xdut.gb2)
tran {step:g} {end:g} 0 {longest:g}
wrdata overload.txt v(vdd) v(ant) v(out) v(xdut.gb1) v(xdut.gb2)
.endc
.end
"""


def probe_starts():
    """Start times of the probe tones, the reference first."""
    length = PROBE_CYCLES * PERIOD_S
    return [REFERENCE_AT_S] + [BURST_END_S + end - length for end in READ_ENDS_S]


def tone(start, cycles, amplitude, corners):
    return [(start + index * PERIOD_S / corners, amplitude * math.sin(2 * math.pi * index / corners))
            for index in range(cycles * corners + 1)]


def antenna_corners():
    """Time and voltage of each corner of the antenna's PWL source."""
    starts = probe_starts()
    points = [(0.0, 0.0)]
    points += tone(starts[0], PROBE_CYCLES, PROBE_V, PROBE_CORNERS)
    points += [(BURST_AT_S, 0.0), (BURST_END_S, 0.0)]
    for start in starts[1:]:
        points += tone(start, PROBE_CYCLES, PROBE_V, PROBE_CORNERS)
    points.append((END_S, 0.0))
    # A sine's zero is written as an exact zero, so that the source rests at 0 V between tones.
    return [(time, 0.0 if abs(value) < 1e-12 else value) for time, value in points]


def deck(header, netlist):
    corners = "\n".join(f"+ {time:.12g} {value:.6g}" for time, value in antenna_corners())
    sources = SOURCES.format(corners=corners, burst=BURST_V, burst_negative=-BURST_V, frequency=FREQUENCY_HZ,
                             burst_at=BURST_AT_S, burst_end=BURST_END_S)
    control = CONTROL.format(step=PERIOD_S / PROBE_CORNERS, end=END_S, longest=LONGEST_STEP_S)
    return deck_start("LNA recovery from an overload at the antenna", header, netlist) + sources + ANTENNA + control


def gain_db(time, drive, output, read_end, what):
    """Gain at the probe frequency over the READ_CYCLES cycles that end at read_end."""
    start = read_end - READ_CYCLES * PERIOD_S
    source = abs(fundamental(time, drive, FREQUENCY_HZ, start, READ_CYCLES, what))
    response = abs(fundamental(time, output, FREQUENCY_HZ, start, READ_CYCLES, what))
    if source == 0 or response == 0:
        raise MeasureError(f"{what}: no signal at {FREQUENCY_HZ / 1e6:g} MHz in the probe that ends at "
                           f"{read_end * 1e6:g} us")
    return 20 * math.log10(response / source)


def measure(folder):
    """Recovery times (s) after the burst, and what the run read on the way."""
    data = folder / "overload.txt"
    vectors = transient(data, END_S, "us", 1e-6)
    time = vectors["scale"]
    drive, output = vector(vectors, "v(ant)", data), vector(vectors, "v(out)", data)
    supply = vector(vectors, "v(vdd)", data)[0]

    burst = (time >= BURST_AT_S) & (time <= BURST_END_S)
    low, high = float(np.min(output[burst])), float(np.max(output[burst]))
    if low > RAIL_FRACTION * supply or high < (1 - RAIL_FRACTION) * supply:
        raise MeasureError(f"{data}: the burst moved v(out) only from {low:.3g} to {high:.3g} V, "
                           f"not to within {RAIL_FRACTION * supply:.3g} V of each rail, so it did not overload the block")

    gate = vector(vectors, "v(xdut.gb1)", data) - vector(vectors, "v(xdut.gb2)", data)
    # The reference probe ripples the gates, so the drift is read where the burst starts.
    drift = abs(float(np.interp(BURST_AT_S, time, gate)) - gate[0])
    if drift > GATE_BAND_V / 10:
        raise MeasureError(f"{data}: v(xdut.gb1)-v(xdut.gb2) moves {drift * 1e3:.3g} mV before the burst, more than "
                           f"a tenth of its {GATE_BAND_V * 1e3:g} mV band, so the run does not start from a settled "
                           f"operating point")
    gate_time = settle_time(time, gate, gate[0], GATE_BAND_V, BURST_END_S,
                            what=f"{data}: v(xdut.gb1)-v(xdut.gb2)")

    reference = gain_db(time, drive, output, REFERENCE_AT_S + PROBE_CYCLES * PERIOD_S, str(data))
    changes = [gain_db(time, drive, output, BURST_END_S + end, str(data)) - reference for end in READ_ENDS_S]
    if abs(changes[-1]) > GAIN_BAND_DB:
        raise MeasureError(f"{data}: the gain at {FREQUENCY_HZ / 1e6:g} MHz is {changes[-1]:+.3g} dB from its value "
                           f"before the burst in the last probe, {READ_ENDS_S[-1] * 1e6:g} us after it, outside its "
                           f"{GAIN_BAND_DB:g} dB band, so it never recovers")
    first = len(changes)
    while first > 0 and abs(changes[first - 1]) <= GAIN_BAND_DB:
        first -= 1
    gain_time = READ_ENDS_S[first]

    after = time >= BURST_END_S
    return {
        "recovery_us": max(gain_time, gate_time) * 1e6,
        "gain_recovery_us": gain_time * 1e6,
        "gate_recovery_us": gate_time * 1e6,
        "first_probe_db": changes[0],
        "gate_offset_mv": float(np.max(np.abs(gate[after] - gate[0]))) * 1e3,
    }


def main():
    paths = signoff_paths("overload")
    if paths is None:
        return 2
    folder, header, netlist = paths

    try:
        read_text(netlist)
        (folder / "overload.sp").write_text(deck(header.resolve(), netlist.resolve()))
        # An output left from an earlier run would be read if ngspice wrote none.
        (folder / "overload.txt").unlink(missing_ok=True)
        ngspice(folder, "overload.sp", "overload.out")
        figures = measure(folder)
    except (MeasureError, OSError) as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
