"""Tests of crasize.measure on data written here, with answers that follow from the data."""

import math
import re

import numpy as np
import pytest

from crasize import measure
from crasize.measure import MeasureError


def write_vectors(path, scale, vectors, scale_name="frequency"):
    """A file as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    names, columns = [scale_name], [np.asarray(scale, float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + " ".join(f"{name:<17s}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep(start=100, stop=1e10, per_decade=50):
    return np.logspace(math.log10(start), math.log10(stop), round(per_decade * math.log10(stop / start)) + 1)


def loop_gain(frequency, decibel_points, phase_points):
    """A loop gain whose dB and phase are piecewise linear in log frequency."""
    logs = np.log10(frequency)
    decibels = np.interp(logs, *zip(*decibel_points))
    phase = np.interp(logs, *zip(*phase_points))
    return 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))


# Data files

def test_reads_real_and_complex_vectors(tmp_path):
    frequency = np.array([1e3, 1e4])
    path = write_vectors(tmp_path / "ac.txt", frequency,
                         {"v(out)": np.array([1 + 2j, 3 - 4j]), "v(ant)": np.array([1.0, 1.0])})
    vectors = measure.read_vectors(path)
    assert np.allclose(vectors["scale"], frequency)
    assert np.allclose(vectors["v(out)"], [1 + 2j, 3 - 4j])
    assert np.allclose(vectors["v(ant)"], [1, 1])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="ac.txt: no such file"):
        measure.read_vectors(tmp_path / "ac.txt")


@pytest.mark.parametrize("body, message", [
    ("", "empty"),
    (" frequency v(out) v(out)\n", "no data"),
    (" frequency v(out) v(out)\n 1.0e+03 1.0e+00 0.0e+00\n 2.0e+03 1.0e+00\n", "line 3 has 2 columns"),
    (" frequency v(out) v(out)\n 1.0e+03 1.0e+00 0.0e+00\n 2.0e+03 1.0e+00 1.5e-0", "truncated"),
    (" frequency v(out) v(out)\n 1.0e+03 1.0e+00 abc\n", "line 2 is not numbers"),
    (" frequency v(out) v(out)\n 1.0e+03 nan 0.0e+00\n", "not finite"),
    (" frequency v(out) v(out)\n 1.0e+03 inf 0.0e+00\n", "not finite"),
])
def test_garbled_files_fail(tmp_path, body, message):
    path = tmp_path / "ac.txt"
    path.write_text(body)
    with pytest.raises(MeasureError, match=message) as raised:
        measure.read_vectors(path)
    assert "ac.txt" in str(raised.value)


@pytest.mark.parametrize("header, message", [
    ("frequency v(out) v(out) v(ant) v(ant) v(ant)", r"names v\(ant\) in 3 columns"),
    ("frequency v(ant) v(out) v(ant)", r"names v\(ant\) in 2 columns"),
])
def test_header_that_repeats_a_name_fails(tmp_path, header, message):
    path = tmp_path / "ac.txt"
    rows = [f"{frequency:.3e}" + " 1.0e+00" * (len(header.split()) - 1) for frequency in (1e3, 1e4)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="ac.txt: the header " + message):
        measure.read_vectors(path)


def test_ac_sweep_that_starts_late_fails(tmp_path):
    frequency = sweep(1e4, 1e9)
    gain = 10 / (1 + 1e4 / (1j * frequency))
    write_vectors(tmp_path / "ac.txt", frequency, {"v(out)": gain, "v(ant)": np.ones(len(frequency), complex)})
    with pytest.raises(MeasureError, match=r"ac.txt: the sweep runs from 10000 to 1e\+09 Hz, not over its deck's 100"):
        measure.measure_ac(tmp_path)


def test_missing_vector_fails(tmp_path):
    path = write_vectors(tmp_path / "ac.txt", [1e3, 1e4], {"v(out)": np.array([1 + 0j, 1 + 0j])})
    with pytest.raises(MeasureError, match=r"ac.txt: no vector v\(ant\)"):
        measure.measure_ac(tmp_path)


@pytest.mark.parametrize("bench, file", [
    ("ac", "ac.txt"), ("noise", "noise.txt"), ("op", "op.txt"),
    ("stb", "stb_voltage.txt"), ("startup", "startup_op.txt"), ("dr", "dr_tran.txt"),
    ("tune", "tune_nominal.txt"),
])
def test_every_bench_fails_without_its_files(tmp_path, capsys, bench, file):
    assert measure.main([bench, str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert f"{tmp_path / file}: no such file" in output.err


def test_command_fails_on_a_nan(tmp_path, capsys):
    frequency = sweep(1e4, 1e8)
    density = np.full(len(frequency), 4e-9)
    density[100] = np.nan
    write_vectors(tmp_path / "noise.txt", frequency, {"inoise_spectrum": density})
    assert measure.main(["noise", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert f"{tmp_path / 'noise.txt'}: line 102 holds a value that is not finite" in output.err


def test_command_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["ac"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    write_vectors(tmp_path / "op.txt", [0.0], {"i(vvdd)": [-310e-6]}, scale_name="v(vdd)")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["op"]) == 0
    assert capsys.readouterr().out == "idd_ua = 310\n"


@pytest.mark.parametrize("current, delivers", [(-1e-12, True), (0.0, False), (1e-12, False)])
def test_supply_current_just_past_zero(tmp_path, current, delivers):
    write_vectors(tmp_path / "op.txt", [0.0], {"i(vvdd)": [current]}, scale_name="v(vdd)")
    if delivers:
        assert measure.measure_op(tmp_path)["idd_ua"] == pytest.approx(1e-6, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="op.txt: the vdd source delivers .* uA, no current"):
            measure.measure_op(tmp_path)


def test_op_without_its_supply_current_fails(tmp_path):
    write_vectors(tmp_path / "op.txt", [0.0], {"i(vbias)": [-310e-6]}, scale_name="v(vdd)")
    with pytest.raises(MeasureError, match=r"op.txt: no vector i\(vvdd\)"):
        measure.measure_op(tmp_path)


def test_noise_without_its_spectrum_fails(tmp_path):
    write_vectors(tmp_path / "noise.txt", [1e6, 1e7], {"onoise_spectrum": [4e-8, 4e-8]})
    with pytest.raises(MeasureError, match="noise.txt: no vector inoise_spectrum"):
        measure.measure_noise(tmp_path)


@pytest.mark.parametrize("densities", [(3e-9, 5e-9), (5e-9, 3e-9)])
def test_noise_reads_each_spot_from_its_row(tmp_path, densities):
    write_vectors(tmp_path / "noise.txt", [1e6, 1e7], {"inoise_spectrum": list(densities)})
    figures = measure.measure_noise(tmp_path)
    assert figures == {"vn_1mhz_nv": pytest.approx(densities[0] * 1e9, rel=1e-9),
                       "vn_10mhz_nv": pytest.approx(densities[1] * 1e9, rel=1e-9)}


@pytest.mark.parametrize("rows, missing", [([1e6], "10 MHz"), ([1e7], "1 MHz"), ([1e6, 2e6], "10 MHz"),
                                           ([5e5, 1e7], "1 MHz")])
def test_noise_without_a_spot_fails(tmp_path, rows, missing):
    write_vectors(tmp_path / "noise.txt", rows, {"inoise_spectrum": [4e-9] * len(rows)})
    with pytest.raises(MeasureError, match=f"noise.txt: no row at the spot {missing}"):
        measure.measure_noise(tmp_path)


def test_noise_cut_at_a_line_boundary_fails(tmp_path):
    path = write_vectors(tmp_path / "noise.txt", [1e6, 1e7], {"inoise_spectrum": [4e-9, 4e-9]})
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:2]))
    with pytest.raises(MeasureError, match="noise.txt: no row at the spot 10 MHz"):
        measure.measure_noise(tmp_path)


@pytest.mark.parametrize("offset, found", [(0.9e-6, True), (-0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_noise_spot_just_inside_and_just_past_its_tolerance(tmp_path, offset, found):
    write_vectors(tmp_path / "noise.txt", [1e6, 1e7 * (1 + offset)], {"inoise_spectrum": [4e-9, 5e-9]})
    if found:
        assert measure.measure_noise(tmp_path)["vn_10mhz_nv"] == pytest.approx(5.0, rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="no row at the spot 10 MHz"):
            measure.measure_noise(tmp_path)


@pytest.mark.parametrize("row, message", [
    (" 1.0e+07 nan\n", "line 3 holds a value that is not finite"),
    (" 1.0e+07 0\n", "the noise density is zero or negative"),
    (" 1.0e+07\n", "line 3 has 1 columns"),
    (" 1.0e+06 4e-9\n", "the frequency does not increase"),
])
def test_noise_with_a_bad_row_fails(tmp_path, row, message):
    (tmp_path / "noise.txt").write_text(" frequency inoise_spectrum\n 1.0e+06 4e-9\n" + row)
    with pytest.raises(MeasureError, match=message):
        measure.measure_noise(tmp_path)


def test_noise_density_written_as_complex_fails(tmp_path):
    write_vectors(tmp_path / "noise.txt", [1e6, 1e7], {"inoise_spectrum": np.array([4e-9 + 0j, 4e-9 + 0j])})
    with pytest.raises(MeasureError, match="noise.txt: the noise density is written as complex"):
        measure.measure_noise(tmp_path)


def test_op_supply_current_written_as_complex_fails(tmp_path):
    write_vectors(tmp_path / "op.txt", [0.0], {"i(vvdd)": np.array([-310e-6 + 1e-6j])}, scale_name="v(vdd)")
    with pytest.raises(MeasureError, match=r"op.txt: i\(vvdd\) is written as a complex value"):
        measure.measure_op(tmp_path)


@pytest.mark.parametrize("bench, file, vectors", [
    ("ac", "ac.txt", ("v(out)", "v(ant)")),
    ("stb", "stb_voltage.txt", ("v(fb)", "i(vprobe)")),
])
@pytest.mark.parametrize("cut", [0, 1])
def test_complex_vector_in_one_column_fails(tmp_path, bench, file, vectors, cut):
    # One of the two complex vectors keeps only its real column, under a header cut to match.
    frequency = sweep(*(measure.AC_SPAN_HZ if bench == "ac" else measure.STB_SPAN_HZ))
    if bench == "ac":
        write_ac(tmp_path, np.ones(len(frequency), complex))
    else:
        write_stb(tmp_path, frequency, two_pole_loop(frequency))
    path = tmp_path / file
    lines = path.read_text().splitlines()
    names = lines[0].split()
    dropped = names.index(vectors[cut]) + 1
    rows = [" ".join(word for index, word in enumerate(line.split()) if index != dropped) for line in lines]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match=rf"{file}: {re.escape(vectors[cut])} heads one column"):
        getattr(measure, f"measure_{bench}")(tmp_path)


@pytest.mark.parametrize("bench, span", [("ac", measure.AC_SPAN_HZ), ("stb", measure.STB_SPAN_HZ)])
@pytest.mark.parametrize("start_factor, stop_factor, covered", [
    (1 + 0.5e-9, 1 - 0.5e-9, True),
    (1 + 2e-9, 1, False),
    (1, 1 - 2e-9, False),
])
def test_sweep_just_inside_and_just_past_each_end(bench, span, start_factor, stop_factor, covered):
    frequency = np.array([span[0] * start_factor, 1e6, span[1] * stop_factor])
    if covered:
        measure.covers(frequency, span, f"{bench}.txt")
    else:
        with pytest.raises(MeasureError, match=f"{bench}.txt: the sweep runs from .* not over its deck's"):
            measure.covers(frequency, span, f"{bench}.txt")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_command_refuses_a_figure_that_is_not_finite(monkeypatch, tmp_path, capsys, value):
    monkeypatch.setitem(measure.BENCHES, "op", lambda folder: {"idd_ua": 310.0, "other": value})
    assert measure.main(["op", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert f"other is {value}" in output.err


# Band

def test_band_edges_of_a_high_pass_and_a_low_pass():
    # H = (jf/fl)/(1 + jf/fl)/(1 + jf/fh), fl = 10 kHz, fh = 100 MHz. |H(3 MHz)| is -0.00396 dB.
    # With u = f^2 and K = |H(3 MHz)| 10^(-3/20), |H|^2 = K^2 is the quadratic
    # K^2 u^2/(fl fh)^2 + (K^2/fl^2 + K^2/fh^2 - 1/fl^2) u + K^2 = 0, whose roots give
    # edges of 10.0146 kHz and 99.8539 MHz.
    frequency = sweep(100, 1e9)
    gain = (1j * frequency / 1e4) / (1 + 1j * frequency / 1e4) / (1 + 1j * frequency / 1e8)
    mid_db, low, high = measure.band(frequency, gain)
    assert mid_db == pytest.approx(-0.00396, abs=1e-4)
    assert low == pytest.approx(10.0146e3, rel=1e-3)
    assert high == pytest.approx(99.8539e6, rel=1e-3)


@pytest.mark.parametrize("near_db, far_db", [(-6, -10), (-10, -6)])
def test_band_takes_the_crossing_nearest_mid(near_db, far_db):
    # Each side has a dip near 3 MHz, at 100 kHz and at 30 MHz, and a deeper or shallower one
    # further out, at 1 kHz and at 1 GHz. The -3 dB crossings nearest 3 MHz lie on the near dips'
    # inner slopes, which span a decade below and half a decade above.
    frequency = sweep(100, 1e9)
    decibels = np.interp(np.log10(frequency), [2, 3, 4, 5, 6, 7, 7.5, 8, 8.5, 9],
                         [0, far_db, 0, near_db, 0, 0, near_db, 0, 0, far_db])
    mid_db, low, high = measure.band(frequency, 10 ** (decibels / 20))
    assert mid_db == pytest.approx(0)
    assert low == pytest.approx(10 ** (6 - 3 / abs(near_db)), rel=1e-6)
    assert high == pytest.approx(10 ** (7 + 1.5 / abs(near_db)), rel=1e-6)


@pytest.mark.parametrize("drop_db, found", [(2.99, False), (3.01, True)])
def test_low_edge_just_inside_and_just_past_the_sweep(drop_db, found):
    # The gain starts drop_db below its midband value at 100 Hz and is flat from 1 kHz.
    frequency = sweep(100, 1e9)
    decibels = np.interp(np.log10(frequency), [2, 3, 8, 9], [-drop_db, 0, 0, -20])
    if found:
        _, low, _ = measure.band(frequency, 10 ** (decibels / 20))
        assert low == pytest.approx(10 ** (2 + 0.01 / 3.01), rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="never falls 3 dB below .* between 100 Hz and 3 MHz"):
            measure.band(frequency, 10 ** (decibels / 20))


@pytest.mark.parametrize("drop_db, found", [(2.99, False), (3.01, True)])
def test_upper_edge_just_missed_and_just_made(drop_db, found):
    # The gain is flat from 10 kHz and falls drop_db from 100 MHz to the end of the sweep.
    frequency = sweep(100, 1e9)
    decibels = np.interp(np.log10(frequency), [2, 4, 8, 9], [-20, 0, 0, -drop_db])
    if found:
        _, _, high = measure.band(frequency, 10 ** (decibels / 20))
        assert high == pytest.approx(10 ** (8 + 3 / 3.01), rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="never falls 3 dB below .* between 3 MHz and 1000 MHz"):
            measure.band(frequency, 10 ** (decibels / 20))


@pytest.mark.parametrize("value", [math.inf, math.nan])
def test_band_of_a_gain_that_is_not_finite_fails(value):
    frequency = sweep(100, 1e9)
    gain = (1j * frequency / 1e4) / (1 + 1j * frequency / 1e4) / (1 + 1j * frequency / 1e8)
    gain[200] = value
    with pytest.raises(MeasureError, match="ac.txt: the gain is not finite at 1e\\+06 Hz"):
        measure.band(frequency, gain, what="ac.txt")


def write_ac(folder, antenna):
    frequency = sweep(100, 1e9)
    gain = 10 * (1j * frequency / 1.45e5) / (1 + 1j * frequency / 1.45e5) / (1 + 1j * frequency / 1e8)
    return write_vectors(folder / "ac.txt", frequency, {"v(out)": gain * antenna, "v(ant)": antenna})


def test_ac_gain_of_a_clean_antenna_drive(tmp_path):
    # The -3 dB edge solved from |H| by bisection is 0.144876 MHz.
    write_ac(tmp_path, np.ones(351, complex))
    assert measure.measure_ac(tmp_path)["f_low_mhz"] == pytest.approx(0.144876, rel=1e-3)


def test_antenna_drive_with_a_zero_fails(tmp_path):
    # One point of v(ant) at zero, at 1 MHz, above the lower edge
    antenna = np.ones(351, complex)
    antenna[200] = 0
    write_ac(tmp_path, antenna)
    with pytest.raises(MeasureError, match=r"ac.txt: v\(ant\) is zero at 1e\+06 Hz"):
        measure.measure_ac(tmp_path)


# Noise

def test_noise_of_a_flat_density():
    frequency = sweep(1e4, 1e8)
    total = measure.integrated_noise(frequency, np.full(len(frequency), 4e-9))
    assert total == pytest.approx(4e-9 * math.sqrt(29.7e6), rel=1e-9)


def test_noise_of_a_flicker_density():
    # v^2 = a/f integrates to a ln(30 MHz/0.3 MHz) = a ln(100).
    frequency = sweep(1e4, 1e8)
    a = 1e-10
    total = measure.integrated_noise(frequency, np.sqrt(a / frequency))
    assert total == pytest.approx(math.sqrt(a * math.log(100)), rel=1e-3)


def test_noise_band_outside_the_sweep_fails():
    frequency = sweep(1e6, 1e8)
    with pytest.raises(MeasureError, match="0.3 MHz is outside the sweep"):
        measure.integrated_noise(frequency, np.full(len(frequency), 4e-9))


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_zero_or_negative_noise_fails(value):
    frequency = sweep(1e4, 1e8)
    density = np.full(len(frequency), 4e-9)
    density[100] = value
    with pytest.raises(MeasureError, match="zero or negative"):
        measure.integrated_noise(frequency, density)


def test_noise_density_that_is_not_finite_fails():
    frequency = sweep(1e4, 1e8)
    density = np.full(len(frequency), 4e-9)
    density[100] = math.nan
    with pytest.raises(MeasureError, match="noise.txt: the noise density is not finite at 1e\\+06 Hz"):
        measure.integrated_noise(frequency, density, what="noise.txt")


@pytest.mark.parametrize("index, value", [(100, 1.0e6), (100, 0.9e6)])
def test_noise_frequency_that_does_not_increase_fails(index, value):
    frequency = sweep(1e4, 1e8)
    frequency[index + 1] = value
    with pytest.raises(MeasureError, match="noise.txt: the frequency does not increase"):
        measure.integrated_noise(frequency, np.full(len(frequency), 4e-9), what="noise.txt")


# Loop gain

def probe_runs(y):
    """(v(fb), I) of the voltage and the current run, solved from the two-port y at the break.

    Unknowns v_f, v_o and I, the current from fb through the probe to out, with J injected into fb:
    v_f - v_o = V, y_ff v_f + y_fo v_o + I = J, y_of v_f + y_oo v_o - I = 0.
    """
    (yff, yfo), (yof, yoo) = y
    matrix = np.array([[1, -1, 0], [yff, yfo, 1], [yof, yoo, -1]], complex)
    runs = []
    for drive in ([1, 0, 0], [0, 1, 0]):
        v_f, _, current = np.linalg.solve(matrix, np.array(drive, complex))
        runs.append((v_f, current))
    return runs


@pytest.mark.parametrize("y", [
    [[1e-4 + 2e-5j, 0], [0.5 - 0.1j, 1e-2 + 3e-3j]],
    [[1e-4 + 2e-5j, -3e-4 + 1e-5j], [0.5 - 0.1j, 1e-2 + 3e-3j]],
    [[2e-3 - 1e-3j, 4e-4j], [-0.2 + 0.3j, 5e-3]],
])
def test_tian_formula_against_the_two_port(y):
    (yff, yfo), (yof, yoo) = y
    expected = (yfo + yof) / (yff + yoo)
    assert measure.tian_loop_gain(*probe_runs(y)) == pytest.approx(expected, rel=1e-9)

    # The probe turned round, fb and out exchanged, gives the same loop gain.
    assert measure.tian_loop_gain(*probe_runs([[yoo, yof], [yfo, yff]])) == pytest.approx(expected, rel=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    # T = 1000/((1 + jf/1 kHz)(1 + jf/1 MHz)). With u = f^2, |T| = 1 is the quadratic
    # u^2/1e18 + (1e-6 + 1e-12) u + 1 - 1e6 = 0, so f = 0.786151 MHz, and the margin is
    # 180 - atan(786.151) - atan(0.786151) = 180 - 89.927 - 38.173 = 51.900 degrees.
    frequency = sweep(100, 1e10)
    loop = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))
    margin, crossover, gain_margin = measure.stability(frequency, loop)
    assert crossover == pytest.approx(0.786151e6, rel=1e-3)
    assert margin == pytest.approx(51.900, abs=0.05)
    assert gain_margin is None


@pytest.mark.parametrize("margins", [(40, 60, 70), (70, 60, 40)])
def test_least_phase_margin_over_three_crossings(margins):
    # |T| crosses 1 downward at 10 MHz, upward at 25 MHz and downward at 63 MHz, with the
    # phase flat around each crossing at -(180 - margin).
    frequency = sweep()
    decibels = [(2, 40), (7, 0), (7.2, -6), (7.4, 0), (7.6, 6), (7.8, 0), (10, -60)]
    phases = [(2, 0), (6.9, margins[0] - 180), (7.1, margins[0] - 180), (7.3, margins[1] - 180),
              (7.5, margins[1] - 180), (7.7, margins[2] - 180), (7.9, margins[2] - 180), (10, -170)]
    margin, crossover, _ = measure.stability(frequency, loop_gain(frequency, decibels, phases))
    assert margin == pytest.approx(40, abs=1e-6)
    assert crossover == pytest.approx(1e7 if margins[0] == 40 else 10 ** 7.8, rel=1e-6)


@pytest.mark.parametrize("levels", [(-12, -20), (-20, -12)])
def test_least_gain_margin_over_two_crossings(levels):
    # The phase passes -180 degrees at 10^7.857 Hz, comes back at 10^8.125 Hz and passes again
    # at 10^8.875 Hz, with |T| flat around the first two and around the third.
    frequency = sweep()
    decibels = [(2, 60), (7, 0), (7.8, levels[0]), (8.2, levels[0]), (8.5, -15),
                (8.8, levels[1]), (8.95, levels[1]), (10, -40)]
    phases = [(2, 0), (7, -120), (8, -190), (8.5, -150), (9, -190), (10, -200)]
    _, _, gain_margin = measure.stability(frequency, loop_gain(frequency, decibels, phases))
    assert gain_margin == pytest.approx(12, abs=1e-6)


@pytest.mark.parametrize("peak_db, crosses", [(-0.01, False), (0.01, True)])
def test_unity_crossing_just_missed_and_just_made(peak_db, crosses):
    frequency = sweep()
    loop = loop_gain(frequency, [(2, -20), (6, peak_db), (10, -20)], [(2, 0), (10, -90)])
    if crosses:
        # Of the crossings 0.002 decades either side of 1 MHz, the upper one has more phase lag.
        _, crossover, _ = measure.stability(frequency, loop)
        assert crossover == pytest.approx(10 ** (6 + 0.01 / 5.0025), rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="never crosses 1"):
            measure.stability(frequency, loop)


@pytest.mark.parametrize("least_phase, found", [(-179.9, False), (-180.1, True)])
def test_gain_margin_just_missed_and_just_made(least_phase, found):
    frequency = sweep()
    loop = loop_gain(frequency, [(2, 40), (7, 0), (10, -30)], [(2, 0), (7, -120), (9, least_phase), (10, -170)])
    _, _, gain_margin = measure.stability(frequency, loop)
    if found:
        # -180 is passed at 10^(7 + 2 x 60/60.1) Hz, where |T| is -20 x 60/60.1 dB, and passed
        # back a little above 1 GHz, where |T| is lower.
        assert gain_margin == pytest.approx(20 * 60 / 60.1, rel=1e-6)
    else:
        assert gain_margin is None


def test_phase_past_minus_180_gives_a_negative_margin():
    frequency = sweep()
    loop = loop_gain(frequency, [(2, 40), (7, 0), (10, -30)], [(2, 0), (6.8, -200), (7.2, -200), (10, -270)])
    margin, _, gain_margin = measure.stability(frequency, loop)
    assert margin == pytest.approx(-20, abs=1e-6)
    assert gain_margin < 0


def write_stb(folder, frequency, loop):
    """Probe runs that give the loop gain: a unilateral two-port with y_ff = 0, y_oo = 1, y_of = T."""
    voltage_run, current_run = zip(*(probe_runs([[0, 0], [gain, 1]]) for gain in loop))
    for name, runs in (("stb_voltage.txt", voltage_run), ("stb_current.txt", current_run)):
        v, i = zip(*runs)
        write_vectors(folder / name, frequency, {"v(fb)": np.array(v), "i(vprobe)": np.array(i)})


def two_pole_loop(frequency):
    return 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))


def test_stb_prints_that_there_is_no_gain_margin(tmp_path, capsys):
    frequency = sweep()
    write_stb(tmp_path, frequency, two_pole_loop(frequency))
    assert measure.main(["stb", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("pm_deg = 51.9")
    assert lines[1] == "gm_db: none, the loop phase never reaches -180 degrees up to 10000 MHz"
    assert lines[2].startswith("fc_mhz = 0.786")


@pytest.mark.parametrize("start_deg, read", [(29.9, True), (30.1, False), (-119.9, True), (-120.1, False),
                                             (179.0, False), (-179.0, False)])
def test_loop_start_just_inside_and_just_past_negative_feedback(start_deg, read):
    # The phase falls 90 degrees a decade from 1 MHz, and |T| crosses 1 at 10 MHz.
    frequency = sweep()
    loop = loop_gain(frequency, [(2, 40), (7, 0), (10, -60)],
                     [(2, start_deg), (6, start_deg), (7, start_deg - 90), (10, start_deg - 100)])
    if read:
        margin, crossover, _ = measure.stability(frequency, loop)
        assert margin == pytest.approx(180 - abs(start_deg - 90), abs=1e-6)
        assert crossover == pytest.approx(1e7, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match=f"the loop gain starts at {start_deg:.2f} degrees at 100 Hz, "
                                               f"outside the -120 to 30 degrees of negative feedback"):
            measure.stability(frequency, loop)


def test_stb_of_a_loop_with_positive_feedback_fails(tmp_path, capsys):
    # The two-pole loop with its sign turned starts at 180 - atan(0.1) - atan(1e-4) = 174.28 degrees,
    # and a margin of 128.1 degrees was read from it.
    frequency = sweep()
    write_stb(tmp_path, frequency, -two_pole_loop(frequency))
    assert measure.main(["stb", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "the loop gain starts at 174.28 degrees at 100 Hz" in output.err


def test_stb_where_the_injected_current_all_returns_fails(tmp_path, capsys):
    # At 100 Hz the current run returns all of its 1 A through the probe and the voltage run
    # gives nothing, so Q is exactly 1 and T = Q/(1 - Q) has no value.
    frequency = sweep()
    write_stb(tmp_path, frequency, two_pole_loop(frequency))
    for name, first in (("stb_voltage.txt", " 0 0 0 0"), ("stb_current.txt", " 1e-3 0 1 0")):
        lines = (tmp_path / name).read_text().splitlines(keepends=True)
        (tmp_path / name).write_text(lines[0] + f" 1e2{first}\n" + "".join(lines[2:]))
    assert measure.main(["stb", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert f"{tmp_path / 'stb_voltage.txt'} and stb_current.txt: 1 - Q is zero at 100 Hz" in output.err


def test_loop_gain_where_q_is_one_fails():
    with pytest.raises(MeasureError, match="loop gain: 1 - Q is zero at point 1"):
        measure.tian_loop_gain((0.0, 0.0), (1e-3, 1.0))


@pytest.mark.parametrize("huge", [1e200, -1e200])
def test_loop_gain_that_overflows_fails(huge):
    frequency = np.array([1e2, 1e3])
    voltage_run = (np.array([huge, 0.5]), np.array([huge, 0.1]))
    current_run = (np.array([huge, 0.2]), np.array([0.3, 0.4]))
    with pytest.raises(MeasureError, match="stb files: the loop gain is not finite at 100 Hz"):
        measure.tian_loop_gain(voltage_run, current_run, frequency, what="stb files")


@pytest.mark.parametrize("missing", ["stb_voltage.txt", "stb_current.txt"])
def test_stb_without_one_of_its_files_fails(tmp_path, missing):
    frequency = sweep()
    write_stb(tmp_path, frequency, two_pole_loop(frequency))
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError, match=f"{missing}: no such file"):
        measure.measure_stb(tmp_path)


@pytest.mark.parametrize("change", ["fewer points", "shifted points"])
def test_stb_runs_at_different_frequencies_fail(tmp_path, change):
    frequency = sweep()
    write_stb(tmp_path, frequency, two_pole_loop(frequency))
    other = tmp_path / "other"
    other.mkdir()
    if change == "fewer points":
        changed = np.delete(frequency, 100)
    else:
        changed = frequency.copy()
        changed[100] *= 1 + 1e-6
    write_stb(other, changed, two_pole_loop(changed))
    (other / "stb_current.txt").replace(tmp_path / "stb_current.txt")
    with pytest.raises(MeasureError, match="stb_current.txt: its frequencies are not those of stb_voltage.txt"):
        measure.measure_stb(tmp_path)


def test_stb_sweep_that_ends_early_fails(tmp_path):
    frequency = sweep(100, 1e9)
    write_stb(tmp_path, frequency, two_pole_loop(frequency))
    with pytest.raises(MeasureError, match=r"stb_voltage.txt: the sweep runs from 100 to 1e\+09 Hz"):
        measure.measure_stb(tmp_path)


@pytest.mark.parametrize("value", [0, math.nan, math.inf])
def test_loop_gain_that_is_zero_or_not_finite_fails(value):
    frequency = sweep()
    loop = two_pole_loop(frequency)
    loop[300] = value
    message = "is zero" if value == 0 else "is not finite"
    with pytest.raises(MeasureError, match=f"loop gain: the loop gain {message} at 1e\\+08 Hz"):
        measure.stability(frequency, loop)


# Settling

STARTUP_OP = {"v(vdd)": 1.2, "v(out)": 0.6, "v(xdut.vcm)": 0.4, "v(xdut.gb1)": 0.5, "v(xdut.gb2)": 0.48}


def write_startup(folder, out_offset=0.0, vcm_offset=0.0, gate_offset=0.0,
                  por=((0, 0), (10e-6, 1.2), (299e-6, 1.2), (301e-6, 0), (1.2e-3, 0)), leave_out=()):
    """Signals that approach offsets from their operating points with 50 us time constants.

    por is piecewise linear between the (time, volts) points given. By default it rises with the
    supply and falls through 0.6 V at 300 us, 290 us after the supply ramp ends.
    """
    time = np.concatenate([np.linspace(1e-9, 10e-6, 101)[:-1], np.linspace(10e-6, 1.2e-3, 2381)])
    rise = 1 - np.exp(-time / 50e-6)
    point = {name: [value] for name, value in STARTUP_OP.items() if name not in leave_out}
    write_vectors(folder / "startup_op.txt", [0.0], point, scale_name="v(vdd)")
    run = {
        "v(vdd)": np.minimum(time / 10e-6, 1) * 1.2,
        "v(out)": (0.6 + out_offset) * rise,
        "v(xdut.vcm)": (0.4 + vcm_offset) * rise,
        "v(xdut.gb1)": (0.5 + gate_offset) * rise,
        "v(xdut.gb2)": 0.48 * rise,
        "v(xdut.por)": np.interp(time, *zip(*por)),
    }
    run = {name: values for name, values in run.items() if name not in leave_out}
    write_vectors(folder / "startup_tran.txt", time, run, scale_name="time")


def test_startup_run_cut_short_fails(tmp_path):
    write_startup(tmp_path)
    path = tmp_path / "startup_tran.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-200]))
    with pytest.raises(MeasureError, match="startup_tran.txt: the run ends at 1100 us, before its deck's 1200 us"):
        measure.measure_startup(tmp_path)


@pytest.mark.parametrize("short_by, whole", [(0.5e-9, True), (2e-9, False)])
def test_startup_run_just_whole_and_just_short(tmp_path, short_by, whole):
    write_startup(tmp_path)
    path = tmp_path / "startup_tran.txt"
    lines = path.read_text().splitlines(keepends=True)
    last = lines[-1].split()
    lines[-1] = " ".join([f" {1.2e-3 * (1 - short_by):.10e}"] + last[1:]) + "\n"
    path.write_text("".join(lines))
    if whole:
        assert measure.measure_startup(tmp_path)["settle_us"] > 100
    else:
        with pytest.raises(MeasureError, match="startup_tran.txt: the run ends at 1200 us, before its deck's 1200 us"):
            measure.measure_startup(tmp_path)


def test_startup_without_its_run_fails(tmp_path):
    write_startup(tmp_path)
    (tmp_path / "startup_tran.txt").unlink()
    with pytest.raises(MeasureError, match="startup_tran.txt: no such file"):
        measure.measure_startup(tmp_path)


@pytest.mark.parametrize("name", ["v(vdd)", "v(out)", "v(xdut.vcm)", "v(xdut.gb1)", "v(xdut.gb2)", "v(xdut.por)"])
def test_startup_without_a_vector_fails(tmp_path, name):
    write_startup(tmp_path, leave_out=[name])
    file = "startup_tran.txt" if name == "v(xdut.por)" else "startup_op.txt"
    with pytest.raises(MeasureError, match=rf"{file}: no vector {re.escape(name)}"):
        measure.measure_startup(tmp_path)


def test_settle_of_an_rc_step():
    # 1 - exp(-t/50 us) enters a 50 mV band about 1 V at 50 us ln(20) = 149.79 us.
    time = np.linspace(0, 1e-3, 10001)
    settled = measure.settle_time(time, 1 - np.exp(-time / 50e-6), 1.0, 0.05, 10e-6)
    assert settled == pytest.approx(50e-6 * math.log(20) - 10e-6, rel=1e-4)


@pytest.mark.parametrize("values", [
    # inside its band throughout
    np.full(1001, 0.98),
    # outside it until 5 us, before the ramp ends at 10 us
    np.where(np.linspace(0, 1e-3, 1001) < 5e-6, 0.0, 0.98),
])
def test_settle_when_already_settled(values):
    time = np.linspace(0, 1e-3, 1001)
    assert measure.settle_time(time, values, 1.0, 0.05, 10e-6) == 0.0


@pytest.mark.parametrize("signal", ["out", "vcm", "gate"])
@pytest.mark.parametrize("fraction, settles", [(0.98, True), (1.02, False)])
def test_each_band_just_inside_and_just_past(tmp_path, signal, fraction, settles):
    # Each signal ends 0.98 or 1.02 times its band off its operating point: 50 mV for out,
    # 5 mV for vcm and for gb1 - gb2. The others end on their operating points.
    band = {"out": 0.05, "vcm": 0.005, "gate": 0.005}[signal]
    offsets = {name: fraction * band if name == signal else 0.0 for name in ("out", "vcm", "gate")}
    write_startup(tmp_path, -offsets["out"], -offsets["vcm"], -offsets["gate"])
    if settles:
        figures = measure.measure_startup(tmp_path)
        assert figures[f"{signal}_settle_us"] > 100
        each = [figures[name] for name in ("out_settle_us", "vcm_settle_us", "gate_settle_us")]
        assert figures["settle_us"] == max(each)
    else:
        with pytest.raises(MeasureError, match="startup_tran.txt: .* never settles"):
            measure.measure_startup(tmp_path)


# Power-on release

@pytest.mark.parametrize("por, expected", [
    # A linear fall through 0.6 V at 300 us
    (((0, 0), (10e-6, 1.2), (299e-6, 1.2), (301e-6, 0), (1.2e-3, 0)), 290),
    # A peak just above 0.6 V, left 0.001/0.601 of the way through the 2 us fall
    (((0, 0), (10e-6, 0.601), (299e-6, 0.601), (301e-6, 0), (1.2e-3, 0)), 289 + 2 * 0.001 / 0.601),
    # An end just below 0.6 V, reached 0.6/0.601 of the way through the fall
    (((0, 0), (10e-6, 1.2), (299e-6, 1.2), (301e-6, 0.599), (1.2e-3, 0.599)), 289 + 2 * 0.6 / 0.601),
    # A dip at 200 us, before the fall at 400 us
    (((0, 0), (10e-6, 1.2), (199e-6, 1.2), (200e-6, 0), (201e-6, 1.2), (399e-6, 1.2), (401e-6, 0), (1.2e-3, 0)), 390),
    # A fall at 300 us, a return at 500 us and a fall again at 700 us
    (((0, 0), (10e-6, 1.2), (299e-6, 1.2), (301e-6, 0), (500e-6, 0), (501e-6, 1.2), (699e-6, 1.2), (701e-6, 0),
      (1.2e-3, 0)), 690),
])
def test_release_time(tmp_path, por, expected):
    write_startup(tmp_path, por=por)
    assert measure.measure_startup(tmp_path)["release_us"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("por, message", [
    (((0, 0), (10e-6, 0.599), (299e-6, 0.599), (301e-6, 0), (1.2e-3, 0)),
     "never rises through 0.6 V, so the bypass never closes"),
    (((0, 0), (10e-6, 1.2), (299e-6, 1.2), (301e-6, 0.601), (1.2e-3, 0.601)),
     "is still above 0.6 V when the run ends at 1200 us, so the bypass never opens"),
    (((0, 0), (10e-6, 1.2), (1.2e-3, 1.2)), "is still above 0.6 V when the run ends"),
    (((0, 0), (5e-6, 0.9), (8e-6, 0), (1.2e-3, 0)),
     "falls through 0.6 V for the last time at 6 us, before the supply ramp ends at 10 us"),
])
def test_release_that_never_comes_fails(tmp_path, por, message):
    write_startup(tmp_path, por=por)
    with pytest.raises(MeasureError, match=rf"startup_tran.txt: v\(xdut.por\) {message}"):
        measure.measure_startup(tmp_path)


# Compression

@pytest.mark.parametrize("last_db, found", [(19.01, False), (18.99, True)])
def test_compression_just_missed_and_just_made(last_db, found):
    amplitudes, gains = [1e-3, 2e-3, 3e-3, 4e-3], [20.0, 20.0, 19.5, last_db]
    if found:
        # 1 dB lies 0.5/0.51 of the way from 3 mV to 4 mV in log amplitude.
        assert measure.compression_point(amplitudes, gains) == pytest.approx(3e-3 * (4 / 3) ** (0.5 / 0.51), rel=1e-9)
    else:
        with pytest.raises(MeasureError, match="never falls 1 dB"):
            measure.compression_point(amplitudes, gains)


def test_compression_needs_rising_amplitudes():
    with pytest.raises(MeasureError, match="does not increase"):
        measure.compression_point([1e-3, 3e-3, 2e-3], [20, 19, 18])


def test_settle_cycles_are_discarded():
    # Steps of 6 cycles at 3 MHz, 1 mV then 2 mV, with an output of 10 times the input in the
    # last 3 cycles of each step and 5 times in the first 3.
    time = np.linspace(0, 4e-6, 48001)
    cycle = np.floor(time * 3e6 + 1e-9)
    source = 1e-3 * (1 + (cycle >= 6)) * np.sin(2 * np.pi * 3e6 * time)
    output = np.where(cycle % 6 < 3, 5, 10) * source
    amplitudes, gains = measure.stepped_gains(time, source, output)
    assert amplitudes == pytest.approx([1e-3, 2e-3], rel=1e-4)
    assert gains == pytest.approx([20, 20], abs=1e-3)


def stepped_run(amplitudes, gains_db, end=None, samples=512):
    """Steps of 6 cycles at 3 MHz, each of its amplitude and its gain."""
    amplitudes, gains = np.asarray(amplitudes, float), 10 ** (np.asarray(gains_db, float) / 20)
    whole = len(amplitudes) * 6 / 3e6
    end = whole if end is None else end
    time = np.linspace(0, end, round(end * 3e6 * samples) + 1)
    step = np.minimum(np.floor(time * 3e6 / 6 + 1e-9).astype(int), len(amplitudes) - 1)
    source = amplitudes[step] * np.sin(2 * np.pi * 3e6 * time)
    return time, source, gains[step] * source


@pytest.mark.parametrize("late_by, whole", [(0.009, True), (0.011, False), (-0.011, False)])
def test_run_end_just_inside_and_just_past_its_tolerance(late_by, whole):
    time, source, output = stepped_run([1e-3, 2e-3], [20, 20], end=(12 + late_by) / 3e6)
    if whole:
        amplitudes, gains = measure.stepped_gains(time, source, output)
        assert gains == pytest.approx([20, 20], abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="not after a whole number of steps"):
            measure.stepped_gains(time, source, output)


def test_run_that_ends_short_of_its_last_cycle_fails():
    # Inside the 1% tolerance of the end, but the last step's cycles then reach past the run.
    time, source, output = stepped_run([1e-3, 2e-3], [20, 20], end=(12 - 0.009) / 3e6)
    with pytest.raises(MeasureError, match="reach outside the run"):
        measure.stepped_gains(time, source, output)


@pytest.mark.parametrize("change, steady", [(0.009, True), (0.011, False)])
def test_amplitude_change_inside_a_step_at_its_tolerance(change, steady):
    # The last cycle of the first step is driven change higher than the two before it.
    time, source, output = stepped_run([1e-3, 2e-3], [20, 20])
    last = (time * 3e6 >= 5 - 1e-9) & (time * 3e6 < 6 - 1e-9)
    source[last] *= 1 + change
    if steady:
        amplitudes, _ = measure.stepped_gains(time, source, 10 * source)
        assert amplitudes[0] == pytest.approx(1e-3 * (1 + change / 3), rel=1e-4)
    else:
        with pytest.raises(MeasureError, match="changes inside step 1"):
            measure.stepped_gains(time, source, 10 * source)


@pytest.mark.parametrize("cycles", [6, 3])
def test_fewer_than_two_steps_fail(cycles):
    time, source, output = stepped_run([1e-3], [20], end=cycles / 3e6)
    with pytest.raises(MeasureError, match="holds [01] steps .* where compression needs at least two"):
        measure.stepped_gains(time, source, output)


def test_dr_without_its_noise_fails(tmp_path):
    time, source, output = stepped_run([1e-3, 2e-3, 4e-3], [20, 20, 18])
    write_vectors(tmp_path / "dr_tran.txt", time, {"v(ant)": source, "v(out)": output}, scale_name="time")
    with pytest.raises(MeasureError, match="dr_noise.txt: no such file"):
        measure.measure_dr(tmp_path)


def test_steps_must_match_the_schedule():
    time = np.linspace(0, 25e-6, 20001)
    source = 1e-3 * np.sin(2 * np.pi * 3e6 * time)
    with pytest.raises(MeasureError, match="not after a whole number of steps"):
        measure.stepped_gains(time, source, 10 * source)


def test_steps_of_the_wrong_length_fail():
    # Steps of 4 cycles where the measure expects 6.
    time = np.linspace(0, 24e-6, 40001)
    amplitude = 1e-3 * (1 + np.floor(time * 3e6 / 4))
    source = amplitude * np.sin(2 * np.pi * 3e6 * time)
    with pytest.raises(MeasureError, match="changes inside step"):
        measure.stepped_gains(time, source, 10 * source)


# tune

def write_tune(folder, runs, per_decade=20):
    """One ac file a run, each a first-order band from its lower edge (Hz) to 100 MHz."""
    frequency = sweep(100, 1e9, per_decade)
    for run, low in runs.items():
        gain = 10 * (1j * frequency / low) / (1 + 1j * frequency / low) / (1 + 1j * frequency / 1e8)
        write_vectors(folder / f"tune_{run}.txt", frequency, {"v(out)": gain, "v(ant)": np.ones(len(frequency), complex)})


# The -3 dB edges below 3 MHz, solved from |H| by bisection: 50.0598, 60.0644, 80.0610, 100.036,
# 149.847, 199.410 and 248.647 kHz for poles at 50, 60, 80, 100, 150, 200 and 250 kHz. At the
# bench's 20 points a decade each edge reads within 0.2% of these.
EDGES_KHZ = {50e3: 50.0598, 60e3: 60.0644, 80e3: 80.0610, 100e3: 100.036, 150e3: 149.847, 200e3: 199.410,
             250e3: 248.647}


@pytest.mark.parametrize("low_hz, high_hz", [(50e3, 250e3), (60e3, 200e3)])
def test_tune_ratios_of_edges_that_move_each_way(tmp_path, low_hz, high_hz):
    write_tune(tmp_path, {"nominal": 100e3, "low": low_hz, "high": high_hz})
    figures = measure.measure_tune(tmp_path)
    assert figures["f_low_mhz"] == pytest.approx(EDGES_KHZ[100e3] / 1e3, rel=3e-3)
    assert figures["down_ratio"] == pytest.approx(EDGES_KHZ[100e3] / EDGES_KHZ[low_hz], rel=3e-3)
    assert figures["up_ratio"] == pytest.approx(EDGES_KHZ[high_hz] / EDGES_KHZ[100e3], rel=3e-3)


def test_tune_edges_that_move_the_wrong_way_read_below_one(tmp_path):
    write_tune(tmp_path, {"nominal": 100e3, "low": 150e3, "high": 80e3})
    figures = measure.measure_tune(tmp_path)
    assert figures["down_ratio"] == pytest.approx(EDGES_KHZ[100e3] / EDGES_KHZ[150e3], rel=3e-3)
    assert figures["up_ratio"] == pytest.approx(EDGES_KHZ[80e3] / EDGES_KHZ[100e3], rel=3e-3)


@pytest.mark.parametrize("missing", ["nominal", "low", "high"])
def test_tune_without_one_run_fails(tmp_path, missing):
    write_tune(tmp_path, {run: 100e3 for run in ("nominal", "low", "high") if run != missing})
    with pytest.raises(MeasureError, match=f"tune_{missing}.txt: no such file"):
        measure.measure_tune(tmp_path)


def test_tune_with_an_edge_below_the_sweep_fails(tmp_path):
    write_tune(tmp_path, {"nominal": 100e3, "low": 50, "high": 200e3})
    with pytest.raises(MeasureError, match=r"tune_low.txt: the gain never falls 3 dB"):
        measure.measure_tune(tmp_path)


def test_tune_with_a_garbled_run_fails(tmp_path):
    write_tune(tmp_path, {"nominal": 100e3, "low": 50e3, "high": 200e3})
    path = tmp_path / "tune_high.txt"
    path.write_text(path.read_text().replace("e+0", "x+0", 1))
    with pytest.raises(MeasureError, match="tune_high.txt"):
        measure.measure_tune(tmp_path)
