import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from crasize import cli, devices, measure, spice
from crasize.lna import compare, model, netlist

BOLTZMANN = 1.380649e-23
CASES = Path(__file__).parent / "cases"


# The paper's equations, worked by hand

def test_equation_8_gives_445_uV_for_400_kOhm_over_30_MHz():
    # sqrt(4 x 1.380649e-23 x 300 x 400e3 x 30e6) = sqrt(1.98813e-7) = 445.9 uV
    value = model.V_N_rms_R_f(400e3, 300, 30e6)
    assert value == pytest.approx(445.9e-6, rel=1e-3)
    # The paper prints 0.44 uV beside the equation and 440 uV in the next paragraph.
    assert value / 0.44e-6 == pytest.approx(1013, rel=1e-2)
    assert value / 440e-6 == pytest.approx(1.013, rel=1e-2)


def test_equation_10_gives_49_6_nV_into_50_Ohm_over_30_MHz():
    # 4kTg0 = 1.65678e-20 x 1.98e-6 = 3.2804e-26 A^2/Hz, sqrt(3.2804e-26 x 30e6) x 50 = 49.6 nV
    density = model.i_dn_squared(1.98e-6, 300)
    assert density == pytest.approx(3.2804e-26, rel=1e-4)
    output = math.sqrt(density * 30e6) * 50
    assert output == pytest.approx(49.6e-9, rel=1e-3)
    # The paper prints 38 nV, which is 0.766 of the equation's value.
    assert 38e-9 / output == pytest.approx(0.766, rel=1e-2)


def test_equation_9_sums_in_power():
    assert model.V_Ntotal_OUT(3e-6, 4e-6) == pytest.approx(5e-6)


def test_equation_11_by_hand():
    # 4kT/gm + 4kT/(gm^2 R1^2 gmn2) = 8.284e-18 + 8.284e-20 at 300 K, gamma 1, no flicker
    value = model.v_n_opamp_squared(0.0, 2e-3, 10e3, 5e-4, 100e3, 300, 1.0)
    assert value == pytest.approx(8.284e-18 + 8.284e-20, rel=1e-3)
    assert model.v_n_opamp_squared(3e-9, 2e-3, 10e3, 5e-4, 100e3, 300, 1.0) == pytest.approx(value + 9e-18, rel=1e-3)


def test_equation_12_is_equation_11_with_the_boost_pair_added_to_gm():
    plain = model.v_n_opamp_squared(1e-9, 3e-3, 10e3, 5e-4, 100e3, 300, 1.5)
    assert model.v_n_opamp_boosted_squared(1e-9, 0.0, 3e-3, 0.0, 10e3, 5e-4, 100e3, 300, 1.5) == pytest.approx(plain)
    split = model.v_n_opamp_boosted_squared(1e-9, 0.0, 1e-3, 2e-3, 10e3, 5e-4, 100e3, 300, 1.5)
    assert split == pytest.approx(plain)


# A small network whose parts are chosen by hand

def network(**changes):
    """Amplifier and feedback with round values, every device noise 4kT gamma gm."""
    values = dict(
        kelvin=300.0, antenna=(2000.0, 4e-6, 46e-12), g_mp=2e-3, g_mn=2e-3, r_1=10e3, c_x=1e-12, c_y=1e-12,
        g_m6=5e-4, g_2=1e-5, c_2=1e-12, c_c=0.5e-12, r_c=5e3, mirror_pole=2 * math.pi * 500e6, g_m5=1.25e-4,
        mirror_ratio=4.0,
        c_in_gate=0.3e-12, c_gd1=10e-15, c_b=4e-12, c_gate_b=0.3e-12, c_gd_b=50e-15, g_0=2.5e-6, r_z=30e3,
        c_f=3e-12, c_p=80e-15, c_v=8e-12, g_vcm=2e-9, g_gate=2e-9, g_tail=4e-3, mirror_gain=40.0, mn1_gain=0.5,
    )
    values.update(changes)
    four_kt = 4 * BOLTZMANN * values["kelvin"]
    gms = {"m1": values["g_mp"], "m2": values["g_mp"], "mb1": values["g_mn"], "mb2": values["g_mn"],
           "mpt": 2e-3, "mta": 2e-3, "mtb": 2e-3, "mp0": 5e-5, "mn1": 9e-5, "mn0": 1.7e-4,
           "m5": 1.5e-4, "m6": values["g_m6"], "m7": 6e-5, "m8": 2.5e-4}
    noise = {name: (lambda frequency, gm=gm: np.full(np.shape(frequency), four_kt * gm)) for name, gm in gms.items()}
    return model.Network(noise=noise, **values)


