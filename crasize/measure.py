"""Figures of the LNA benches, computed from the vectors that their decks write with wrdata.

Each deck in benches/lna writes its vectors into the run's folder, and `python3 -m crasize.measure BENCH`
reads them there and prints the figures as `name = value` lines. A file, vector, spot frequency or
crossing that is missing, a complex vector without both of its columns, a sweep or run shorter than
its deck's, a loop that does not start with negative feedback, and any value that is not a finite
number raise MeasureError, and the command then exits non-zero with the file named. Nothing is
printed in place of a figure that could not be measured.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from crasize import spice

MID_HZ = 3e6
BAND_DROP_DB = 3.0
NOISE_SPOTS_HZ = (1e6, 10e6)
NOISE_SPOT_TOLERANCE = 1e-6
NOISE_BAND_HZ = (0.3e6, 30e6)
OUT_BAND_V = 50e-3
VCM_BAND_V = 5e-3
GATE_BAND_V = 5e-3
COMPRESSION_DB = 1.0

# What the decks sweep and run, so that a short sweep or a cut run is caught
AC_SPAN_HZ = (100, 1e9)
STB_SPAN_HZ = (100, 1e10)
STARTUP_END_S = 1.2e-3

# The dip and cycle decks take the supply down to these fractions of its operating point, and
# run this long.
DIP_LOW = 0.5
CYCLE_LOW = 0.0
SUPPLY_TOLERANCE = 1e-3
DIP_END_S = 1.232e-3
CYCLE_END_S = 2.221e-3

# The phase of a loop gain at the start of its sweep, from the most lag to the most lead, within
# which the loop is taken to have negative feedback there. After extraction the LNA's loop leads
# by up to 17 degrees at 100 Hz, and the common-mode loop lags by up to 92 degrees at 1 MHz, at ff
# and 27 C. A loop with positive feedback starts near 180 degrees, or near 90 with one pole below
# the start, and no margin can be read from it.
LOOP_START_DEG = (-120.0, 30.0)

# The dr deck drives DR_CYCLES_PER_STEP cycles of DR_HZ at each amplitude, and the first
# DR_SETTLE_CYCLES of each step are discarded.
DR_HZ = 3e6
DR_CYCLES_PER_STEP = 6
DR_SETTLE_CYCLES = 3
DR_SAMPLES_PER_CYCLE = 128


class MeasureError(Exception):
    pass


# Data files

def read_vectors(path):
    """The vectors of a wrdata file written with wr_vecnames and wr_singlescale, by name.

    The first column is the scale, under "scale". A complex vector takes two columns under the
    same name, real part then imaginary part.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise MeasureError(f"{path}: empty, or no header line of vector names")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated, its last line has no end")
    names = lines[0].split()
    rows = spice.numbers(lines[1:], len(names), path, MeasureError, first=2)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return named_vectors(names, np.array(rows), path)


def named_vectors(names, table, where="wrdata table"):
    """The columns of a wrdata table by name, as read_vectors gives them.

    A name heads one column, or two side by side for a complex vector. Any other repeat fails,
    since it can't be told which columns the name means.
    """
    vectors, column = {"scale": table[:, 0]}, 1
    while column < len(names):
        name = names[column].lower()
        if name in vectors:
            count = sum(other.lower() == name for other in names[1:])
            raise MeasureError(f"{where}: the header names {name} in {count} columns, where a vector has one, "
                               f"or two side by side if complex")
        if column + 1 < len(names) and names[column + 1].lower() == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


def vector(vectors, name, path):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise MeasureError(f"{path}: no vector {name} (there are {', '.join(sorted(vectors))})") from None


def complex_vector(vectors, name, path):
    """A vector that must have been written as its real and imaginary columns under its name."""
    values = vector(vectors, name, path)
    if not np.iscomplexobj(values):
        raise MeasureError(f"{path}: {name} heads one column, where a complex vector has its real and "
                           f"imaginary parts in two side by side; the header may be cut")
    return values


