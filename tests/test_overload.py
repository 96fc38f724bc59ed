import functools
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from crasize.lna import compare, model, netlist
from crasize.measure import MeasureError
from test_measure_benches import SPICEINIT, own_row_max, printed, run_command_bench

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "lna"
CASES = Path(__file__).parent / "cases"

# The bench imports cmloop from its own folder, as it does when signoff runs it as a script.
sys.path.insert(0, str(BENCHES))
from cmloop import VTUNE  # noqa: E402

specification = importlib.util.spec_from_file_location("overload", BENCHES / "overload.py")
overload = importlib.util.module_from_spec(specification)
specification.loader.exec_module(overload)

READS = overload.READ_ENDS_S
PERIOD = overload.PERIOD_S


LIMIT_US = own_row_max("overload_recovery_us", "overload.recovery_us")


@pytest.fixture
def bench(tmp_path, monkeypatch):
    return functools.partial(run_command_bench, overload, tmp_path, monkeypatch)


# The deck

def test_a_reading_ends_on_the_row_limit_and_the_last_at_twice_it():
    limit = LIMIT_US * 1e-6
    assert min(abs(end - limit) for end in READS) < 1e-12
    assert READS[-1] == pytest.approx(2 * limit)
    assert all(later == pytest.approx(2 * earlier) for earlier, later in zip(READS, READS[1:]))


def test_probe_tones_end_on_their_readings():
    corners = overload.antenna_corners()
    times = [time for time, _ in corners]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] == overload.END_S
    length = overload.PROBE_CYCLES * PERIOD
    for end in [overload.REFERENCE_AT_S + length] + [overload.BURST_END_S + read for read in READS]:
        assert min(abs(time - end) for time in times) < 1e-15
        assert min(abs(time - (end - length)) for time in times) < 1e-15
    peak = max(abs(value) for _, value in corners)
    assert peak == pytest.approx(overload.PROBE_V)


def test_burst_lasts_its_cycles_and_stops():
    text = overload.deck(Path("header.spice"), Path("netlist.spice"))
    assert "vburst ant burst_end sin(0 0.1 3e+06 4e-06)" in text
    (stop,) = [line for line in text.splitlines() if line.startswith("vburst_end ")]
    delay = float(stop.split()[-1].rstrip(")"))
    assert delay == pytest.approx(4e-6 + 30 / 3e6, rel=1e-12)
    assert stop.split()[3:6] == ["sin(0", "-0.1", "3e+06"]
    # The two sources, summed after the burst
    time = np.linspace(delay, delay + 5e-6, 1001)
    residue = 0.1 * np.sin(2 * np.pi * 3e6 * (time - 4e-6)) - 0.1 * np.sin(2 * np.pi * 3e6 * (time - delay))
    assert np.max(np.abs(residue)) < 1e-9


def test_vtune_of_the_header_counts():
    # ngspice takes the last .param of a name, and signoff writes a row's vtune into the header.
    lines = overload.deck(Path("header.spice"), Path("netlist.spice")).splitlines()
    assert lines.index(f".include {VTUNE}") < lines.index(".include header.spice")
    assert "vtune vtune 0 dc {vtune}" in lines


# The figure from the run's output

FINE = 128
GAIN = 10.0
GATE_AT_OP_V = 0.3e-3


def grid():
    """Time points of a run: 128 a cycle in the tones and the burst, 0.5 us apart elsewhere."""
    length = overload.PROBE_CYCLES * PERIOD
    spans = [(start, start + length, overload.PROBE_CYCLES) for start in overload.probe_starts()]
    spans.append((overload.BURST_AT_S, overload.BURST_END_S, overload.BURST_CYCLES))
    fine = [start + np.arange(cycles * FINE + 1) * PERIOD / FINE for start, _, cycles in spans]
    coarse = np.linspace(0, overload.END_S, round(overload.END_S / 0.5e-6) + 1)
    inside = np.zeros(len(coarse), bool)
    for start, end, _ in spans:
        inside |= (coarse > start - PERIOD / FINE) & (coarse < end + PERIOD / FINE)
    return np.unique(np.concatenate([coarse[~inside], *fine]))


