import math
from pathlib import Path

import numpy as np
import pytest

from crasize import cli
from crasize.lna import compare, model, netlist
from test_model import sizes_from_case

CASES = Path(__file__).parent / "cases"

SIMULATED = {"gain_mid_db": 22.0, "f_low_mhz": 0.12, "f_high_mhz": 45.0, "vn_1mhz_nv": 4.0, "vn_10mhz_nv": 3.9,
             "pm_deg": 60.0}


@pytest.mark.parametrize("factor, within", [(1.99, True), (2.01, False), (1 / 1.99, True), (1 / 2.01, False)])
def test_a_ratio_within_a_factor_of_2_passes_and_one_past_it_fails(factor, within):
    for figure, simulated in SIMULATED.items():
        predicted = simulated + 20 * math.log10(factor) if figure.endswith("_db") else simulated * factor
        row = compare.judge({**SIMULATED, figure: predicted}, SIMULATED)[list(compare.FIGURES).index(figure)]
        assert row.ratio == pytest.approx(factor)
        assert row.within is within, figure


def test_every_figure_is_judged_in_order():
    rows = compare.judge(SIMULATED, SIMULATED)
    assert [row.figure for row in rows] == list(compare.FIGURES)
    assert all(row.ratio == pytest.approx(1.0) for row in rows)


@pytest.mark.parametrize("side", ["model", "simulation"])
def test_a_missing_figure_fails(side):
    short = {name: value for name, value in SIMULATED.items() if name != "pm_deg"}
    predicted, simulated = (short, SIMULATED) if side == "model" else (SIMULATED, short)
    with pytest.raises(compare.CompareError, match=f"pm_deg: the {side} gives no value"):
        compare.judge(predicted, simulated)


@pytest.mark.parametrize("value, message", [(float("nan"), "no finite number"), (float("inf"), "no finite number"),
                                            (-3.0, "positive figures"), (0.0, "positive figures"),
                                            ("4.0", "no finite number")])
