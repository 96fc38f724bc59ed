"""The supply-dip and power-cycle measures, on data written here and on a stand-in run through both decks."""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from crasize import measure
from crasize.measure import MeasureError
from test_measure import write_vectors
from crasize.lna import compare, model, netlist
from test_measure_benches import BENCHES, ngspice, run_bench, spec_row

ROOT = Path(__file__).resolve().parents[1]
OPERATING_POINT = {"v(vdd)": 1.2, "v(out)": 0.6, "v(xdut.vcm)": 0.4, "v(xdut.gb1)": 0.5, "v(xdut.gb2)": 0.48}
TAU = 50e-6

# Supply corners of each deck, and the time at which the supply is back
SUPPLY = {
    "dip": ((0, 1.2), (10e-6, 1.2), (11e-6, 0.6), (31e-6, 0.6), (32e-6, 1.2), (1.232e-3, 1.2)),
    "cycle": ((0, 1.2), (10e-6, 1.2), (11e-6, 0), (1011e-6, 0), (1021e-6, 1.2), (2.221e-3, 1.2)),
}
BACK = {"dip": 32e-6, "cycle": 1021e-6}

# Each signal is off its operating point by its kick while the supply is away and decays from
# there with TAU once the supply is back, so it enters its band TAU ln(kick/band) later.
KICKS = {"out": 0.3, "vcm": 0.1, "gate": 0.05}
SETTLE_US = {name: TAU * math.log(kick / band) * 1e6
             for (name, kick), band in zip(KICKS.items(), (0.05, 0.005, 0.005))}


def write_run(folder, bench, supply=None, offsets=None, por=None, pc=None, leave_out=(), end=None):
    """A dip or cycle run. por is piecewise linear in (time after the supply is back, volts), and so is pc."""
    back = BACK[bench]
    supply = supply or SUPPLY[bench]
    end = end or supply[-1][0]
    offsets = offsets or {}
    por = por or ((-back, 0), (0, 1.2), (299e-6, 1.2), (301e-6, 0), (2e-3, 0))
    pc = pc or ((-back, 1.2), (-back + 20e-6, 0), (0, 0), (2e-3, 1.2))
    corners = [at for at, _ in supply] + [back + at for at, _ in (*por, *pc)]
    time = np.unique(np.concatenate([np.linspace(0, end, 4001), [corner for corner in corners if 0 <= corner <= end]]))
    after = np.maximum(time - back, 0)
    away = np.where(time < back, 1.0, np.exp(-after / TAU))

    def signal(name, target):
        offset = offsets.get(name, 0.0)
        return target + offset + (KICKS[name] - offset) * away * (time > 5e-6)

    point = {name: [value] for name, value in OPERATING_POINT.items() if name not in leave_out}
    write_vectors(folder / f"{bench}_op.txt", [0.0], point, scale_name="v(vdd)")
    run = {
        "v(vdd)": np.interp(time, *zip(*supply)),
        "v(out)": signal("out", 0.6),
        "v(xdut.vcm)": signal("vcm", 0.4),
        "v(xdut.gb1)": signal("gate", 0.5),
        "v(xdut.gb2)": np.full(len(time), 0.48),
        "v(xdut.por)": np.interp(time - back, *zip(*por)),
        "v(xdut.pc)": np.interp(time - back, *zip(*pc)),
    }
    run = {name: values for name, values in run.items() if name not in leave_out}
    write_vectors(folder / f"{bench}_tran.txt", time, run, scale_name="time")


BOTH = pytest.mark.parametrize("bench", ["dip", "cycle"])


def figures_of(folder, bench):
    return {"dip": measure.measure_dip, "cycle": measure.measure_cycle}[bench](folder)


@BOTH
def test_figures_counted_from_the_return_of_the_supply(tmp_path, bench):
    write_run(tmp_path, bench)
    figures = figures_of(tmp_path, bench)
    for name, expected in SETTLE_US.items():
        assert figures[f"{name}_settle_us"] == pytest.approx(expected, abs=0.01), name
    assert figures["settle_us"] == pytest.approx(max(SETTLE_US.values()), abs=0.01)
    assert figures["release_us"] == pytest.approx(300, abs=1e-6)
    assert figures["timer_start_mv"] == pytest.approx(0, abs=1e-9)