def run_file(folder, changes_db=(0.0,) * len(READS), gate=None, rails=(0.01, 1.19), time=None,
             vectors=("v(vdd)", "v(ant)", "v(out)", "v(xdut.gb1)", "v(xdut.gb2)"), drive=overload.PROBE_V):
    """overload.txt as the deck writes it, with the gain change of each probe after the burst."""
    time = grid() if time is None else time
    length = overload.PROBE_CYCLES * PERIOD
    antenna = np.zeros_like(time)
    output = np.full_like(time, 0.6)
    gains = [GAIN] + [GAIN * 10 ** (change / 20) for change in changes_db]
    for start, gain in zip(overload.probe_starts(), gains):
        tone = (time >= start) & (time <= start + length)
        antenna[tone] = drive * np.sin(2 * np.pi * (time[tone] - start) / PERIOD)
        output[tone] = 0.6 - gain * antenna[tone]
    burst = (time >= overload.BURST_AT_S) & (time <= overload.BURST_END_S)
    antenna[burst] = overload.BURST_V * np.sin(2 * np.pi * (time[burst] - overload.BURST_AT_S) / PERIOD)
    output[burst] = np.clip(0.6 - 2 * GAIN * antenna[burst], *rails)
    difference = GATE_AT_OP_V + (np.zeros_like(time) if gate is None else gate(time))
    columns = {"v(vdd)": np.full_like(time, 1.2), "v(ant)": antenna, "v(out)": output,
               "v(xdut.gb1)": 0.7 + difference / 2, "v(xdut.gb2)": 0.7 - difference / 2}
    lines = [" time " + " ".join(vectors)]
    lines += [" ".join(f"{value:.12e}" for value in (t, *(columns[name][index] for name in vectors)))
              for index, t in enumerate(time)]
    (folder / "overload.txt").write_text("\n".join(lines) + "\n")
    return folder


def held(offset, until):
    """A gate difference offset from the burst's end until that time after it, then back in 1 us."""
    end = overload.BURST_END_S

    def gate(time):
        back = np.clip((time - end - until) / 1e-6, 0, 1)
        return np.where(time >= end, offset * (1 - back), 0.0)

    return gate


def decaying(offset, tau):
    end = overload.BURST_END_S
    return lambda time: np.where(time >= end, offset * np.exp(-np.clip(time - end, 0, None) / tau), 0.0)


def changes(*first):
    return tuple(first) + (0.0,) * (len(READS) - len(first))


