import functools
import importlib.util
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from crasize.measure import MeasureError
from test_measure_benches import own_row_max, printed, run_command_bench

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "lna"
CASES = Path(__file__).parent / "cases"

# The bench imports cmloop from its own folder, as it does when signoff runs it as a script.
sys.path.insert(0, str(BENCHES))
specification = importlib.util.spec_from_file_location("cmkick", BENCHES / "cmkick.py")
cmkick = importlib.util.module_from_spec(specification)
specification.loader.exec_module(cmkick)


LIMIT_US = own_row_max("cm_kick_us", "cmkick.settle_us")


@pytest.fixture
def bench(tmp_path, monkeypatch):
    return functools.partial(run_command_bench, cmkick, tmp_path, monkeypatch)


# The kick

def test_kick_sources_sit_inside_the_cell():
    text = cmkick.add_kick((CASES / "cmloop_standin.spice").read_text())
    lines = text.splitlines()
    shape = "pwl(0 0 5e-10 0 5.25e-10 0.0004 5.75e-10 0.0004 6e-10 0)"
    assert lines.index(f"ikick_x vss x {shape}") == lines.index(".ends lna") - 2
    assert lines.index(f"ikick_y vss y {shape}") == lines.index(".ends lna") - 1
    assert "xmtb tn y vss vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.5 nf=14" in lines


def test_kick_carries_its_charge():
    # 0.4 mA over 50 ps, and half of it over each 25 ps edge: 30 fC.
    numbers = [float(word) for word in cmkick.add_kick((CASES / "cmloop_standin.spice").read_text())
               .split("ikick_x vss x pwl(")[1].split(")")[0].split()]
    time, current = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)) == pytest.approx(30e-15, rel=1e-9)


def test_cell_without_its_net_fails():
    text = (CASES / "cmloop_standin.spice").read_text().replace(" y ", " q ")
    with pytest.raises(MeasureError, match="has no net y"):
        cmkick.add_kick(text)


def test_cell_missing_fails():
    text = (CASES / "cmloop_standin.spice").read_text().replace(".subckt lna", ".subckt other")
    with pytest.raises(MeasureError, match="0 definitions of .subckt lna"):
        cmkick.add_kick(text)


# The figure on stand-ins in ngspice

def test_one_pole_stand_in_against_hand_time(bench, capsys):
    # The common mode falls as exp(-t/1 ns) from the end of the 0.1 ns pulse, where it peaks, so it
    # comes within 5% of that peak 1 ns ln 20 = 2.99573 ns later, 3.09573 ns after the kick starts.
    # The peak is 30 fC/2 pF = 15 mV less the decay during the pulse, 15 exp(-0.05) = 14.27 mV.
    assert bench("cmkick_one_pole.spice") == 0
    figures = printed(capsys.readouterr().out)
    assert figures["settle_us"] == pytest.approx(3.09573e-3, abs=2e-6)
    assert figures["kick_mv"] == pytest.approx(14.27, abs=0.01)


@pytest.mark.parametrize("case, cside, ctail, expected_ns, passes", [
    # Each loop gain is 2 mS/(s cside (1 + s 1 kOhm ctail)). Crossover and margin follow from
    # |T| = 1, and the figure from integrating the two state equations of x and tn with the
    # bench's pulse by fourth-order Runge-Kutta, in steps of 0.05 ps over the pulse and 1 ps after.
    ("the design's speed and margin, 200 MHz and 75 degrees", 1.5373e-12, 2.1323e-13, 1.821, True),
    ("the limit's margin a little faster, 165 MHz and 55 degrees", 1.5803e-12, 6.754e-13, 3.920, True),
    ("the limit's own case, 156.8 MHz and 55 degrees", 1.6629e-12, 7.1072e-13, 4.122, False),
    ("badly damped, 200 MHz and 30 degrees", 7.9577e-13, 1.3783e-12, 7.943, False),
    ("too slow, 50 MHz and 75 degrees", 6.1493e-12, 8.5291e-13, 7.123, False),
])
def test_two_pole_stand_ins_against_the_row(bench, capsys, case, cside, ctail, expected_ns, passes):
    assert bench("cmkick_two_pole.spice", cside=cside, ctail=ctail) == 0
    figure = printed(capsys.readouterr().out)["settle_us"]
    assert figure == pytest.approx(expected_ns * 1e-3, rel=1e-3), case
    assert (figure <= LIMIT_US) == passes, case