@BOTH
@pytest.mark.parametrize("signal", ["out", "vcm", "gate"])
@pytest.mark.parametrize("fraction, settles", [(0.98, True), (1.02, False)])
def test_each_band_just_inside_and_just_past(tmp_path, bench, signal, fraction, settles):
    # The signal ends 0.98 or 1.02 times its band off its operating point, and enters the band
    # TAU ln((kick - offset)/(band - offset)) after the supply is back.
    band = {"out": 0.05, "vcm": 0.005, "gate": 0.005}[signal]
    offset = fraction * band
    write_run(tmp_path, bench, offsets={signal: offset})
    if settles:
        figures = figures_of(tmp_path, bench)
        expected = TAU * math.log((KICKS[signal] - offset) / (band - offset)) * 1e6
        assert figures[f"{signal}_settle_us"] == pytest.approx(expected, abs=0.01)
        assert figures["settle_us"] == figures[f"{signal}_settle_us"]
    else:
        with pytest.raises(MeasureError, match=rf"{bench}_tran.txt: .* never settles"):
            figures_of(tmp_path, bench)


@BOTH
@pytest.mark.parametrize("por, expected", [
    # A peak just above half the supply, left 0.001/0.601 of the way through the 2 us fall
    (((-1e-3, 0), (0, 0.601), (299e-6, 0.601), (301e-6, 0), (2e-3, 0)), 299 + 2 * 0.001 / 0.601),
    # An end just below half the supply, reached 0.6/0.601 of the way through the fall
    (((-1e-3, 0), (0, 1.2), (299e-6, 1.2), (301e-6, 0.599), (2e-3, 0.599)), 299 + 2 * 0.6 / 0.601),
    # A first release at 100 us and a second at 400 us, and the other way round in size
    (((-1e-3, 0), (0, 1.2), (99e-6, 1.2), (101e-6, 0), (200e-6, 0), (201e-6, 0.9), (399e-6, 0.9), (401e-6, 0),
      (2e-3, 0)), 399 + 2 * 0.3 / 0.9),
    (((-1e-3, 0), (0, 0.9), (99e-6, 0.9), (101e-6, 0), (200e-6, 0), (201e-6, 1.2), (399e-6, 1.2), (401e-6, 0),
      (2e-3, 0)), 400),
])
def test_release_just_inside_its_level(tmp_path, bench, por, expected):
    write_run(tmp_path, bench, por=por)
    assert figures_of(tmp_path, bench)["release_us"] == pytest.approx(expected, abs=1e-6)


@BOTH
@pytest.mark.parametrize("por, message", [
    (((-1e-3, 0), (0, 0.599), (299e-6, 0.599), (301e-6, 0), (2e-3, 0)),
     "never rises through 0.6 V, so the bypass never closes"),
    (((-1e-3, 0), (0, 1.2), (299e-6, 1.2), (301e-6, 0.601), (2e-3, 0.601)),
     "is still above 0.6 V when the run ends"),
    # Closed and opened again only while the supply was away
    (((-1e-3, 0), (-20e-6, 1.2), (-10e-6, 0), (2e-3, 0)), "falls through 0.6 V for the last time at"),
])
def test_release_just_past_its_level_fails(tmp_path, bench, por, message):
    write_run(tmp_path, bench, por=por)
    with pytest.raises(MeasureError, match=rf"{bench}_tran.txt: v\(xdut.por\) {message}"):
        figures_of(tmp_path, bench)


@BOTH
@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_timer_starts_from_its_lowest_after_the_return(tmp_path, bench, first, second):
    # Two low points, unequal both ways round, after a higher one before the supply is back
    pc = ((-1e-3, -0.05), (0, 0.2), (100e-6, first), (200e-6, 0.2), (300e-6, second), (400e-6, 0.2), (2e-3, 1.2))
    write_run(tmp_path, bench, pc=pc)
    assert figures_of(tmp_path, bench)["timer_start_mv"] == pytest.approx(10, abs=1e-6)