def _increasing(values, what, path):
    if len(values) < 2 or np.any(np.diff(values) <= 0):
        raise MeasureError(f"{path}: the {what} does not increase from point to point")


def covers(frequency, span, path):
    start, stop = span
    if frequency[0] > start * (1 + 1e-9) or frequency[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{path}: the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not over its deck's {start:g} to {stop:g} Hz")


def _at_log(frequency, values, at, what):
    """values at the frequency at, linear in log frequency between points."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{what}: {at / 1e6:g} MHz is outside the sweep, "
                           f"{frequency[0] / 1e6:g} to {frequency[-1] / 1e6:g} MHz")
    return float(np.interp(math.log10(at), np.log10(frequency), values))


def _between(x0, x1, y0, y1, y):
    return x0 + (y - y0) * (x1 - x0) / (y1 - y0)


def _finite(values, what, name, frequency):
    bad = np.nonzero(~np.isfinite(values))[0]
    if len(bad):
        raise MeasureError(f"{what}: {name} is not finite at {frequency[bad[0]]:g} Hz")


def _nonzero(values, what, name, frequency):
    bad = np.nonzero(values == 0)[0]
    if len(bad):
        raise MeasureError(f"{what}: {name} is zero at {frequency[bad[0]]:g} Hz")


# Band

def band(frequency, gain, mid=MID_HZ, drop=BAND_DROP_DB, what="gain"):
    """Gain at mid (dB) and the -drop crossings nearest mid on each side (Hz).

    Each edge is interpolated linearly in dB against log frequency.
    """
    _increasing(frequency, "frequency", what)
    _finite(gain, what, "the gain", frequency)
    magnitude = np.abs(gain)
    _nonzero(magnitude, what, "the gain", frequency)
    decibels = 20 * np.log10(magnitude)
    mid_db = _at_log(frequency, decibels, mid, what)
    level = mid_db - drop

    # The mid point joins the sweep, so that each search starts inside the band.
    split = int(np.searchsorted(frequency, mid))
    logs = np.insert(np.log10(frequency), split, math.log10(mid))
    decibels = np.insert(decibels, split, mid_db)
    below = decibels < level

    low = high = None
    for index in range(split, 0, -1):
        if below[index - 1]:
            low = 10 ** _between(logs[index - 1], logs[index], decibels[index - 1], decibels[index], level)
            break
    for index in range(split + 1, len(logs)):
        if below[index]:
            high = 10 ** _between(logs[index - 1], logs[index], decibels[index - 1], decibels[index], level)
            break
    for edge, side in ((low, f"between {frequency[0]:g} Hz and {mid / 1e6:g} MHz"),
                       (high, f"between {mid / 1e6:g} MHz and {frequency[-1] / 1e6:g} MHz")):
        if edge is None:
            raise MeasureError(f"{what}: the gain never falls {drop:g} dB below its {mid_db:.3f} dB "
                               f"at {mid / 1e6:g} MHz {side}")
    return mid_db, float(low), float(high)


# Noise

def spot_noise(frequency, density, spots=NOISE_SPOTS_HZ, what="noise"):
    """The density at each spot frequency, read from the row at that frequency.

    Each spot must be a row of the file within a relative NOISE_SPOT_TOLERANCE, and every row must
    hold a finite, positive density.
    """
    _noise_density(frequency, density, what)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what}: the frequency does not increase from row to row")
    found = []
    for spot in spots:
        rows = np.flatnonzero(np.abs(frequency / spot - 1) <= NOISE_SPOT_TOLERANCE)
        if len(rows) != 1:
            listed = ", ".join(f"{value:g}" for value in frequency[:6]) + (", ..." if len(frequency) > 6 else "")
            raise MeasureError(f"{what}: no row at the spot {spot / 1e6:g} MHz among the frequencies {listed} Hz")
        found.append(float(density[rows[0]]))
    return found


def _noise_density(frequency, density, what):
    if np.iscomplexobj(density):
        raise MeasureError(f"{what}: the noise density is written as complex, where it is real")
    _finite(density, what, "the noise density", frequency)
    if np.any(density <= 0):
        raise MeasureError(f"{what}: the noise density is zero or negative at some frequency")


def integrated_noise(frequency, density, span=NOISE_BAND_HZ, what="noise"):
    """The rms of the density integrated over span (V).

    The ends of span are interpolated log-log. The power density is integrated by trapezoids in
    linear frequency.
    """
    _increasing(frequency, "frequency", what)
    _noise_density(frequency, density, what)
    log_density = np.log10(density)

    start, stop = span
    ends = [10 ** _at_log(frequency, log_density, edge, what) for edge in span]
    inside = (frequency > start) & (frequency < stop)
    grid = np.concatenate([[start], frequency[inside], [stop]])
    power = np.concatenate([[ends[0]], density[inside], [ends[1]]]) ** 2
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))))


# Loop gain

def tian_loop_gain(voltage_run, current_run, frequency=None, what="loop gain"):
    """Loop gain T from the two runs of Tian's double injection at the out-fb break.

    The probe has the form given under "Tian's Method" in the page "Loop Gain Simulation", after
    the article "Striving for Small-Signal Stability": a source in series from out to fb and a
    current injected into fb. Each run gives (V, I), V = v(fb) and I the current from fb through
    the series source to out. The voltage run has 1 V in the source, the current run 1 A injected.

    Derivation. Let the rest of the circuit be a two-port at fb (f) and out (o), with currents into
    it i_f = y_ff v_f + y_fo v_o, i_o = y_of v_f + y_oo v_o, and S the sum of the four y. Then
    i_o = I and i_f = J - I for an injected J.
      voltage run (v_f - v_o = 1, J = 0): V1 = (y_fo + y_oo)/S, I1 = (y_of y_fo - y_ff y_oo)/S
      current run (v_f = v_o, J = 1):     V2 = 1/S,             I2 = (y_of + y_oo)/S
    So I1 V2 - V1 I2 = -y_oo/S, and Q = 2 (I1 V2 - V1 I2) + V1 + I2 = (y_fo + y_of)/S gives
      T = Q/(1 - Q) = (y_fo + y_of)/(y_ff + y_oo).
    T is the same with the probe turned round, 1 + T = S/(y_ff + y_oo) is zero at the closed
    loop's poles, and for a unilateral loop (y_fo = 0) T = y_of/(y_ff + y_oo) is the return
    ratio. T is positive at low frequency for negative feedback.

    Where 1 - Q is zero, or T is not finite, the runs give no loop gain and MeasureError names
    the first such point, by its frequency where one is given.
    """
    (v1, i1), (v2, i2) = voltage_run, current_run
    with np.errstate(all="ignore"):
        q = np.asarray(2 * (i1 * v2 - v1 * i2) + v1 + i2)
        remainder = 1 - q
        loop = q / np.where(remainder == 0, 1, remainder)
    for bad, fault in ((remainder == 0, "1 - Q is zero"), (~np.isfinite(loop), "the loop gain is not finite")):
        if np.any(bad):
            index = int(np.flatnonzero(bad)[0])
            at = f"point {index + 1}" if frequency is None else f"{frequency[index]:g} Hz"
            raise MeasureError(f"{what}: {fault} at {at}")
    return loop[()]


def _phase_degrees(loop):
    """Phase unwrapped from the first point, which lies in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(loop)))


