import math
import re
import tomllib
from pathlib import Path

import pytest

from crasize import cli, devices
from crasize.lna import model, netlist, sizing

TABLES = Path(__file__).parent / "cases" / "tables"
LANDED = netlist.DESIGN / "sizes.toml"
FOUR_KT_300 = 4 * 1.380649e-23 * 300


@pytest.fixture(scope="module")
def tables():
    return {name: devices.Table.load(TABLES / devices.table_name(name, "tt", 27))
            for name in (sizing.NFET, sizing.PFET)}


def device(gm_id, noise_id, **changes):
    values = dict(device="d", length=0.5, gm_id=gm_id, id_w=1e-6, noise_id=noise_id, gds_id=0.1, cgg_w=2e-15,
                  cgs_w=1.4e-15, cgd_w=0.3e-15)
    values.update(changes)
    return sizing.Bias(**values)


# Equations against hand figures

def test_reference_current_is_10_uA_at_27_C_and_13_09_uA_at_120_C():
    assert sizing.reference_current(27) == pytest.approx(10e-6)
    assert sizing.reference_current(120) == pytest.approx(10e-6 * 393.15 / 300.15)


def test_rz_noise_is_4kT_Ra_over_G():
    # 4 x 1.380649e-23 x 393.15 x 2000 / 16 = 2.714e-18 V^2/Hz, 1.647 nV/rtHz
    value = sizing.rz_noise(393.15, 2000, 16)
    assert value == pytest.approx(2.714e-18, rel=1e-3)
    assert math.sqrt(value) == pytest.approx(1.647e-9, rel=1e-3)


@pytest.mark.parametrize("budget, gain", [(4 * 1.380649e-23 * 300 * 2000 / 15, 15.0),
                                          (4 * 1.380649e-23 * 300 * 2000 / 13.99, 14.0),
                                          (4 * 1.380649e-23 * 300 * 2000 / 16.01, 16.0)])
def test_closed_loop_gain_meets_the_rz_budget_within_the_range(budget, gain):
    assert sizing.closed_loop_gain(300, 2000, budget) == pytest.approx(gain)


def test_noise_gain_by_hand():
    # 1 + 1/16 + (1.3/46)(1 + j 2 pi 1e6 x 2000 x 46e-12) = 1.09076 + j 0.016334, magnitude 1.09088
    value = sizing.noise_gain(16, 1.3e-12, (2000, 4e-6, 46e-12), 1e6)
    assert value == pytest.approx(1.09088, rel=1e-4)


def test_coupling_by_hand():
    # (4 - 0.05 x 8) / (4 + 0.3 + 0.05) = 3.6 / 4.35
    assert sizing.coupling(4e-12, 0.3e-12, 0.05e-12, 8) == pytest.approx(3.6 / 4.35)


def test_vcm_capacitor_gives_the_follow_it_was_sized_for():
    c_v = sizing.vcm_capacitor(0.5e-12, 0.03)
    assert c_v == pytest.approx(0.5e-12 * 0.97 / 0.03)
    assert sizing.vcm_follow(0.5e-12, c_v) == pytest.approx(0.03)


def test_pair_noise_by_hand():
    # 100 uA a half, input gm/ID 12 and 4kT gamma gm of 0.75 x 4kT, boost 18 and 1.5 x 4kT, k = 0.9,
    # vcm following by 5%: 2 (9 + 27) 4kT x 1e-4 / (0.95 (12 + 16.2) 1e-4)^2 = 72 x 4kT / (7.1774e-6)
    input_pair = device(12, 0.75 * FOUR_KT_300 * 12)
    boost_pair = device(18, 1.5 * FOUR_KT_300 * 18)
    value = sizing.pair_noise(100e-6, input_pair, boost_pair, 0.9, 0.05)
    assert value == pytest.approx(72 * FOUR_KT_300 * 1e-4 / (0.95 * 28.2e-4) ** 2, rel=1e-9)
    assert sizing.pair_current(value, input_pair, boost_pair, 0.9, 0.05) == pytest.approx(100e-6)


def test_gain_bandwidth_by_hand_and_its_inverse():
    # 4 mS / 4 pi x (1/0.5 pF + 1/1.3 pF) = 318.31 uS x 2.7692e12 = 881.5 MHz
    value = sizing.gain_bandwidth(4e-3, 0.5e-12, 1.3e-12)
    assert value == pytest.approx(881.5e6, rel=1e-4)
    assert sizing.compensation_capacitor(4e-3, value, 1.3e-12) == pytest.approx(0.5e-12)
    assert sizing.band_edge(value, 16) == pytest.approx(value / 17)