@BOTH
@pytest.mark.parametrize("error_v, passes", [(0.0011, True), (-0.0011, True), (0.0013, False), (-0.0013, False)])
def test_supply_low_just_inside_and_just_past_the_decks(tmp_path, bench, error_v, passes):
    # The decks take the supply to half of 1.2 V or to zero, and 1e-3 of 1.2 V is allowed.
    supply = [(time, volts + error_v if volts < 1.2 else volts) for time, volts in SUPPLY[bench]]
    write_run(tmp_path, bench, supply=supply)
    if passes:
        assert figures_of(tmp_path, bench)["release_us"] == pytest.approx(300, abs=1e-6)
    else:
        low = {"dip": 0.6, "cycle": 0}[bench]
        with pytest.raises(MeasureError, match=rf"{bench}_tran.txt: v\(vdd\) falls to {low + error_v:g} V at the "
                                               rf"lowest, where its deck takes it to {low:g} V"):
            figures_of(tmp_path, bench)


@pytest.mark.parametrize("order", [(0.6, 0.9), (0.9, 0.6)])
def test_supply_back_after_the_last_of_two_dips(tmp_path, order):
    # Two dips of unequal depth, both ways round: the lowest is the deck's, and the return is the second's.
    first, second = order
    supply = ((0, 1.2), (10e-6, 1.2), (11e-6, first), (14e-6, first), (15e-6, 1.2), (20e-6, 1.2), (21e-6, second),
              (31e-6, second), (32e-6, 1.2), (1.232e-3, 1.2))
    write_run(tmp_path, "dip", supply=supply)
    figures = measure.measure_dip(tmp_path)
    assert figures["out_settle_us"] == pytest.approx(SETTLE_US["out"], abs=0.01)


@BOTH
def test_supply_not_back_when_the_run_ends_fails(tmp_path, bench):
    write_run(tmp_path, bench, end=BACK[bench] - 5e-6)
    with pytest.raises(MeasureError, match=rf"{bench}_tran.txt: v\(vdd\) is at .* V when the run ends at .* us, "
                                           rf"short of its operating point, 1.2 V"):
        figures_of(tmp_path, bench)


@BOTH
@pytest.mark.parametrize("short_by, whole", [(0.5e-9, True), (2e-9, False)])
def test_run_just_whole_and_just_short(tmp_path, bench, short_by, whole):
    write_run(tmp_path, bench)
    path = tmp_path / f"{bench}_tran.txt"
    end = {"dip": measure.DIP_END_S, "cycle": measure.CYCLE_END_S}[bench]
    lines = path.read_text().splitlines(keepends=True)
    last = lines[-1].split()
    lines[-1] = " ".join([f" {end * (1 - short_by):.10e}"] + last[1:]) + "\n"
    path.write_text("".join(lines))
    if whole:
        assert figures_of(tmp_path, bench)["release_us"] == pytest.approx(300, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match=rf"{bench}_tran.txt: the run ends at .* us, before its deck's"):
            figures_of(tmp_path, bench)


@BOTH
@pytest.mark.parametrize("name", [*OPERATING_POINT, "v(xdut.por)", "v(xdut.pc)"])
def test_without_a_vector_fails(tmp_path, bench, name):
    write_run(tmp_path, bench, leave_out=[name])
    file = f"{bench}_tran.txt" if name in ("v(xdut.por)", "v(xdut.pc)") else f"{bench}_op.txt"
    with pytest.raises(MeasureError, match=rf"{file}: no vector {re.escape(name)}"):
        figures_of(tmp_path, bench)


@BOTH
@pytest.mark.parametrize("file", ["op", "tran"])
def test_without_a_file_fails(tmp_path, capsys, bench, file):
    write_run(tmp_path, bench)
    (tmp_path / f"{bench}_{file}.txt").unlink()
    assert measure.main([bench, str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert f"{tmp_path / f'{bench}_{file}.txt'}: no such file" in output.err


@BOTH
@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:-20], "truncated"),
    (lambda text: text.replace("e-01", "e-0x", 1), "is not numbers"),
    (lambda text: "", "empty"),
])
def test_garbled_run_fails(tmp_path, bench, garble, message):
    write_run(tmp_path, bench)
    path = tmp_path / f"{bench}_tran.txt"
    path.write_text(garble(path.read_text()))
    with pytest.raises(MeasureError, match=rf"{bench}_tran.txt: .*{message}"):
        figures_of(tmp_path, bench)