def stability(frequency, loop, what="loop gain"):
    """Least phase margin over every unity crossing, its frequency, and the least gain margin.

    The margin at a unity crossing is 180 - |phase|, the phase unwrapped from the start of the
    sweep, where a loop with negative feedback has a phase within LOOP_START_DEG. A loop that
    starts outside it fails. The gain margin is the least of -|T| in dB wherever the phase passes
    an odd multiple of 180 degrees, or None where it never does. Crossings are interpolated
    linearly against log frequency.
    """
    _increasing(frequency, "frequency", what)
    _finite(loop, what, "the loop gain", frequency)
    magnitude = np.abs(loop)
    _nonzero(magnitude, what, "the loop gain", frequency)
    decibels, phase, logs = 20 * np.log10(magnitude), _phase_degrees(loop), np.log10(frequency)
    lag, lead = LOOP_START_DEG
    if not lag <= phase[0] <= lead:
        raise MeasureError(f"{what}: the loop gain starts at {phase[0]:.2f} degrees at {frequency[0]:g} Hz, "
                           f"outside the {lag:g} to {lead:g} degrees of negative feedback, so no margin is read")

    crossings = []
    for index in np.nonzero((decibels[:-1] >= 0) != (decibels[1:] >= 0))[0]:
        log_f = _between(logs[index], logs[index + 1], decibels[index], decibels[index + 1], 0.0)
        at_phase = np.interp(log_f, logs[index:index + 2], phase[index:index + 2])
        crossings.append((180 - abs(float(at_phase)), 10 ** float(log_f)))
    if not crossings:
        raise MeasureError(f"{what}: |T| never crosses 1 between {frequency[0]:g} Hz and {frequency[-1]:g} Hz "
                           f"(it runs from {decibels.min():.1f} to {decibels.max():.1f} dB)")
    margin, crossover = min(crossings)

    turns = np.floor((phase + 180) / 360)
    gain_margins = []
    for index in np.nonzero(turns[:-1] != turns[1:])[0]:
        odd = 360 * max(turns[index], turns[index + 1]) - 180
        log_f = _between(logs[index], logs[index + 1], phase[index], phase[index + 1], odd)
        gain_margins.append(-float(np.interp(log_f, logs[index:index + 2], decibels[index:index + 2])))
    return margin, crossover, min(gain_margins) if gain_margins else None