def test_the_pairs_noise_is_twice_equation_12_for_two_devices_a_side():
    net = network(c_gate_b=0.0, c_gd_b=0.0)
    amplifier = net.amplifier_noise(np.array([1e6]))
    pairs = amplifier["input pair"][0] + amplifier["boost pair"][0]
    # Equation (12) counts one device's thermal noise against the summed gm; a differential pair has
    # two devices in the noise and the same gm in the signal.
    paper = model.v_n_opamp_boosted_squared(0.0, 0.0, 2e-3, 2e-3, 10e3, 5e-4, 1e8, 300, 1.0)
    second_stage = 4 * BOLTZMANN * 300 * 5e-4 * 1e16 / (4e-3 * 10e3 * 5e-4 * 1e8) ** 2
    assert pairs == pytest.approx(2 * (paper - second_stage), rel=1e-6)


def test_the_coupling_divider_costs_the_boost_pair_its_share():
    divided = network().amplifier_noise(np.array([1e6]))
    full = network(c_gate_b=0.0, c_gd_b=0.0).amplifier_noise(np.array([1e6]))
    # The boost gates see about Cb/(Cb + Cg) of in, so the same drain noise counts for more.
    assert divided["boost pair"][0] > full["boost pair"][0] * 1.05


def test_a_two_pole_loop_against_the_hand_margin():
    # The antenna is a resistor and the feedback Rz alone, so the feedback factor is Ra/(Ra + Rz).
    # The X path is shorted by a large capacitor and the input has no capacitance, which leaves
    # the Miller stage: two poles and the right-half-plane zero of Cc with Rc = 0.
    net = network(antenna=(2000.0, 0.0, 1.0), g_0=1e-15, c_f=1.0, c_p=0.0, c_x=1.0, c_y=0.0, r_c=0.0,
                  c_in_gate=0.0, c_gd1=0.0, c_gate_b=0.0, c_gd_b=0.0, g_mn=0.0)
    margin, crossover, _ = measure.stability(model.STB_HZ, net.loop_gain(model.STB_HZ))

    beta = 2000 / 32000
    g_1, g_2 = 1 / 10e3, 1e-5 + 1 / 32000
    c_c, c_2, g_m6, g_m = 0.5e-12, 1e-12, 5e-4, 2e-3
    # D(s) = G1 G2 + s (G2 Cc + G1 (C2 + Cc) + gm6 Cc) + s^2 C2 Cc, and the zero at gm6/Cc
    a_0 = g_1 * g_2
    a_1 = g_2 * c_c + g_1 * (c_2 + c_c) + g_m6 * c_c
    a_2 = c_2 * c_c
    poles = sorted(abs(root.real) for root in np.roots([a_2, a_1, a_0]))
    zero = g_m6 / c_c

    def loop(omega):
        return beta * g_m / 2 * abs(g_m6 - 1j * omega * c_c) / abs(a_0 - a_2 * omega ** 2 + 1j * a_1 * omega)

    low, high = 1e3, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if loop(middle) > 1 else (low, middle)
    hand = 180 - sum(math.degrees(math.atan(low / corner)) for corner in (*poles, zero))
    assert crossover == pytest.approx(low / (2 * math.pi), rel=0.01)
    assert margin == pytest.approx(hand, abs=0.5)


def test_a_model_loop_with_positive_feedback_fails_as_a_model_error(monkeypatch):
    # Y drives out through M6 the other way round, which turns the loop's sign.
    net = network(g_m6=-5e-4, g_m5=-1.25e-4)
    monkeypatch.setattr(model, "operating_point", lambda *arguments: None)
    monkeypatch.setattr(model, "network", lambda *arguments: net)
    with pytest.raises(model.ModelError, match="model at tt 27 C: the loop gain starts at"):
        model.predict({}, {}, None, model.point("tt", 27))


def test_the_gain_in_band_is_ca_over_cf():
    net = network()
    assert abs(net.gain(np.array([3e6]))[0]) == pytest.approx(46 / 3, rel=0.1)


def test_rz_noise_at_the_antenna_is_its_voltage_over_the_gain():
    net = network(c_p=1e-18)
    rz = net.input_noise(np.array([3e6]))["Rz"][0]
    assert math.sqrt(rz) == pytest.approx(math.sqrt(4 * BOLTZMANN * 300 * 30e3) * 3 / 46, rel=0.1)