@BOTH
def test_command_prints_every_figure(tmp_path, capsys, bench):
    write_run(tmp_path, bench)
    assert measure.main([bench, str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(printed) == sorted(["settle_us", "out_settle_us", "vcm_settle_us", "gate_settle_us", "release_us",
                                      "timer_start_mv"])
    assert float(printed["release_us"]) == pytest.approx(300, rel=1e-5)


# The decks and the rows

@BOTH
def test_decks_match_the_measure(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    stop = re.search(r"^tran \S+ (\S+)m 0 \S+$", text, re.M)
    assert float(stop.group(1)) * 1e-3 == pytest.approx({"dip": measure.DIP_END_S, "cycle": measure.CYCLE_END_S}[bench])
    low = {"dip": "{vdd*0.5}", "cycle": "0"}[bench]
    assert re.search(rf"^vvdd vdd 0 dc {{vdd}} pwl\(0 {{vdd}} 10u {{vdd}} 11u {re.escape(low)} ", text, re.M)
    assert {"dip": measure.DIP_LOW, "cycle": measure.CYCLE_LOW}[bench] == {"dip": 0.5, "cycle": 0}[bench]
    assert "vtune vtune 0 dc {vtune}" in text and ".include $ROOT/benches/lna/vtune.spice" in text


@pytest.mark.parametrize("row, figure", [("dip_settle_us", "dip.settle_us"), ("dip_release_us", "dip.release_us"),
                                         ("cycle_settle_us", "cycle.settle_us"),
                                         ("cycle_release_us", "cycle.release_us")])
def test_rows_take_the_startup_limit(row, figure):
    startup = spec_row(ROOT / "signoff" / "lna.limits.toml", "startup")
    own = spec_row(ROOT / "signoff" / "lna.toml", row)
    assert own["figure"] == figure
    assert own["max"] == startup["max"] and own["at"] == startup["at"]


# Both decks on a stand-in whose timer charges at 1 mV/us from 0 once vdd is above 1.1 V and the
# reference is on, and is held at 0 otherwise

@pytest.mark.parametrize("bench, expected", [
    # out follows vdd/2 through 50 us. After the dip it is 0.3 K e^(-(t - 31 us)/tau) (1 - e^(-21 us/tau))
    # off, K = (tau/1 us)(e^(1 us/tau) - 1), which is 50 mV 67.58 us into the run. The timer starts
    # where vdd passes 1.1 V at 31.833 us and reaches 0.3 V 300 us later.
    ("dip", {"out_settle_us": 35.58, "vcm_settle_us": 0, "release_us": 299.833}),
    # After the 10 us ramp out is 0.6 K e^(-(t - 1011 us)/tau) off, K = (tau/10 us)(e^(10 us/tau) - 1),
    # 50 mV at 1140.33 us. vcm follows twice the reference's 0.2 V through 20 us and is
    # 0.4 K e^(-(t - 1111 us)/20 us) off after the reference's 1 us rise, with K for 20 us, 5 mV at
    # 1199.14 us. The timer starts when the reference is halfway up, at 1111.5 us.
    ("cycle", {"out_settle_us": 119.33, "vcm_settle_us": 178.14, "release_us": 390.5}),
])
def test_decks_on_the_stand_in(tmp_path, bench, expected):
    run_bench(tmp_path, bench, "dip_standin.spice")
    done = subprocess.run([sys.executable, "-m", "crasize.measure", bench], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    # The timer's switch between two corners of the sources is taken at a time step, which is
    # a few tenths of a microsecond there.
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, abs=0.25), name
    assert printed["gate_settle_us"] == 0
    assert abs(printed["timer_start_mv"]) < 0.2


# Both decks on the design's schematic netlist at ss and -40 C, as signoff assembles them. There the
# pfets are weakest at 0.6 V, and the timer node kept about 0.4 V through the 1 ms off before the
# supply detector was added.

@BOTH
def test_the_design_restarts_its_timer(tmp_path, bench):
    netlist.write(netlist.DESIGN / "sizes.toml", netlist.DESIGN / "lna.spice.in", out_path=tmp_path / "lna.spice")
    folder = tmp_path / "run"
    folder.mkdir()
    ngspice(folder, "\n".join(compare.bench_text(bench, model.point("ss", -40), tmp_path / "lna.spice")) + "\n")
    figures = figures_of(folder, bench)
    for figure in ("settle_us", "release_us"):
        assert figures[figure] <= spec_row(ROOT / "signoff" / "lna.toml", f"{bench}_{figure}")["max"], figure
    start = spec_row(ROOT / "signoff" / "lna.toml", f"{bench}_timer_start")
    assert start["min"] <= figures["timer_start_mv"] <= start["max"]