# Settling

def settle_time(time, values, target, band, start, what="signal"):
    """Time after start from which |values - target| stays within band to the end of the run.

    The last exit from the band is interpolated linearly between samples.
    """
    _increasing(time, "time", what)
    outside = np.abs(values - target) > band
    if outside[-1]:
        raise MeasureError(f"{what} ends {abs(values[-1] - target) * 1e3:.2f} mV from its operating point, "
                           f"outside its {band * 1e3:g} mV band, so it never settles")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    edge = target + math.copysign(band, values[last] - target)
    return max(0.0, float(_between(time[last], time[last + 1], values[last], values[last + 1], edge)) - start)


# Power-on release

def release_time(time, values, level, start, what="por"):
    """Time after start from which values stay below level to the end of the run, having risen above it.

    The last fall through level is interpolated linearly between samples. A signal that never
    rises, is still high at the end, or falls for the last time before start fails.
    """
    _increasing(time, "time", what)
    above = values > level
    if not above.any():
        raise MeasureError(f"{what} never rises through {level:g} V, so the bypass never closes")
    if above[-1]:
        raise MeasureError(f"{what} is still above {level:g} V when the run ends at {time[-1] * 1e6:g} us, "
                           f"so the bypass never opens")
    last = int(np.nonzero(above)[0][-1])
    fall = float(_between(time[last], time[last + 1], values[last], values[last + 1], level))
    if fall <= start:
        raise MeasureError(f"{what} falls through {level:g} V for the last time at {fall * 1e6:g} us, "
                           f"before the supply ramp ends at {start * 1e6:g} us")
    return fall - start


# Compression

def fundamental(time, values, frequency, start, cycles, what="run", samples=DR_SAMPLES_PER_CYCLE):
    """Complex amplitude at frequency over whole cycles from start, resampled uniformly."""
    period = 1 / frequency
    grid = start + np.arange(cycles * samples) * period / samples
    if grid[0] < time[0] or start + cycles * period > time[-1] * (1 + 1e-9):
        raise MeasureError(f"{what}: cycles from {start * 1e6:g} us reach outside the run, "
                           f"{time[0] * 1e6:g} to {time[-1] * 1e6:g} us")
    resampled = np.interp(grid, time, values)
    return 2 * np.mean(resampled * np.exp(-2j * np.pi * frequency * grid))