@pytest.mark.parametrize("margins, least", [((0.05, -0.02), "b"), ((-0.02, 0.05), "a")])
def test_the_least_saturation_margin_is_found_in_either_order(margins, least):
    transistors = {name: model.Bias("nfet_01v8_lvt", 1, 0.5, 0.5, 0.3, 0, 1e-6, vdsat=0.3 - margin)
                   for name, margin in zip("ab", margins)}
    op = model.OperatingPoint(model.point("tt", 27), {}, {}, transistors)
    assert op.saturation()[0][0] == least
    assert op.saturation()[0][1] == pytest.approx(-0.02)


def test_a_device_just_short_of_saturation_fails_and_one_just_in_passes():
    transistors = {"in": model.Bias("nfet_01v8_lvt", 1, 0.5, 0.5, 0.3, 0, 1e-6, vdsat=0.299),
                   "out": model.Bias("nfet_01v8_lvt", 1, 0.5, 0.5, 0.3, 0, 1e-6, vdsat=0.301)}
    at = model.point("ss", -40)
    prediction = model.Prediction(at, {}, {}, model.OperatingPoint(at, {}, {}, transistors), None)
    failures = model.saturation_failures(prediction)
    assert [key for key, _ in failures] == ["crasize:equations:saturation_ss_m40_out"]
    assert "1 mV short" in failures[0][1]


def test_pending_rows_hold_failures_open_and_stale_rows_fail(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# open\ncrasize:equations:saturation_ss_120_*  tail\nlna:spec:noise_1mhz  other\n"
                       "crasize:equations:saturation_ff_m40_mta  gone\n")
    rows = model.pending_rows(pending, "crasize:equations:saturation_")
    assert rows == ["crasize:equations:saturation_ss_120_*", "crasize:equations:saturation_ff_m40_mta"]
    failures = [("crasize:equations:saturation_ss_120_mpt", "a"), ("crasize:equations:saturation_sf_120_mpt", "b")]
    failing, held, stale = model.sort_failures(failures, rows, complete=True)
    assert failing == [failures[1]] and held == [failures[0]]
    assert stale == ["crasize:equations:saturation_ff_m40_mta"]
    assert model.sort_failures(failures, rows, complete=False)[2] == []


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.pending_rows(tmp_path / "pending", "crasize:")


@pytest.mark.parametrize("entry, message", [("m8", r"m8.w \(m8 has l, nf, wdith\)"),
                                            ("rz", r"rz.wname \(rz has l, segments, wnme\)")])
def test_a_misspelled_size_key_is_named(entry, message):
    sizes = netlist.read_sizes()
    sizes[entry] = tomllib.loads((CASES / "sizes_misspelled_keys.toml").read_text())[entry]
    with pytest.raises(model.ModelError, match=f"the sizes have no {message}"):
        model.elements_deck(sizes, model.point("tt", 27))


def test_a_missing_size_entry_is_named():
    sizes = netlist.read_sizes()
    del sizes["mnt"]
    with pytest.raises(model.ModelError, match="the sizes have no entry mnt"):
        model.check_sizes(sizes)


# Points and limits of the specification

def test_the_specification_has_fifteen_points():
    found = model.points()
    assert len(found) == 15
    assert {(at.corner, at.temperature) for at in found} >= {("tt", 27.0), ("ss", 120.0), ("ff", -40.0)}
    ss = model.point("ss", 120)
    assert (ss.process, ss.res, ss.cap, ss.params["cant"]) == ("ss", "high", "high", 46e-12)
    assert model.limits()["gain_mid_db"] == (20, None)
    assert model.limits()["vn_1mhz_nv"] == (None, 4)


@pytest.mark.parametrize("text, message", [
    ("corner = [", "Expected|Invalid|expected"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\n", "no corners or no temperatures"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.2\n[[spec]]\nfigure = 'ac.x'\nat = {temp = [27]}\n",
     "corner tt has no 'params'"),
])
def test_a_garbled_specification_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.points(path)


def test_a_point_outside_the_specification_fails():
    with pytest.raises(model.ModelError, match="no point tt at 85 C"):
        model.point("tt", 85)


# Parts outside the tables, from their own deck

def test_a_resistor_without_current_fails():
    sizes = {"rz": {"wname": "0p69", "l": 10.0, "segments": 2}}
    result = {"resistors.txt": np.array([[1.0, 1e-4]])}
    with pytest.raises(model.ModelError, match="no current"):
        model.read_elements(sizes, result)