def test_a_gain_bandwidth_that_the_node_at_x_gives_alone_is_refused():
    alone = 4e-3 / (4 * math.pi * 1.3e-12)
    assert sizing.compensation_capacitor(4e-3, alone * 1.001, 1.3e-12) > 0
    with pytest.raises(sizing.SizingError, match="node at X alone"):
        sizing.compensation_capacitor(4e-3, alone * 0.999, 1.3e-12)


def test_output_pole_by_hand_and_its_inverse():
    # 0.5 mS / (2 pi (1 + 1.3 + 1.3 x 1 / 0.5) pF) = 0.5 mS / (2 pi 4.9 pF) = 16.24 MHz
    pole = sizing.output_pole(0.5e-3, 1e-12, 1.3e-12, 0.5e-12)
    assert pole == pytest.approx(16.24e6, rel=1e-3)
    assert sizing.output_transconductance(pole, 1e-12, 1.3e-12, 0.5e-12) == pytest.approx(0.5e-3)


def test_nulling_resistor_by_hand():
    # (1 + 1 pF / 0.5 pF) / 0.5 mS = 6 kOhm
    assert sizing.nulling_resistor(0.5e-3, 1e-12, 0.5e-12) == pytest.approx(6e3)


def test_gate_resistor_conductance_by_hand():
    # 1e-19 x (2 pi 1e6 x 5 pF)^2 x (4 mS)^2 / (2 x 4kT x (2 mS)^2) at 300 K
    value = sizing.gate_resistor_conductance(1e-19, 300, 1e6, 5e-12, 2e-3, 4e-3)
    expected = 1e-19 * (2 * math.pi * 1e6 * 5e-12) ** 2 * 16 / (2 * FOUR_KT_300 * 4)
    assert value == pytest.approx(expected)


def test_mim_side_inverts_mim():
    density = (2e-15, 0.19e-15)
    # 4 units of 20 um: 4 (2 fF x 400 + 0.19 fF x 80) = 3.2608 pF
    assert sizing.mim(20, 20, 4, density) == pytest.approx(3.2608e-12)
    assert sizing.mim_side(3.2608e-12, 4, density) == pytest.approx(20)


def test_a_bias_read_at_its_current_density_gives_back_its_gm_id(tables):
    pfet = sizing.bias(tables[sizing.PFET], 12, 0.5, 0.6, 0.2)
    table = tables[sizing.PFET]
    assert pfet.id_w == pytest.approx(table.lookup("id_w", 12, 0.5, 0.6, 0.2))
    assert pfet.noise_id == pytest.approx(table.lookup("sid_1mhz", 12, 0.5, 0.6, 0.2) / pfet.id_w)
    again = sizing.bias(table, length=0.5, vds=0.6, vsb=0.2, id_w=pfet.id_w)
    assert again.gm_id == pytest.approx(12, rel=1e-3)


def test_the_tables_give_the_nfet_twice_the_pfets_noise_per_gm(tables):
    nfet = sizing.bias(tables[sizing.NFET], 14, 0.5, 0.4)
    pfet = sizing.bias(tables[sizing.PFET], 14, 0.5, 0.4)
    gamma = {name: value.gamma_4kt / (4 * 1.380649e-23 * 300.15) for name, value in (("n", nfet), ("p", pfet))}
    assert 1.3 < gamma["n"] / gamma["p"] < 3.5


# Limits of the box

@pytest.mark.parametrize("value, snapped", [(79, 80), (80, 80), (83.9, 80), (84.1, 88), (160, 160), (161, 160)])
def test_fingers_snap_into_the_box(value, snapped):
    assert sizing.BOX["input_fingers"].snap(value) == snapped


def test_snap_rounds_as_told():
    tail = sizing.BOX["tail_fingers"]
    assert tail.snap(40.9, math.floor) == 40
    assert tail.snap(40.1, math.ceil) == 41


def test_the_box_is_the_refinements():
    assert sizing.BOX["input_fingers"].values()[:2] == [80, 88]
    assert sizing.BOX["boost_length"].values()[0] == 0.15 and sizing.BOX["boost_length"].values()[-1] == 0.75
    assert sizing.BOX["compensation_side"].values()[-1] == 22