def stepped_gains(time, source, output, frequency=DR_HZ, per_step=DR_CYCLES_PER_STEP, settle=DR_SETTLE_CYCLES,
                  what="steps"):
    """Input amplitude (peak) and gain (dB) of each amplitude step of the dr transient."""
    _increasing(time, "time", what)
    period = 1 / frequency
    steps = round(time[-1] / (per_step * period))
    if steps < 2:
        raise MeasureError(f"{what}: the run ends at {time[-1] * 1e6:g} us and holds {steps} steps of {per_step} "
                           f"cycles at {frequency / 1e6:g} MHz, where compression needs at least two")
    if abs(steps * per_step * period - time[-1]) > 0.01 * period:
        raise MeasureError(f"{what}: the run ends at {time[-1] * 1e6:g} us, not after a whole number of steps of "
                           f"{per_step} cycles at {frequency / 1e6:g} MHz")
    amplitudes, gains = [], []
    for step in range(steps):
        start = (step * per_step + settle) * period
        cycles = [abs(fundamental(time, source, frequency, start + cycle * period, 1, what))
                  for cycle in range(per_step - settle)]
        if max(cycles) - min(cycles) > 0.01 * max(cycles):
            raise MeasureError(f"{what}: the input amplitude changes inside step {step + 1}, "
                               f"so the deck's steps are not {per_step} cycles long")
        drive = abs(fundamental(time, source, frequency, start, per_step - settle, what))
        response = abs(fundamental(time, output, frequency, start, per_step - settle, what))
        if drive == 0 or response == 0:
            raise MeasureError(f"{what}: step {step + 1} has no signal at {frequency / 1e6:g} MHz")
        amplitudes.append(float(drive))
        gains.append(20 * math.log10(response / drive))
    return amplitudes, gains


def compression_point(amplitudes, gains_db, drop=COMPRESSION_DB, what="compression"):
    """Input amplitude at which the gain has fallen drop dB below that of the first (smallest) step.

    The crossing is interpolated linearly in dB against log amplitude.
    """
    amplitudes, gains_db = np.asarray(amplitudes, float), np.asarray(gains_db, float)
    _increasing(amplitudes, "input amplitude", what)
    compression = gains_db[0] - gains_db
    for index in range(1, len(amplitudes)):
        if compression[index] >= drop:
            logs = np.log10(amplitudes[index - 1:index + 1])
            return float(10 ** _between(logs[0], logs[1], compression[index - 1], compression[index], drop))
    raise MeasureError(f"{what}: the gain never falls {drop:g} dB below that of the smallest step "
                       f"(at most {compression.max():.3f} dB, up to {amplitudes[-1] * 1e3:g} mV)")


# Benches

def _antenna_band(path):
    vectors = read_vectors(path)
    antenna = complex_vector(vectors, "v(ant)", path)
    _nonzero(antenna, path, "v(ant)", vectors["scale"])
    gain = complex_vector(vectors, "v(out)", path) / antenna
    covers(vectors["scale"], AC_SPAN_HZ, path)
    return band(vectors["scale"], gain, what=str(path))


def measure_ac(folder):
    mid_db, low, high = _antenna_band(folder / "ac.txt")
    return {"gain_mid_db": mid_db, "f_low_mhz": low / 1e6, "f_high_mhz": high / 1e6}


def measure_tune(folder):
    low = {run: _antenna_band(folder / f"tune_{run}.txt")[1] for run in ("nominal", "low", "high")}
    return {"f_low_mhz": low["nominal"] / 1e6, "up_ratio": low["high"] / low["nominal"],
            "down_ratio": low["nominal"] / low["low"]}


def measure_noise(folder):
    path = folder / "noise.txt"
    vectors = read_vectors(path)
    at_1mhz, at_10mhz = spot_noise(vectors["scale"], vector(vectors, "inoise_spectrum", path), what=str(path))
    return {"vn_1mhz_nv": at_1mhz * 1e9, "vn_10mhz_nv": at_10mhz * 1e9}