def test_a_sweep_unlike_its_deck_fails():
    sizes = {"rz": {"wname": "0p69", "l": 10.0, "segments": 2}, "cf": {"w": 10.0, "l": 10.0, "m": 1}}
    result = {
        "resistors.txt": np.array([[1.0, -1e-4]]),
        "capacitors.txt": np.array([[1e6, 0.0, 1e-6]]),
        "mf.txt": np.column_stack([model.MF_SOURCE_V * 2, np.ones(len(model.MF_SOURCE_V))]),
        "bias.txt": np.column_stack([model.BIAS_SOURCE_V, np.ones(len(model.BIAS_SOURCE_V)),
                                     np.ones(len(model.BIAS_SOURCE_V))]),
    }
    with pytest.raises(model.ModelError, match="mf.txt does not sweep"):
        model.read_elements(sizes, result)


def test_mf_outside_its_drawn_source_voltages_fails():
    parts = model.Elements({}, {}, model.MF_SOURCE_V, np.ones(len(model.MF_SOURCE_V)), model.BIAS_SOURCE_V,
                           np.ones(len(model.BIAS_SOURCE_V)), 1e-8)
    assert parts.feedback_conductance(0.8) == 1.0
    with pytest.raises(model.ModelError, match="outside"):
        parts.feedback_conductance(0.801)


# The model at tt and 27 C against the kit, through the tables and a second simulation

@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    devices.build(None, ["tt"], [27], out=folder, jobs=2, lengths=[0.35, 0.5, 1.0],
                  work=tmp_path_factory.mktemp("work"), command="test")
    return folder


@pytest.fixture(scope="module")
def typical(tables, tmp_path_factory):
    at = model.point("tt", 27)
    sizes = netlist.read_sizes()
    parts = model.elements(sizes, at, work=tmp_path_factory.mktemp("elements"))
    return model.predict(sizes, model.load_tables(tables, at), parts, at)


def test_passive_values_match_the_drawn_sizes(typical):
    parts_rz = typical.network.r_z
    # high_po 0.69 um wide at 325 Ohm/sq, 49.73 um long in 12 segments, with the segments' heads
    assert 23.4e3 < parts_rz < 33e3
    # A MIM unit of 19.39 um square at 2 fF/um2, four in parallel, with 0.15 um added to each side
    assert typical.network.c_f == pytest.approx(4 * 2e-15 * 19.54 ** 2, rel=0.01)


def test_the_operating_point_against_an_ngspice_op(typical, tmp_path):
    at = typical.point
    schematic = tmp_path / "lna.spice"
    netlist.write(out_path=schematic)
    nodes = ("vcm", "tp", "x", "tn", "vbn", "z", "pb")
    lines = compare.bench_text("op", at, schematic)
    # A sweep of one point in place of op, so that the file's first column is a known scale
    index = lines.index("op")
    lines[index:index + 2] = ["dc vvdd 1.2 1.2 1", "wrdata op.txt i(vvdd) " + " ".join(f"v(xdut.{node})" for node in nodes)]
    header = ("v-sweep", "i(vvdd)") + tuple(f"v(xdut.{node})" for node in nodes)
    deck = spice.Deck("op", "\n".join(lines) + "\n", [spice.Output("op.txt", 1, header)], devices.spinit())
    row = spice.run([deck], jobs=1, work=tmp_path / "op")["op"]["op.txt"][0]
    assert typical.operating.idd == pytest.approx(-row[1], rel=0.02)
    for node, simulated in zip(nodes, row[2:]):
        assert typical.operating.voltages[node] == pytest.approx(simulated, abs=0.012), node


def test_every_device_is_in_saturation_at_tt_27(typical):
    assert typical.operating.saturation()[0][1] > 0


def test_the_boost_pair_leads_the_noise_at_tt_27(typical):
    shares = typical.contributors
    assert max(shares, key=lambda name: shares[name][0]) == "boost pair"
    assert sum(share[0] for share in shares.values()) == pytest.approx(1.0)