# The figure from the run's output

def write_run(folder, time, common, vectors=("v(xdut.x)", "v(xdut.y)", "v(out)")):
    """cmkick.txt as the deck writes it, with X and Y apart by 2 mV about the given common mode."""
    columns = {"v(xdut.x)": common + 0.401, "v(xdut.y)": common + 0.399, "v(out)": np.full_like(time, 0.6)}
    lines = [" time " + " ".join(vectors)]
    lines += [" ".join(f"{value:.10e}" for value in (t, *(columns[name][index] for name in vectors)))
              for index, t in enumerate(time)]
    (folder / "cmkick.txt").write_text("\n".join(lines) + "\n")
    return folder


def grid(end=cmkick.END_S):
    return np.linspace(0, end, round(end / 20e-12) + 1)


def kick(time, peak, final=0.0, tau=1e-9, drift=0.0):
    """A common mode that rises to peak over the pulse and then falls towards final with tau."""
    start, end = cmkick.KICK_AT_S, cmkick.KICK_END_S
    after = np.clip(time - end, 0, None)
    common = np.where(time < end, peak * np.clip((time - start) / (end - start), 0, 1),
                      peak * np.exp(-after / tau) + final * (1 - np.exp(-after / tau)))
    return np.where((time > 0.2e-9) & (time < start), drift, common)


def test_first_order_return(tmp_path):
    figure, peak = cmkick.measure(write_run(tmp_path, grid(), kick(grid(), 20e-3)))
    assert figure == pytest.approx(0.1e-9 + 1e-9 * math.log(20), abs=2e-12)
    assert peak == pytest.approx(20e-3, rel=1e-9)


@pytest.mark.parametrize("final, settles", [(0.049, True), (0.051, False)])
def test_end_just_inside_and_just_past_the_band(tmp_path, final, settles):
    # Towards a final 4.9% of the peak, the common mode enters the 5% band after
    # 1 ns ln(0.951/0.001) = 6.857 ns, 6.957 ns after the kick starts.
    write_run(tmp_path, grid(), kick(grid(), 20e-3, final=final * 20e-3))
    if settles:
        assert cmkick.measure(tmp_path)[0] == pytest.approx(6.957e-9, abs=5e-12)
    else:
        with pytest.raises(MeasureError, match="cmkick.txt: the common mode of X and Y ends .* so it never settles"):
            cmkick.measure(tmp_path)


@pytest.mark.parametrize("peak, reaches", [(1.01e-3, True), (0.99e-3, False)])
def test_kick_just_over_and_just_under_its_least(tmp_path, peak, reaches):
    write_run(tmp_path, grid(), kick(grid(), peak))
    if reaches:
        assert cmkick.measure(tmp_path)[1] == pytest.approx(peak, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="moved the common mode of X and Y 0.99 mV, less than 1 mV"):
            cmkick.measure(tmp_path)


@pytest.mark.parametrize("drift, settled", [(0.099e-3, True), (0.101e-3, False)])
def test_drift_before_the_kick_just_under_and_just_over_a_tenth_of_the_band(tmp_path, drift, settled):
    write_run(tmp_path, grid(), kick(grid(), 20e-3, drift=drift))
    if settled:
        assert cmkick.measure(tmp_path)[0] == pytest.approx(0.1e-9 + 1e-9 * math.log(20), abs=2e-12)
    else:
        with pytest.raises(MeasureError, match="moves 0.101 mV before the kick"):
            cmkick.measure(tmp_path)


@pytest.mark.parametrize("first, second", [(20e-3, -10e-3), (10e-3, -20e-3)])
def test_band_follows_the_larger_swing_in_either_order(tmp_path, first, second):
    # From first at the pulse's end to second 1 ns later, then back with 1 ns. The band is 1 mV,
    # 5% of the larger swing, so the figure is 0.1 ns + 1 ns + 1 ns ln(|second|/1 mV).
    time = grid()
    end = cmkick.KICK_END_S
    common = kick(time, first)
    swing = (time >= end) & (time < end + 1e-9)
    common[swing] = first + (second - first) * (time[swing] - end) / 1e-9
    tail = time >= end + 1e-9
    common[tail] = second * np.exp(-(time[tail] - end - 1e-9) / 1e-9)
    figure, peak = cmkick.measure(write_run(tmp_path, time, common))
    assert peak == pytest.approx(20e-3, rel=1e-9)
    assert figure == pytest.approx(1.1e-9 + 1e-9 * math.log(abs(second) / 1e-3), abs=2e-12)