def _single(vectors, name, path):
    value = vector(vectors, name, path)
    if len(value) != 1:
        raise MeasureError(f"{path}: {name} has {len(value)} values, an operating point one")
    if np.iscomplexobj(value):
        raise MeasureError(f"{path}: {name} is written as a complex value, where an operating point is real")
    return float(value[0])


def measure_op(folder):
    path = folder / "op.txt"
    supply = -_single(read_vectors(path), "i(vvdd)", path) * 1e6
    if supply <= 0:
        raise MeasureError(f"{path}: the vdd source delivers {supply:g} uA, no current")
    return {"idd_ua": supply}


def _stb_run(path):
    vectors = read_vectors(path)
    run = (complex_vector(vectors, "v(fb)", path), complex_vector(vectors, "i(vprobe)", path))
    covers(vectors["scale"], STB_SPAN_HZ, path)
    return vectors["scale"], run


def measure_stb(folder):
    frequency, voltage_run = _stb_run(folder / "stb_voltage.txt")
    other, current_run = _stb_run(folder / "stb_current.txt")
    if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-9):
        raise MeasureError(f"{folder / 'stb_current.txt'}: its frequencies are not those of stb_voltage.txt")
    what = f"{folder / 'stb_voltage.txt'} and stb_current.txt"
    loop = tian_loop_gain(voltage_run, current_run, frequency, what=what)
    margin, crossover, gain_margin = stability(frequency, loop, what=what)
    if gain_margin is None:
        gain_margin = f"none, the loop phase never reaches -180 degrees up to {frequency[-1] / 1e6:g} MHz"
    return {"pm_deg": margin, "gm_db": gain_margin, "fc_mhz": crossover / 1e6}


def measure_startup(folder):
    op_path, tran_path = folder / "startup_op.txt", folder / "startup_tran.txt"
    point, run = read_vectors(op_path), read_vectors(tran_path)
    names = ("v(vdd)", "v(out)", "v(xdut.vcm)", "v(xdut.gb1)", "v(xdut.gb2)")
    at_op = {name: _single(point, name, op_path) for name in names}
    time = run["scale"]
    if time[-1] < STARTUP_END_S * (1 - 1e-9):
        raise MeasureError(f"{tran_path}: the run ends at {time[-1] * 1e6:g} us, "
                           f"before its deck's {STARTUP_END_S * 1e6:g} us")

    # The ramp ends where the supply first reaches its operating point.
    reached = np.nonzero(vector(run, "v(vdd)", tran_path) >= at_op["v(vdd)"] * (1 - 1e-6))[0]
    if not len(reached):
        raise MeasureError(f"{tran_path}: v(vdd) never reaches its operating point, {at_op['v(vdd)']:g} V")
    ramp_end = time[reached[0]]

    return _settle_and_release(run, at_op, ramp_end, tran_path)


def _settle_and_release(run, at_op, start, tran_path):
    """Settling of out, vcm and the boost gates to their operating point, and the bypass's release, from start."""
    time = run["scale"]
    gate = vector(run, "v(xdut.gb1)", tran_path) - vector(run, "v(xdut.gb2)", tran_path)
    signals = {
        "out_settle_us": ("v(out)", vector(run, "v(out)", tran_path), at_op["v(out)"], OUT_BAND_V),
        "vcm_settle_us": ("v(xdut.vcm)", vector(run, "v(xdut.vcm)", tran_path), at_op["v(xdut.vcm)"], VCM_BAND_V),
        "gate_settle_us": ("v(xdut.gb1)-v(xdut.gb2)", gate, at_op["v(xdut.gb1)"] - at_op["v(xdut.gb2)"], GATE_BAND_V),
    }
    figures = {name: settle_time(time, values, target, width, start, what=f"{tran_path}: {label}") * 1e6
               for name, (label, values, target, width) in signals.items()}

    # por high closes the bypass switches, and its fall through half the supply opens them.
    release = release_time(time, vector(run, "v(xdut.por)", tran_path), at_op["v(vdd)"] / 2, start,
                           what=f"{tran_path}: v(xdut.por)")
    return {"settle_us": max(figures.values()), **figures, "release_us": release * 1e6}