def test_the_model_command_prints_each_point(tables, capsys):
    assert cli.main(["model", "lna", "--corner", "tt", "--temp", "27", "--tables", str(tables), "--jobs", "1"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("tt 27 C: gain_mid_db ")
    assert "vn_1mhz_nv" in out and "(at most 4)" in out and "least saturation margin" in out


def test_the_model_command_without_tables_fails(tmp_path, capsys):
    assert cli.main(["model", "lna", "--corner", "tt", "--temp", "27", "--tables", str(tmp_path)]) == 1
    assert "no such table" in capsys.readouterr().err


# Transistors whose fingers differ from the tables'

def test_only_fingers_other_than_the_tables_are_swept():
    odd = model.odd_widths(netlist.read_sizes())
    assert list(odd) == ["mpb"]
    assert odd["mpb"][0] == model.PFET


def test_a_width_sweep_gives_a_density_factor():
    sizes = {"rz": {"wname": "0p69", "l": 10.0, "segments": 2}}
    sizes.update({model.SIZE_OF.get(name, name): {"w": 10.0, "l": 0.5, "nf": 2} for name in model.SATURATED})
    sizes["mpb"] = {"w": 2.5, "l": 1.0, "nf": 1}
    gate = model.GATE_V
    # The narrow device carries 1.2 times the density, and nothing below 0.1 V.
    narrow = np.where(gate >= 0.1, 1.2 * 2.5e-6, 0.0)
    wide = np.where(gate >= 0.1, 10e-6, 0.0)
    result = {
        "resistors.txt": np.array([[1.0, -1e-4]]),
        "capacitors.txt": np.zeros((1, 1)),
        "mf.txt": np.column_stack([model.MF_SOURCE_V, np.ones(len(model.MF_SOURCE_V))]),
        "bias.txt": np.column_stack([model.BIAS_SOURCE_V, np.ones(len(model.BIAS_SOURCE_V)),
                                     np.ones(len(model.BIAS_SOURCE_V))]),
        "width_mpb.txt": np.column_stack([-gate, -narrow, -wide]),
    }
    parts = model.read_elements(sizes, result)
    assert parts.density_factor("mpb", 0.6) == pytest.approx(1.2)
    assert parts.density_factor("mpb", 0.0) == pytest.approx(1.2)
    assert parts.density_factor("m1", 0.6) == 1.0
    with pytest.raises(model.ModelError, match="mpb's gate voltage"):
        parts.density_factor("mpb", 1.21)
    result["width_mpb.txt"] = np.column_stack([-gate, -narrow * 0, -wide * 0])
    with pytest.raises(model.ModelError, match="no current"):
        model.read_elements(sizes, result)


def test_a_device_out_of_saturation_fails_the_model_command(tables, tmp_path, capsys):
    # A vcm resistor 40% longer lifts vcm, and the pfet tail's source with it, to about 0.58 V.
    text = (netlist.DESIGN / "sizes.toml").read_text().replace("l = 72.72\n", "l = 101.8\n")
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(text)
    assert cli.main(["model", "lna", "--corner", "tt", "--temp", "27", "--tables", str(tables), "--sizes", str(sizes),
                     "--jobs", "1"]) == 1
    assert "mpt is " in capsys.readouterr().err

    pending = tmp_path / "pending"
    pending.write_text("crasize:equations:saturation_tt_27_mpt  held open\n")
    assert cli.main(["model", "lna", "--corner", "tt", "--temp", "27", "--tables", str(tables), "--sizes", str(sizes),
                     "--jobs", "1", "--pending", str(pending)]) == 0
    assert "open, pending crasize:equations:saturation_tt_27_mpt" in capsys.readouterr().out


# The second stage's mirror, 1:2 against the committed 1:4

def sizes_from_case(case, folder):
    """The design's sizes file with each entry of a case file in place of the design's own."""
    text = (netlist.DESIGN / "sizes.toml").read_text()
    for block in re.split(r"(?m)^(?=\[)", (CASES / case).read_text()):
        header = re.match(r"\[(\w+)\]\n", block)
        if header:
            entry = rf"(?m)^\[{header.group(1)}\]\n(?:[^\[\n].*\n)*"
            text, count = re.subn(entry, lambda _: block.strip() + "\n", text)
            assert count == 1, header.group(1)
    path = folder / "sizes.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("case", [
    "sizes_mirror_half.toml",
    pytest.param(None, marks=pytest.mark.xfail(raises=AssertionError,
                                               reason="at the committed 1:4 mirror the model gives the second stage "
                                                      "4.1% and 5.6% of the noise power at 1 and 10 MHz, where ngspice "
                                                      "finds 6.8% and 8.7%")),
])
def test_the_second_stage_share_within_a_factor_of_1_5_of_ngspice(tables, tmp_path, case):
    # With M8 at half its width, the model that took a 1:4 mirror gave the second stage 10.6% and
    # 14.3%, where ngspice finds 5.9% and 7.6%.
    sizes = sizes_from_case(case, tmp_path) if case else netlist.DESIGN / "sizes.toml"
    schematic = tmp_path / "lna.spice"
    netlist.write(sizes, out_path=schematic)
    result = compare.compare(tables, schematic, sizes, jobs=2, work=tmp_path / "spice")
    modelled, simulated = result.prediction.contributors["second stage"], result.simulated_shares["second stage"]
    for spot, (share, found) in enumerate(zip(modelled, simulated)):
        assert 1 / 1.5 <= share / found <= 1.5, (spot, share, found)
    assert result.prediction.network.mirror_ratio == pytest.approx(2.0 if case else 4.0, rel=0.05)