def test_pairs_rank_the_least_noise_first(tables):
    found = sizing.pairs(tables[sizing.PFET], tables[sizing.NFET], 100e-6, 5.0, 5.0, 1e-12, 300, 15,
                         (2000, 4e-6, 46e-12))
    noise = [item[0] for item in found]
    assert noise == sorted(noise)
    assert all(item[1]["c_in"] <= sizing.INPUT_CAPACITANCE for item in found)


def test_pairs_keep_to_the_input_capacitance(tables, monkeypatch):
    arguments = (tables[sizing.PFET], tables[sizing.NFET], 100e-6, 5.0, 5.0, 1e-12, 300, 15, (2000, 4e-6, 46e-12))
    least = min(item[1]["c_in"] for item in sizing.pairs(*arguments))
    monkeypatch.setattr(sizing, "INPUT_CAPACITANCE", least * 1.0001)
    assert len(sizing.pairs(*arguments)) >= 1
    monkeypatch.setattr(sizing, "INPUT_CAPACITANCE", least * 0.9999)
    with pytest.raises(sizing.SizingError, match="input capacitance"):
        sizing.pairs(*arguments)


def test_a_current_that_no_pair_in_the_tables_carries_is_refused(tables):
    with pytest.raises(sizing.SizingError, match="no pair in the box carries"):
        sizing.pairs(tables[sizing.PFET], tables[sizing.NFET], 1.0, 5.0, 5.0, 1e-12, 300, 15, (2000, 4e-6, 46e-12))


# The worst of the points

class Predicted:
    def __init__(self, name, **figures):
        self.point = type("At", (), {"name": name})()
        self.figures = figures


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_least_of_a_lower_limit_and_the_greatest_of_an_upper(order):
    predictions = [Predicted("tt 27 C", f_high_mhz=40.0, idd_ua=300.0),
                   Predicted("ss 120 C", f_high_mhz=29.0, idd_ua=390.0)][::order]
    found = {item.figure: item for item in sizing.worst(predictions, {"f_high_mhz": (30, None),
                                                                      "idd_ua": (None, 400)})}
    assert (found["f_high_mhz"].value, found["f_high_mhz"].point) == (29.0, "ss 120 C")
    assert found["f_high_mhz"].margin == pytest.approx(-1 / 30)
    assert (found["idd_ua"].value, found["idd_ua"].point) == (390.0, "ss 120 C")
    assert found["idd_ua"].margin == pytest.approx(0.025)


# The sizes file

def test_the_written_file_holds_the_sizes_and_keeps_the_rest():
    landed_text = LANDED.read_text()
    sizes = netlist.read_sizes(LANDED)
    sizes["m1"]["nf"], sizes["m1"]["w"] = 128, 640.0
    text = sizing.sizes_text(sizes, landed_text, "crasize size lna")
    assert text.splitlines()[0] == "# Written by `crasize size lna`."
    assert tomllib.loads(text) == sizes
    assert re.findall(r"^\[(\w+)\]", text, re.MULTILINE) == re.findall(r"^\[(\w+)\]", landed_text, re.MULTILINE)
    assert text.replace("w = 640.0\nl = 0.5\nnf = 128", "w = 600.0\nl = 0.5\nnf = 120").splitlines()[1:] \
        == landed_text.splitlines()[1:]


def test_a_size_the_landed_file_lacks_is_refused():
    sizes = netlist.read_sizes(LANDED)
    sizes["m1"]["m"] = 2
    with pytest.raises(sizing.SizingError, match="no line for m1.m"):
        sizing.sizes_text(sizes, LANDED.read_text(), "crasize size lna")


def test_a_landed_file_without_its_comment_line_is_refused():
    text = "".join(line for line in LANDED.read_text().splitlines(keepends=True) if not line.startswith("#"))
    with pytest.raises(sizing.SizingError, match="comment line"):
        sizing.sizes_text(netlist.read_sizes(LANDED), text, "crasize size lna")