def test_quick_recovery_reads_the_first_probe(tmp_path):
    figures = overload.measure(run_file(tmp_path))
    assert figures["recovery_us"] == pytest.approx(READS[0] * 1e6)
    assert figures["gate_recovery_us"] == 0
    assert figures["first_probe_db"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("change, back", [(-0.49, 2), (-0.51, 3), (0.49, 2), (0.51, 3)])
def test_gain_just_inside_and_just_past_its_band(tmp_path, change, back):
    figures = overload.measure(run_file(tmp_path, changes(-12.0, -3.0, change)))
    assert figures["gain_recovery_us"] == pytest.approx(READS[back] * 1e6)
    assert figures["recovery_us"] == pytest.approx(READS[back] * 1e6)
    assert figures["first_probe_db"] == pytest.approx(-12.0, abs=1e-4)


def test_gain_that_leaves_its_band_again_is_read_from_its_last_return(tmp_path):
    figures = overload.measure(run_file(tmp_path, changes(-12.0, 0.0, 0.0, 0.0, -0.6)))
    assert figures["gain_recovery_us"] == pytest.approx(READS[5] * 1e6)


@pytest.mark.parametrize("offset, recovered_us", [
    (4.9e-3, 0.0),
    # Between the samples at 300 and 300.5 us, which read 5.1 and 2.55 mV
    (5.1e-3, 300 + 0.5 * 0.1 / 2.55),
])
def test_gate_just_inside_and_just_past_its_band(tmp_path, offset, recovered_us):
    # Held at offset for 300 us after the burst, and back to its operating point within 1 us
    figures = overload.measure(run_file(tmp_path, gate=held(offset, 300e-6)))
    assert figures["gate_recovery_us"] == pytest.approx(recovered_us, abs=1e-6)
    assert figures["recovery_us"] == pytest.approx(max(recovered_us, READS[0] * 1e6), abs=1e-6)


@pytest.mark.parametrize("gain_back, tau, expected_us", [
    # The gain is back at 250 us and the gate 20 us ln(4) = 27.7 us after the burst, then the other way round
    (5, 20e-6, 250.0),
    (2, 200e-6, 200 * math.log(4)),
])
def test_the_later_of_gain_and_gate_is_taken(tmp_path, gain_back, tau, expected_us):
    figures = overload.measure(run_file(tmp_path, changes(*([-6.0] * gain_back)), gate=decaying(20e-3, tau)))
    assert figures["gain_recovery_us"] == pytest.approx(READS[gain_back] * 1e6)
    assert figures["gate_recovery_us"] == pytest.approx(tau * math.log(4) * 1e6, rel=2e-3)
    assert figures["recovery_us"] == pytest.approx(expected_us, rel=2e-3)


def test_gain_that_never_recovers_fails(tmp_path):
    run_file(tmp_path, changes(*([-0.6] * len(READS))))
    with pytest.raises(MeasureError, match="the gain at 3 MHz is -0.6 dB .* in the last probe, 2000 us after it, "
                                           "outside its 0.5 dB band, so it never recovers"):
        overload.measure(tmp_path)


def test_gate_that_never_recovers_fails(tmp_path):
    run_file(tmp_path, gate=held(5.1e-3, 1.0))
    with pytest.raises(MeasureError, match=r"v\(xdut.gb1\)-v\(xdut.gb2\) ends 5.10 mV from its operating point, "
                                           "outside its 5 mV band, so it never settles"):
        overload.measure(tmp_path)


@pytest.mark.parametrize("rails, overloads", [
    ((0.119, 1.081), True), ((0.121, 1.19), False), ((0.01, 1.079), False),
])
def test_burst_must_reach_both_rails(tmp_path, rails, overloads):
    run_file(tmp_path, rails=rails)
    if overloads:
        assert overload.measure(tmp_path)["recovery_us"] == pytest.approx(READS[0] * 1e6)
    else:
        with pytest.raises(MeasureError, match="not to within 0.12 V of each rail, so it did not overload the block"):
            overload.measure(tmp_path)


@pytest.mark.parametrize("drift, settled", [(0.49e-3, True), (0.51e-3, False)])
def test_drift_before_the_burst_just_under_and_just_over_a_tenth_of_the_band(tmp_path, drift, settled):
    def gate(time):
        return np.where((time > 0) & (time < overload.BURST_END_S), drift * np.minimum(time / overload.BURST_AT_S, 1), 0.0)

    run_file(tmp_path, gate=gate)
    if settled:
        assert overload.measure(tmp_path)["recovery_us"] == pytest.approx(READS[0] * 1e6)
    else:
        with pytest.raises(MeasureError, match="moves 0.51 mV before the burst"):
            overload.measure(tmp_path)


def test_probe_without_signal_fails(tmp_path):
    run_file(tmp_path, drive=0.0)
    with pytest.raises(MeasureError, match="no signal at 3 MHz in the probe that ends at"):
        overload.measure(tmp_path)


def test_run_cut_short_fails(tmp_path):
    time = grid()
    run_file(tmp_path, time=time[time < overload.END_S - 1e-6])
    with pytest.raises(MeasureError, match="overload.txt: the run ends at .* before its deck's"):
        overload.measure(tmp_path)


def test_run_without_its_start_fails(tmp_path):
    run_file(tmp_path, time=grid()[1:])
    with pytest.raises(MeasureError, match="overload.txt: the run starts at 0.5 us, not at its operating point"):
        overload.measure(tmp_path)


def test_missing_vector_fails(tmp_path):
    run_file(tmp_path, vectors=("v(vdd)", "v(ant)", "v(out)", "v(xdut.gb1)"))
    with pytest.raises(MeasureError, match=r"overload.txt: no vector v\(xdut.gb2\)"):
        overload.measure(tmp_path)


def test_garbled_output_fails(tmp_path):
    path = run_file(tmp_path) / "overload.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="overload.txt: line 2 is not numbers"):
        overload.measure(tmp_path)


def test_cut_output_fails(tmp_path):
    path = run_file(tmp_path) / "overload.txt"
    path.write_text(path.read_text()[:-20])
    with pytest.raises(MeasureError, match="overload.txt: truncated"):
        overload.measure(tmp_path)


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="overload.txt: no such file"):
        overload.measure(tmp_path)