def measure_dr(folder):
    path = folder / "dr_tran.txt"
    run = read_vectors(path)
    source, output = vector(run, "v(ant)", path), vector(run, "v(out)", path)
    amplitudes, gains = stepped_gains(run["scale"], source, output, what=str(path))
    p1db = compression_point(amplitudes, gains, what=str(path))
    path = folder / "dr_noise.txt"
    vectors = read_vectors(path)
    total = integrated_noise(vectors["scale"], vector(vectors, "inoise_spectrum", path), what=str(path))
    return {"p1db_mv": p1db * 1e3, "dr_db": 20 * math.log10(p1db / math.sqrt(2) / total)}


# Supply dip and power cycle

def supply_return(time, supply, nominal, low, what="v(vdd)"):
    """Time at which the supply is back at its operating point, after falling to low times that.

    The supply must fall to low times its operating point within SUPPLY_TOLERANCE of that, which
    is how far the deck takes it, and reach its operating point again before the run ends.
    """
    _increasing(time, "time", what)
    lowest = float(np.min(supply))
    if abs(lowest - low * nominal) > SUPPLY_TOLERANCE * nominal:
        raise MeasureError(f"{what} falls to {lowest:g} V at the lowest, "
                           f"where its deck takes it to {low * nominal:g} V")
    below = np.nonzero(supply < nominal * (1 - 1e-6))[0]
    if below[-1] == len(time) - 1:
        raise MeasureError(f"{what} is at {supply[-1]:g} V when the run ends at {time[-1] * 1e6:g} us, "
                           f"short of its operating point, {nominal:g} V")
    return float(time[below[-1] + 1])


def _recovery(folder, bench, low, end):
    """Settling and release times after the supply of the dip or cycle deck is back, and the timer's start."""
    op_path, tran_path = folder / f"{bench}_op.txt", folder / f"{bench}_tran.txt"
    point, run = read_vectors(op_path), read_vectors(tran_path)
    names = ("v(vdd)", "v(out)", "v(xdut.vcm)", "v(xdut.gb1)", "v(xdut.gb2)")
    at_op = {name: _single(point, name, op_path) for name in names}
    time = run["scale"]
    back = supply_return(time, vector(run, "v(vdd)", tran_path), at_op["v(vdd)"], low, what=f"{tran_path}: v(vdd)")
    if time[-1] < end * (1 - 1e-9):
        raise MeasureError(f"{tran_path}: the run ends at {time[-1] * 1e6:g} us, before its deck's {end * 1e6:g} us")

    figures = _settle_and_release(run, at_op, back, tran_path)

    # The timer runs from the lowest that its node reaches once the supply is back.
    start = float(np.min(vector(run, "v(xdut.pc)", tran_path)[time >= back]))
    return {**figures, "timer_start_mv": start * 1e3}


def measure_dip(folder):
    return _recovery(folder, "dip", DIP_LOW, DIP_END_S)


def measure_cycle(folder):
    return _recovery(folder, "cycle", CYCLE_LOW, CYCLE_END_S)


BENCHES = {"ac": measure_ac, "noise": measure_noise, "op": measure_op, "stb": measure_stb,
           "startup": measure_startup, "dip": measure_dip, "cycle": measure_cycle, "dr": measure_dr,
           "tune": measure_tune}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crasize.measure",
                                     description="Print the figures of one LNA bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", help="the run's folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: error: give the run's folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[args.bench](Path(folder))
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not isinstance(value, str) and not math.isfinite(value):
            print(f"measure: error: {folder}: {args.bench} figure {name} is {value}, not a finite number",
                  file=sys.stderr)
            return 1

    # A figure that has no value (gm_db without a -180 degree crossing) is printed as a note
    # without "=", so that nothing reads it as a number.
    for name, value in figures.items():
        print(f"{name}: {value}" if isinstance(value, str) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