def test_a_written_size_outside_the_kit_is_refused_and_leaves_no_file(tmp_path):
    pytest.importorskip("numpy")
    try:
        netlist.kit_folder()
    except netlist.SizesError as error:
        pytest.skip(str(error))
    sizes = netlist.read_sizes(LANDED)
    result = sizing.Sizing(sizes, [], {})
    out = tmp_path / "sizes.toml"
    sizing.write(result, LANDED, out, "crasize size lna")
    assert netlist.checked(out)[1] == sizes
    sizes["m1"]["l"] = 0.3
    again = tmp_path / "refused.toml"
    with pytest.raises(netlist.SizesError, match="m1.l = 0.3 um"):
        sizing.write(sizing.Sizing(sizes, [], {}), LANDED, again, "crasize size lna")
    assert not again.exists() and not again.with_suffix(".tmp").exists()


# Missing or garbled inputs

def test_missing_tables_are_named(tmp_path):
    with pytest.raises(devices.TableError, match="no such table"):
        sizing.size(tmp_path / "none")


def test_the_command_names_missing_tables(tmp_path, capsys):
    assert cli.main(["size", "lna", "--tables", str(tmp_path / "none"), "--out", str(tmp_path / "sizes.toml")]) == 1
    assert "no such table" in capsys.readouterr().err
    assert not (tmp_path / "sizes.toml").exists()


def test_garbled_tables_are_named(tmp_path):
    for corner in devices.CORNERS:
        for temperature in devices.TEMPERATURES:
            for name in (sizing.NFET, sizing.PFET):
                (tmp_path / devices.table_name(name, corner, temperature)).write_bytes(b"not a table")
    with pytest.raises(devices.TableError, match="not a readable table"):
        sizing.size(tmp_path)


def test_a_garbled_specification_is_named(tmp_path):
    limits = tmp_path / "lna.limits.toml"
    limits.write_text("[[corner]\nname = ")
    with pytest.raises(model.ModelError, match="lna.limits.toml"):
        sizing.size(TABLES, limits=limits)


def test_a_specification_without_the_noise_point_is_refused(tmp_path):
    text = model.LIMITS.read_text().replace('name = "fs"\nprocess = "fs"', 'name = "fx"\nprocess = "fs"')
    limits = tmp_path / "lna.limits.toml"
    limits.write_text(text)
    with pytest.raises(sizing.SizingError, match="no point fs at 120 C"):
        sizing.size(TABLES, limits=limits)


def test_a_specification_without_a_noise_limit_is_refused(tmp_path):
    text = model.LIMITS.read_text().replace('figure = "noise.vn_1mhz_nv"\nmax = 4', 'figure = "noise.vn_1mhz_nv"')
    limits = tmp_path / "lna.limits.toml"
    limits.write_text(text)
    with pytest.raises(sizing.SizingError, match="no max limit on vn_1mhz_nv"):
        sizing.size(TABLES, limits=limits)


# The headroom window

def test_tail_headroom_and_saturation_voltage_by_hand():
    # 1.2 - 0.61 - 0.35 = 0.24 V; 2 / 12.5 = 0.16 V, and at 14/V 4 kT/q = 0.1355 V at 393.15 K wins
    assert sizing.tail_headroom(1.2, 0.61, 0.35) == pytest.approx(0.24)
    assert sizing.saturation_voltage(12.5, 393.15) == pytest.approx(0.16)
    assert sizing.saturation_voltage(40, 393.15) == pytest.approx(4 * 1.380649e-23 * 393.15 / 1.602176634e-19)


class Window:
    """A stand-in headroom point whose margins follow the input pair's width: a wider pair has a lower
    VSG, which helps the tail and costs M1."""

    def __init__(self, slope):
        self.slope = slope

    def margins(self, half_current, width, length, split_width):
        return (self.slope * (width - 600) + 0.02, self.slope * (600 - width) + 0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_pairs_keep_m1_saturated_first_and_then_the_tail(tables, order, monkeypatch):
    monkeypatch.setattr(sizing, "INPUT_CAPACITANCE", 1e-9)
    windows = [Window(1e-4), Window(2e-4)][::order]
    found = sizing.pairs(tables[sizing.PFET], tables[sizing.NFET], 100e-6, 5.0, 5.0, 1e-12, 300, 15,
                         (2000, 4e-6, 46e-12), headroom=windows, split_width=70.0)
    # M1 keeps 30 mV up to 700 um (136 fingers). None of those gives the tail 30 mV, so the tail keeps
    # those within 10 mV of its best, 28 mV at 680 um, which holds from 590 um up (120 fingers).
    assert {item[1]["input_fingers"] for item in found} == {120, 128, 136}
    assert min(item[1]["input_margin"] for item in found) >= sizing.SATURATION_MARGIN - 1e-12