# The bench on stand-ins in ngspice

@pytest.mark.parametrize("rectify, expected_us", [
    # A resistor is back before the first probe.
    (0, 7.8125),
    # A rectifying element pumps the gate about 9 mV and brings it back at 1222 us.
    (1, 1222.2),
])
def test_rectifying_bias_fails_the_row_where_a_resistor_passes(bench, capsys, rectify, expected_us):
    assert bench("overload_standin.spice", rectify=rectify, ut=0.014, i0=25e-12) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["recovery_us"] == pytest.approx(expected_us, rel=2e-3)
    assert (figures["recovery_us"] <= LIMIT_US) == (rectify == 0)


def test_stand_in_that_never_recovers_leaves_no_figure(bench, capsys):
    assert bench("overload_standin.spice", rectify=1, ut=0.0125, i0=25e-12) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "so it never settles" in captured.err


# The command, with a stand-in for ngspice

@pytest.mark.parametrize("body, message", [
    ("exit 1\n", "ngspice exited 1 on overload.sp"),
    ('echo "Error: no such vector v(xdut.gb1)"\n', "overload.out: Error: no such vector"),
    ('echo "No. of Data Rows : 2600"\n', "overload.txt: no such file"),
])
def test_failed_run_fails(bench, fake_ngspice, capsys, body, message):
    fake_ngspice(body)
    assert bench("overload_standin.spice", rectify=0, ut=0.014, i0=25e-12) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_output_of_a_run_that_never_recovers_leaves_no_figure(bench, fake_ngspice, capsys, tmp_path):
    (tmp_path / "made").mkdir()
    run_file(tmp_path / "made", changes(*([-0.6] * len(READS))))
    fake_ngspice(f"cp {tmp_path / 'made' / 'overload.txt'} overload.txt\n")
    assert bench("overload_standin.spice", rectify=0, ut=0.014, i0=25e-12) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "so it never recovers" in captured.err


def test_output_of_an_earlier_run_is_not_read(bench, fake_ngspice, capsys, tmp_path):
    assert bench("overload_standin.spice", rectify=0, ut=0.014, i0=25e-12) == 0
    earlier = tmp_path / "run" / "overload.txt"
    assert earlier.is_file()
    capsys.readouterr()

    # An ngspice that writes nothing, where the earlier run's overload.txt would pass
    fake_ngspice('echo "No. of Data Rows : 2600"\n')
    assert bench("overload_standin.spice", rectify=0, ut=0.014, i0=25e-12) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{earlier}: no such file" in captured.err


def test_netlist_that_cannot_be_read_fails(bench, tmp_path, capsys):
    (tmp_path / "netlist.spice").mkdir()
    assert bench("overload_standin.spice") == 1
    assert "netlist.spice: Is a directory" in capsys.readouterr().err


def test_unset_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert overload.main() == 2


# The design's schematic in the kit

@pytest.mark.xfail(reason="review finding R19 stands for long overloads: after a burst of 1 ms in place of 10 us, at ss "
                          "and 120 C on the schematic, gb1 - gb2 is still 6 mV from its operating point 2 ms later, "
                          "since the bias pfets rectify the swing of in and recover at about 1.5 mV/ms by then")
def test_long_burst_on_the_schematic_at_ss_and_120c(tmp_path, monkeypatch, capsys):
    design = netlist.DESIGN
    netlist.write(design / "sizes.toml", design / "lna.spice.in", out_path=tmp_path / "lna.spice")
    (tmp_path / "header.spice").write_text("\n".join(compare.header(model.point("ss", 120), tmp_path / "lna.spice")[:-1])
                                           + "\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "lna.spice"))
    cycles = 3000
    monkeypatch.setattr(overload, "BURST_CYCLES", cycles)
    monkeypatch.setattr(overload, "BURST_END_S", overload.BURST_AT_S + cycles * PERIOD)
    monkeypatch.setattr(overload, "END_S", overload.BURST_AT_S + cycles * PERIOD + READS[-1] + 1e-6)

    assert overload.main() == 0, capsys.readouterr().err
    assert printed(capsys.readouterr().out)["recovery_us"] <= LIMIT_US