def test_a_garbled_figure_fails(value, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.judge(SIMULATED, {**SIMULATED, "vn_1mhz_nv": value})


# Simulation results

def results_for(gain_drop=True):
    """Bench outputs with known figures: a band-pass from 0.1 to 50 MHz, white noise, a two-pole loop."""
    frequency = model.bench_sweep(100, 1e9)
    s = 2j * math.pi * frequency
    gain = -12 * (s / (2 * math.pi * 0.1e6)) / (1 + s / (2 * math.pi * 0.1e6)) / (1 + s / (2 * math.pi * 50e6))
    if not gain_drop:
        gain = np.full(len(frequency), -12 + 0j)
    ac = np.column_stack([frequency, gain.real, gain.imag, np.ones(len(frequency)), np.zeros(len(frequency))])
    noise_frequency = compare.noise_sweep(compare.bench_text("noise", model.point("tt", 27), "lna.spice"))
    noise = np.column_stack([noise_frequency, np.full(len(noise_frequency), 4e-9)])
    stb_frequency = model.bench_sweep(100, 1e10)
    s = 2j * math.pi * stb_frequency
    loop = 1e3 / (1 + s / (2 * math.pi * 1e4)) / (1 + s / (2 * math.pi * 1e7))
    # Tian's runs chosen so that Q = 2 I1 in Q = 2 (I1 V2 - V1 I2) + V1 + I2, with T = Q/(1 - Q)
    v1, i1 = np.zeros_like(loop), loop / (1 + loop) / 2
    v2, i2 = np.ones_like(loop), np.zeros_like(loop)
    stb = lambda v, i: np.column_stack([stb_frequency, v.real, v.imag, i.real, i.imag])
    return {"ac": {"ac.txt": ac}, "noise": {"noise.txt": noise},
            "stb": {"stb_voltage.txt": stb(v1, i1), "stb_current.txt": stb(v2, i2)}}


def test_figures_are_measured_from_the_bench_outputs(tmp_path):
    decks = compare.decks(model.point("tt", 27), tmp_path / "lna.spice")
    figures = compare.simulated_figures(results_for(), decks)
    assert figures["gain_mid_db"] == pytest.approx(20 * math.log10(12), abs=0.05)
    assert figures["f_low_mhz"] == pytest.approx(0.1, rel=0.03)
    assert figures["f_high_mhz"] == pytest.approx(50, rel=0.03)
    assert figures["vn_1mhz_nv"] == pytest.approx(4.0) and figures["vn_10mhz_nv"] == pytest.approx(4.0)
    # |T| = 1 where x sqrt(1 + x^2) = 1 for x = f/10 MHz, so x^2 = 0.618 and f = 7.86 MHz, and the
    # margin is 180 - atan(786) - atan(0.786) = 180 - 89.9 - 38.2 = 51.9 degrees by hand.
    assert figures["fc_mhz"] == pytest.approx(7.86, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(51.9, abs=0.5)


def test_a_missing_result_fails(tmp_path):
    decks = compare.decks(model.point("tt", 27), tmp_path / "lna.spice")
    results = results_for()
    del results["noise"]
    with pytest.raises(compare.CompareError, match="deck noise: no noise.txt"):
        compare.simulated_figures(results, decks)


def test_a_result_without_a_band_edge_fails(tmp_path):
    decks = compare.decks(model.point("tt", 27), tmp_path / "lna.spice")
    with pytest.raises(compare.CompareError, match="never falls 3 dB"):
        compare.simulated_figures(results_for(gain_drop=False), decks)


def test_a_garbled_simulation_output_fails_the_command(tmp_path, fake_ngspice, capsys):
    # Every deck writes a file of the right name whose numbers are garbled.
    fake_ngspice('for name in ac.txt noise.txt stb_voltage.txt stb_current.txt breakdown.txt resistors.txt '
                 'capacitors.txt mf.txt bias.txt; do printf "x y\\n1 zz\\n" > "$name"; done\n')
    schematic = tmp_path / "lna.spice"
    netlist.write(out_path=schematic)
    code = cli.main(["compare", "lna", "--netlist", str(schematic), "--tables", str(tmp_path), "--jobs", "1"])
    assert code == 1
    assert "crasize: deck " in capsys.readouterr().err


@pytest.mark.parametrize("given", ["design", "case"])
def test_a_netlist_written_from_other_sizes_fails_before_ngspice(tmp_path, fake_ngspice, capsys, given):
    fake_ngspice("echo 'ngspice ran' >&2; exit 1")
    sizes = sizes_from_case("sizes_mirror_half.toml", tmp_path)
    schematic = tmp_path / "lna.spice"
    netlist.write(sizes, out_path=schematic)
    arguments = ["compare", "lna", "--netlist", str(schematic), "--tables", str(tmp_path)]
    if given == "case":
        arguments += ["--sizes", str(sizes)]
    assert cli.main(arguments) == 1
    error = capsys.readouterr().err
    if given == "design":
        assert f"crasize: {schematic}: not the netlist written from {netlist.DESIGN / 'sizes.toml'}" in error
        assert "ngspice ran" not in error
    else:
        assert "ngspice ran" in error


@pytest.mark.parametrize("text, value", [("1meg", 1e6), ("10MEG", 1e7), ("100k", 1e5), ("1e6", 1e6), ("2.5mhz", 2.5e-3),
                                         ("1mil", 25.4e-6), (".5g", 5e8)])
def test_spice_numbers_with_their_suffixes(text, value):
    assert compare.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_noise_sweep_of_the_spots():
    assert compare.noise_sweep(["noise v(out) vant dec 1 1meg 10meg"]) == pytest.approx([1e6, 1e7])
    assert compare.noise_sweep(["* sweep", "NOISE v(out) vant dec 10 100k 100MEG"]) == pytest.approx(
        np.logspace(5, 8, 31))


@pytest.mark.parametrize("lines, message", [
    ([], "0 noise lines"),
    (["noise v(out) vant dec 1 1meg 10meg", "noise v(out) vant dec 1 1meg 10meg"], "2 noise lines"),
    (["noise v(out) vant lin 2 1meg 10meg"], "no sweep by decades"),
    (["noise v(out) vant dec one 1meg 10meg"], "'one' points a decade"),
    (["noise v(out) vant dec 1 x1 10meg"], "'x1' is not a number"),
])
def test_a_garbled_noise_sweep_fails(lines, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.noise_sweep(lines)


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert cli.main(["compare", "lna", "--netlist", str(tmp_path / "none.spice"), "--tables", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err


# The noise breakdown

def breakdown(**powers):
    """A breakdown file's columns with the given output noise powers by instance."""
    columns = {"frequency": np.array([1e6, 1e7])}
    total = np.zeros(2)
    for instance, power in powers.items():
        value = np.sqrt(np.array(power, dtype=float))
        if instance.startswith("xr"):
            columns[f"onoise_r.xdut.{instance}.x0.rbody_thermal"] = value
            columns[f"onoise_r.xdut.{instance}.x0.rhead"] = value
        else:
            columns[f"onoise.m.xdut.{instance}.msky130_fd_pr__nfet_01v8_lvt"] = value
            columns[f"onoise.m.xdut.{instance}.msky130_fd_pr__nfet_01v8_lvt.id"] = value
        total += np.array(power, dtype=float)
    columns["onoise_spectrum"] = np.sqrt(total)
    return columns


def test_the_breakdown_is_grouped_as_the_model_groups_it():
    found = compare.shares(breakdown(xm1=[3, 1], xmb2=[5, 1], xrz_3=[1, 1], xmbr=[1, 7]))
    assert found["input pair"] == pytest.approx((0.3, 0.1))
    assert found["boost pair"] == pytest.approx((0.5, 0.1))
    assert found["Rz"] == pytest.approx((0.1, 0.1))
    assert found[compare.OTHER] == pytest.approx((0.1, 0.7))


def test_a_breakdown_that_does_not_add_up_fails():
    columns = breakdown(xm1=[3, 1], xmb2=[5, 1])
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 1.02
    with pytest.raises(compare.CompareError, match="add up"):
        compare.shares(columns)


def test_a_breakdown_without_its_total_fails():
    columns = breakdown(xm1=[3, 1])
    del columns["onoise_spectrum"]
    with pytest.raises(compare.CompareError, match="no onoise_spectrum"):
        compare.shares(columns)


@pytest.mark.parametrize("first, second", [((0.6, 0.1), (0.4, 0.9)), ((0.4, 0.9), (0.6, 0.1))])
def test_ranks_follow_the_larger_share_in_either_order(first, second):
    ranks = compare._ranks({"a": first, "b": second}, 0)
    assert ranks["a" if first[0] > second[0] else "b"] == 1
    ranks = compare._ranks({"a": first, "b": second}, 1)
    assert ranks["a" if first[1] > second[1] else "b"] == 1