def test_run_cut_short_fails(tmp_path):
    time = grid(18e-9)
    write_run(tmp_path, time, kick(time, 20e-3))
    with pytest.raises(MeasureError, match="cmkick.txt: the run ends at 18 ns, before its deck's 18.5 ns"):
        cmkick.measure(tmp_path)


def test_run_without_its_start_fails(tmp_path):
    time = grid()[1:]
    write_run(tmp_path, time, kick(time, 20e-3))
    with pytest.raises(MeasureError, match="cmkick.txt: the run starts at 0.02 ns"):
        cmkick.measure(tmp_path)


def test_missing_vector_fails(tmp_path):
    write_run(tmp_path, grid(), kick(grid(), 20e-3), vectors=("v(xdut.x)", "v(out)"))
    with pytest.raises(MeasureError, match="cmkick.txt: no vector v\\(xdut.y\\)"):
        cmkick.measure(tmp_path)


def test_garbled_output_fails(tmp_path):
    path = write_run(tmp_path, grid(), kick(grid(), 20e-3)) / "cmkick.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="cmkick.txt: line 2 is not numbers"):
        cmkick.measure(tmp_path)


def test_output_that_is_not_utf8_fails(tmp_path):
    path = write_run(tmp_path, grid(), kick(grid(), 20e-3)) / "cmkick.txt"
    path.write_bytes(path.read_bytes().replace(b"e-", b"\xf4-", 1))
    with pytest.raises(MeasureError, match="cmkick.txt: line 2 is not numbers"):
        cmkick.measure(tmp_path)


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="cmkick.txt: no such file"):
        cmkick.measure(tmp_path)


# The command, with a stand-in for ngspice

@pytest.mark.parametrize("body, message", [
    ("exit 1\n", "ngspice exited 1 on cmkick.sp"),
    ('echo "Error: no such vector v(xdut.x)"\n', "cmkick.out: Error: no such vector"),
    ('echo "No. of Data Rows : 926"\n', "cmkick.txt: no such file"),
])
def test_failed_run_fails(bench, fake_ngspice, capsys, body, message):
    fake_ngspice(body)
    assert bench("cmkick_one_pole.spice") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_netlist_that_is_not_utf8_fails(bench, tmp_path, capsys):
    netlist = tmp_path / "netlist.spice"
    netlist.write_bytes((CASES / "cmkick_one_pole.spice").read_bytes().replace(b"One-pole", b"One-p\xf4le"))
    assert bench("cmkick_one_pole.spice") == 1
    error = capsys.readouterr().err
    assert f"{netlist}: not UTF-8 text" in error
    assert "Traceback" not in error


def test_netlist_that_cannot_be_read_fails(bench, tmp_path, capsys):
    netlist = tmp_path / "netlist.spice"
    netlist.mkdir()
    assert bench("cmkick_one_pole.spice") == 1
    assert f"{netlist}: Is a directory" in capsys.readouterr().err


def test_missing_header_fails(bench, tmp_path, capsys, monkeypatch):
    bench("cmkick_one_pole.spice")
    capsys.readouterr()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nothing.spice"))
    assert cmkick.main() == 1
    assert "ngspice exited 1 on cmkick.sp" in capsys.readouterr().err


def test_unset_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert cmkick.main() == 2


def test_output_of_an_earlier_run_is_not_read(bench, fake_ngspice, capsys):
    assert bench("cmkick_one_pole.spice") == 0
    earlier = Path(os.environ["SIGNOFF_DIR"]) / "cmkick.txt"
    assert earlier.is_file()
    capsys.readouterr()

    # An ngspice that writes nothing, where the earlier run's cmkick.txt would pass
    fake_ngspice('echo "No. of Data Rows : 926"\n')
    assert bench("cmkick_one_pole.spice") == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{earlier}: no such file" in captured.err
