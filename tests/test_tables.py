import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from crasize import cli, devices, spice
from crasize.lna import model

CASES = Path(__file__).resolve().parent / "cases" / "tables"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def committed(name):
    return devices.Table.load(CASES / f"{name}_tt_27.npz")


def arrays_of(path):
    with np.load(path, allow_pickle=False) as archive:
        return {key: archive[key] for key in archive.files}


# A second simulation of one device, written apart from the sweep deck: currents from the sources,
# gm, gds and gmb by differences of 1 mV, capacitances from the imaginary part of AC currents, and
# noise from its own .noise run.

STEP = 1e-3


def direct_deck(name, length, vgs, vds, vsb):
    sign = devices.DEVICES[name].polarity
    model = f"sky130_fd_pr__{name}"
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    copies = {
        "base": (0, 0, 0), "gp": (STEP, 0, 0), "gn": (-STEP, 0, 0), "dp": (0, STEP, 0), "dn": (0, -STEP, 0),
        "bp": (0, 0, STEP), "bn": (0, 0, -STEP), "acg": (0, 0, 0), "acd": (0, 0, 0), "acs": (0, 0, 0),
    }
    lines = [f"direct {name}", f".lib {library} tt", ".temp 27", ".option gmin=1e-15"]
    for copy, (gate, drain, bulk) in copies.items():
        lines += [
            f"vg_{copy} g_{copy} 0 dc {sign * (vgs + gate)} ac {1 if copy == 'acg' else 0}",
            f"vd_{copy} d_{copy} 0 dc {sign * (vds + drain)} ac {1 if copy == 'acd' else 0}",
            f"vs_{copy} s_{copy} 0 dc 0 ac {1 if copy == 'acs' else 0}",
            # VSB is bulk below source for an nfet and above it for a pfet.
            f"vb_{copy} b_{copy} 0 dc {-sign * (vsb + bulk)}",
            f"x{copy} d_{copy} g_{copy} s_{copy} b_{copy} {model} w=10 l={length} nf=2",
        ]
    lines += [
        f"vnoise_d d_noise 0 dc {sign * vds}",
        f"vnoise_g g_noise 0 dc {sign * vgs} ac 1",
        f"vnoise_b b_noise 0 dc {-sign * vsb}",
        "vsense d_noise d_inner dc 0",
        f"xnoise d_inner g_noise 0 b_noise {model} w=10 l={length} nf=2",
        "hsense n 0 vsense 1",
    ]
    currents = " ".join(f"i(vd_{copy})" for copy in copies)
    lines += [
        ".control", "set wr_singlescale", "op",
        f"wrdata op.txt {currents} @m.xbase.m{model}[vth]",
        "ac lin 1 1e6 1e6",
        "wrdata ac.txt imag(i(vg_acg)) imag(i(vg_acd)) imag(i(vd_acd)) imag(i(vg_acs))",
        "noise v(n) vnoise_g lin 2 1e6 10e6",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum inoise_spectrum",
        ".endc", ".end",
    ]
    outputs = [spice.Output("op.txt", 1), spice.Output("ac.txt", 1), spice.Output("noise.txt", 2)]
    return spice.Deck(f"direct_{name}", "\n".join(lines) + "\n", outputs, devices.spinit()), list(copies)


def direct(tmp_path, name, length, vgs, vds, vsb):
    deck, copies = direct_deck(name, length, vgs, vds, vsb)
    result = spice.run([deck], jobs=1, work=tmp_path / "direct")[deck.name]
    operating = result["op.txt"][0]
    current = {copy: abs(operating[1 + index]) for index, copy in enumerate(copies)}
    ac = result["ac.txt"][0]
    omega = 2 * math.pi * 1e6
    noise = result["noise.txt"]
    gm = (current["gp"] - current["gn"]) / (2 * STEP)
    values = {
        "id_w": current["base"] / 10,
        "gm_id": gm / current["base"],
        "gds_id": (current["dp"] - current["dn"]) / (2 * STEP) / current["base"],
        # gmb is taken with VSB falling, so that it is positive as the kit reports it
        "gmb_id": (current["bn"] - current["bp"]) / (2 * STEP) / current["base"],
        "vt": abs(operating[1 + len(copies)]),
        "cgg_w": abs(ac[1]) / omega / 10,
        "cgd_w": abs(ac[2]) / omega / 10,
        "cdb_w": (abs(ac[3]) - abs(ac[2])) / omega / 10,
        "cgs_w": abs(ac[4]) / omega / 10,
        "ft": gm / (2 * math.pi * abs(ac[1]) / omega),
        "sid_1mhz": noise[0, 1] ** 2 / 10, "sid_10mhz": noise[1, 1] ** 2 / 10,
        "svg_1mhz": noise[0, 2] ** 2 * 10, "svg_10mhz": noise[1, 2] ** 2 * 10,
    }
    return values


def test_committed_tables_name_their_command_and_kit():
    for name in devices.DEVICES:
        table = committed(name)
        assert table.meta["command"].startswith("crasize tables ")
        assert table.meta["kit"] == "sky130A"
        assert table.meta["ngspice"].startswith("ngspice-")
        assert table.corner == "tt" and table.temperature == 27
        assert list(table.axes["l"]) == [0.5]


@pytest.mark.parametrize("name, gm_id, vds, vsb", [
    ("nfet_01v8_lvt", 14.3, 0.4625, 0.1),
    ("pfet_01v8_lvt", 11.7, 0.3375, 0.1),
])
def test_lookup_off_the_grid_against_a_direct_simulation(tmp_path, name, gm_id, vds, vsb):
    table = committed(name)
    vgs = table.lookup("vgs", gm_id, 0.5, vds, vsb)
    assert round(vgs / 0.01) * 0.01 != pytest.approx(vgs, abs=1e-4)
    simulated = direct(tmp_path, name, 0.5, vgs, vds, vsb)

    tolerance = {"id_w": 0.03, "gm_id": 0.02, "gds_id": 0.03, "gmb_id": 0.03, "vt": 0.01, "cgg_w": 0.03,
                 "cgs_w": 0.03, "cgd_w": 0.03, "cdb_w": 0.03, "ft": 0.03,
                 "sid_1mhz": 0.05, "sid_10mhz": 0.05, "svg_1mhz": 0.05, "svg_10mhz": 0.05}
    misses = []
    for quantity, allowed in tolerance.items():
        looked_up = table.lookup(quantity, gm_id, 0.5, vds, vsb)
        if abs(looked_up / simulated[quantity] - 1) > allowed:
            misses.append(f"{quantity}: table {looked_up:.4g}, simulation {simulated[quantity]:.4g}")
    assert not misses, "; ".join(misses)


def test_lengths_are_interpolated_against_a_direct_simulation(tmp_path):
    written = devices.build(["nfet_01v8_lvt"], ["tt"], [27], out=tmp_path / "tables", jobs=2,
                            lengths=[0.5, 0.75], work=tmp_path / "work", command="test")
    table = devices.Table.load(written[0])
    assert list(table.axes["l"]) == [0.5, 0.75]
    vgs = table.lookup("vgs", 12.0, 0.6, 0.6, 0.0)
    simulated = direct(tmp_path, "nfet_01v8_lvt", 0.6, vgs, 0.6, 0.0)
    # A power of L between the two lengths gives ID/W 1.1% low here, and a straight line gave it 1.6% high.
    assert table.lookup("id_w", 12.0, 0.6, 0.6, 0.0) == pytest.approx(simulated["id_w"], rel=0.04)
    assert simulated["gm_id"] == pytest.approx(12.0, rel=0.03)
    assert table.lookup("cgg_w", 12.0, 0.6, 0.6, 0.0) == pytest.approx(simulated["cgg_w"], rel=0.02)


def test_a_length_between_the_grid_lengths_against_a_direct_simulation(tmp_path):
    written = devices.build(["pfet_01v8_lvt"], ["tt"], [27], out=tmp_path / "tables", jobs=2,
                            lengths=[1.0, 1.5], work=tmp_path / "work", command="test")
    table = devices.Table.load(written[0])
    vgs = table.lookup("vgs", 12.0, 1.25, 0.6, 0.0)
    simulated = direct(tmp_path, "pfet_01v8_lvt", 1.25, vgs, 0.6, 0.0)
    assert simulated["gm_id"] == pytest.approx(12.0, rel=0.02)
    # A straight line in L between 1 and 1.5 um overstates ID/W here by 7% and gds/ID by 6%.
    for quantity, allowed in {"id_w": 0.02, "gds_id": 0.03, "cgg_w": 0.02}.items():
        assert table.lookup(quantity, 12.0, 1.25, 0.6, 0.0) == pytest.approx(simulated[quantity], rel=allowed), quantity


@pytest.mark.parametrize("name", sorted(devices.DEVICES))
def test_weak_inversion_meets_the_hand_limit(name):
    table = committed(name)
    drain = int(np.argmin(np.abs(table.axes["vds"] - 0.6)))
    ratio = table.data["gm_id"][0, 0, drain]
    density = table.data["id_w"][0, 0, drain]
    # 0.15 V lies some 0.3 V below threshold for both devices at 27 C.
    point = int(np.argmin(np.abs(table.axes["vgs"] - 0.15)))
    assert ratio[point] > 0.9 * np.nanmax(ratio)

    # n from the slope of log ID against VGS, 10 mV either side
    slope = (math.log(density[point + 1]) - math.log(density[point - 1])) / (2 * 0.01)
    thermal = BOLTZMANN * (27 + 273.15) / CHARGE
    n = 1 / (slope * thermal)
    assert 1.05 < n < 1.6
    assert ratio[point] == pytest.approx(1 / (n * thermal), rel=0.03)


@pytest.mark.parametrize("name", sorted(devices.DEVICES))
def test_threshold_rises_with_reverse_bulk_bias(name):
    table = committed(name)
    assert table.lookup("vt", 10, 0.5, 0.6, 0.4) > table.lookup("vt", 10, 0.5, 0.6, 0.0) + 0.02


# Lookups on a made-up table, where the right answer is known exactly

def synthetic(lengths=(0.5, 0.75), peak_at=0):
    vgs = np.round(np.arange(11) * 0.1, 4)
    vds = np.array([0.2, 0.4, 0.6, 0.8])
    vsb = np.array([0.0, 0.4])
    shape = (len(lengths), len(vsb), len(vds), len(vgs))
    noise_shape = (len(lengths), len(vsb), 2, 5)
    step = np.arange(len(vgs)) - peak_at
    # gm/ID falls by 1/V each 0.1 V above the peak and rises to it from below.
    ratio = 20.0 - np.abs(step)
    density = np.exp(step.astype(float))
    arrays = {}
    for name in devices.QUANTITIES:
        arrays[name] = np.zeros(shape) + 1.0
    arrays["gm_id"] = np.broadcast_to(ratio, shape).copy()
    length_axis = np.array(lengths)[:, None, None, None]
    drain_axis = vds[None, None, :, None]
    # The current density goes as 1/L and Cgg/W as L, as powers of L that the lookup follows exactly.
    arrays["id_w"] = np.broadcast_to(density * 0.5 / length_axis, shape).copy()
    arrays["cgg_w"] = np.broadcast_to(length_axis * (1 + drain_axis) * 1e-15, shape).copy()
    for name in devices.NOISE_QUANTITIES:
        arrays[name] = np.full(noise_shape, 1e-18)
    arrays.update({"l": np.array(lengths), "vsb": vsb, "vds": vds, "vgs": vgs,
                   "noise_vds": vds[1::2], "noise_vgs": vgs[1::2],
                   "device": np.array("nfet_01v8_lvt"), "kit": np.array("sky130A"), "corner": np.array("tt"),
                   "temperature": np.array(27.0), "kelvin": np.array(300.15), "ngspice": np.array("ngspice-45"),
                   "width_um": np.array(10.0), "fingers": np.array(2), "command": np.array("test")})
    return arrays


def test_lookup_is_a_power_of_length_and_linear_in_drain_voltage():
    table = devices.Table(synthetic())
    assert table.lookup("cgg_w", 15.0, 0.65, 0.5) == pytest.approx(0.65 * (1 + 0.5) * 1e-15, rel=1e-9)
    assert table.lookup("id_w", 15.0, 0.65, 0.5) == pytest.approx(math.exp(5) * 0.5 / 0.65, rel=1e-9)
    assert table.at_bias("id_w", 0.25, 0.6, 0.4) == pytest.approx(math.exp(2.5) * 0.5 / 0.6, rel=1e-9)
    assert table.at_bias("cgg_w", 0.25, 0.6, 0.4) == pytest.approx(0.6 * 1.4e-15, rel=1e-9)


def test_a_quantity_that_is_not_positive_at_a_length_is_linear_in_log_length():
    arrays = synthetic()
    arrays["gmb_id"][0], arrays["gmb_id"][1] = -1.0, 1.0
    table = devices.Table(arrays)
    assert table.at_bias("gmb_id", 0.3, math.sqrt(0.5 * 0.75), 0.4) == pytest.approx(0.0, abs=1e-12)
    assert table.lookup("gmb_id", 15.0, 0.5 * 1.5 ** 0.25, 0.4) == pytest.approx(-0.5, rel=1e-9)


def test_a_lookup_at_a_length_of_the_table_reads_that_length_alone():
    arrays = synthetic()
    arrays["cgg_w"][1] = np.nan
    table = devices.Table(arrays)
    assert table.lookup("cgg_w", 15.0, 0.5, 0.4) == pytest.approx(0.5 * 1.4e-15, rel=1e-9)
    with pytest.raises(devices.TableError, match="no valid value"):
        table.at_bias("cgg_w", 0.3, 0.5000001, 0.4)


def test_lookup_is_log_linear_in_current_density():
    table = devices.Table(synthetic(lengths=(0.5,)))
    # Halfway between gm/ID of 15 and 14 lies halfway between log densities e^5 and e^6.
    assert table.lookup("id_w", 14.5, 0.5, 0.4) == pytest.approx(math.exp(5.5), rel=1e-9)
    assert table.lookup("vgs", 14.5, 0.5, 0.4) == pytest.approx(0.55, rel=1e-9)


@pytest.mark.parametrize("peak_at", [2, 6])
def test_lookup_follows_gm_id_down_from_its_peak(peak_at):
    table = devices.Table(synthetic(peak_at=peak_at))
    # gm/ID of 18.5 is met on both sides of the peak, and the lookup takes the side above it.
    assert table.lookup("vgs", 18.5, 0.5, 0.4) == pytest.approx(0.1 * peak_at + 0.15, rel=1e-9)


@pytest.mark.parametrize("gm_id, l, vds, vsb, message", [
    (20.001, 0.5, 0.4, 0.0, "gm/ID is outside"),
    (20.0 - 10.001, 0.5, 0.4, 0.0, "gm/ID is outside"),
    (15.0, 0.499, 0.4, 0.0, "L is outside"),
    (15.0, 0.751, 0.4, 0.0, "L is outside"),
    (15.0, 0.5, 0.199, 0.0, "VDS is outside"),
    (15.0, 0.5, 0.801, 0.0, "VDS is outside"),
    (15.0, 0.5, 0.4, 0.401, "VSB is outside"),
    (15.0, 0.5, 0.4, -0.001, "VSB is outside"),
    (float("nan"), 0.5, 0.4, 0.0, "gm/ID is outside"),
])
def test_lookup_just_past_each_limit_fails(gm_id, l, vds, vsb, message):
    table = devices.Table(synthetic())
    with pytest.raises(devices.TableError, match=message):
        table.lookup("id_w", gm_id, l, vds, vsb)


def test_lookup_at_each_limit_passes():
    table = devices.Table(synthetic())
    assert table.lookup("id_w", 20.0, 0.75, 0.8, 0.4) == pytest.approx(0.5 / 0.75)
    assert table.lookup("id_w", 10.0, 0.5, 0.2, 0.0) == pytest.approx(math.exp(10))


def test_noise_lookup_keeps_to_the_noise_grid():
    table = devices.Table(synthetic())
    assert table.lookup("svg_10mhz", 15.0, 0.5, 0.5) == pytest.approx(1e-18)
    with pytest.raises(devices.TableError, match="VDS is outside the table, 0.4 to 0.8"):
        table.lookup("svg_10mhz", 15.0, 0.5, 0.3)


def test_an_unknown_quantity_fails():
    with pytest.raises(devices.TableError, match="no quantity 'gain'"):
        devices.Table(synthetic()).lookup("gain", 15.0, 0.5, 0.4)


@pytest.mark.parametrize("change, message", [
    (lambda arrays: arrays.pop("ft"), "no ft"),
    (lambda arrays: arrays.update(id_w=arrays["id_w"][:, :, :, :5]), "shape"),
    (lambda arrays: arrays.update(vds=arrays["vds"][::-1]), "not an increasing list"),
    (lambda arrays: arrays.update(noise_vgs=arrays["noise_vgs"] + 0.05), "not on the sweep's grid"),
])
def test_a_garbled_table_fails(change, message):
    arrays = synthetic()
    change(arrays)
    with pytest.raises(devices.TableError, match=message):
        devices.Table(arrays)


# Bad input to the table build

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(devices.TableError, match="no such table"):
        devices.Table.load(tmp_path / "nfet_01v8_lvt_tt_27.npz")


def test_a_truncated_table_fails(tmp_path):
    data = (CASES / "nfet_01v8_lvt_tt_27.npz").read_bytes()
    path = tmp_path / "nfet_01v8_lvt_tt_27.npz"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(devices.TableError, match=f"{path}: not a readable table"):
        devices.Table.load(path)


def test_a_table_that_is_not_an_archive_fails(tmp_path):
    path = tmp_path / "nfet_01v8_lvt_tt_27.npz"
    path.write_text("ID/W\n1e-6\n")
    with pytest.raises(devices.TableError, match="not a readable table"):
        devices.Table.load(path)


# Tables refused on loading, on lookup and for plotting, from tests/cases/tables/refused.toml

REFUSED = tomllib.loads((CASES / "refused.toml").read_text())


def case_table(folder, entry, base="nfet_01v8_lvt_tt_27.npz"):
    arrays = arrays_of(CASES / base)
    for key, value in entry.get("set", {}).items():
        arrays[key] = np.array(value)
    if "lengths" in entry:
        arrays["l"] = np.array(entry["lengths"], dtype=float)
        for name in (*devices.QUANTITIES, *devices.NOISE_QUANTITIES):
            arrays[name] = np.repeat(arrays[name], len(entry["lengths"]), axis=0)
    if "nan" in entry:
        arrays[entry["nan"]] = np.full_like(arrays[entry["nan"]], np.nan)
    path = Path(folder) / entry.get("name", base)
    devices.write_table(path, arrays)
    return path


@pytest.mark.parametrize("entry", REFUSED["load"], ids=[entry["case"] for entry in REFUSED["load"]])
def test_a_table_that_is_not_the_sweep_its_name_says_is_refused(tmp_path, entry):
    path = case_table(tmp_path, entry)
    with pytest.raises(devices.TableError, match=entry["refused"]):
        devices.Table.load(path)


def test_the_model_refuses_the_nfet_table_under_the_pfet_name(tmp_path):
    case_table(tmp_path, {})
    case_table(tmp_path, REFUSED["load"][0])
    with pytest.raises(devices.TableError, match="not what its name says"):
        model.load_tables(tmp_path, model.point("tt", 27))


@pytest.mark.parametrize("entry", REFUSED["lookup"], ids=[entry["case"] for entry in REFUSED["lookup"]])
def test_a_table_is_not_read_across_a_length_that_it_lacks(tmp_path, entry):
    table = devices.Table.load(case_table(tmp_path, entry))
    at = entry["at"]
    with pytest.raises(devices.TableError, match=entry["refused"]):
        table.lookup("id_w", at["gm_id"], at["l"], at["vds"], at["vsb"])
    with pytest.raises(devices.TableError, match=entry["refused"]):
        table.at_bias("id_w", 0.6, at["l"], at["vds"], at["vsb"])


def test_a_part_of_the_length_axis_reads_as_the_full_table_at_its_lengths(tmp_path):
    whole = committed("nfet_01v8_lvt")
    part = devices.Table.load(case_table(tmp_path, REFUSED["lookup"][0]))
    for length in (0.15, 4.0):
        for quantity in ("id_w", "gds_id", "cgg_w", "sid_10mhz"):
            assert part.lookup(quantity, 12.0, length, 0.6) == whole.lookup(quantity, 12.0, 0.5, 0.6)
            assert part.at_bias(quantity, 0.6, length, 0.6) == whole.at_bias(quantity, 0.6, 0.5, 0.6)


def plot_folder(folder, change=None):
    for name in devices.DEVICES:
        for temperature in devices.TEMPERATURES:
            arrays = arrays_of(CASES / f"{name}_tt_27.npz")
            arrays["temperature"] = np.array(float(temperature))
            arrays["kelvin"] = np.array(temperature + 273.15)
            if change and name == "nfet_01v8_lvt" and temperature == 27:
                change(arrays)
            devices.write_table(folder / devices.table_name(name, "tt", temperature), arrays)
    return folder


@pytest.mark.parametrize("entry", REFUSED["plot"], ids=[entry["case"] for entry in REFUSED["plot"]])
def test_a_table_that_would_leave_a_panel_empty_is_not_plotted(tmp_path, capsys, entry):
    def change(arrays):
        arrays[entry["nan"]] = np.full_like(arrays[entry["nan"]], np.nan)

    tables = plot_folder(tmp_path / "tables", change)
    assert cli.main(["plot", "tables", "--tables", str(tables), "--out", str(tmp_path / "plots")]) == 1
    error = capsys.readouterr().err
    assert f"{tables / 'nfet_01v8_lvt_tt_27.npz'}: at L = 0.5 um" in error
    assert re.search(entry["refused"], error)
    assert_nothing_written(tmp_path / "plots")


def test_a_curve_of_one_point_is_plotted(tmp_path):
    def change(arrays):
        keep = arrays["gm_id"][0, 0, 24, 60]
        arrays["gm_id"] = np.full_like(arrays["gm_id"], np.nan)
        arrays["gm_id"][0, 0, 24, 60] = keep

    tables = plot_folder(tmp_path / "tables", change)
    assert cli.main(["plot", "tables", "--tables", str(tables), "--out", str(tmp_path / "plots")]) == 0
    assert len(list((tmp_path / "plots").iterdir())) == 6


def test_a_curve_whose_quantities_are_never_finite_together_is_not_plotted(tmp_path, capsys):
    def change(arrays):
        arrays["ft"][0, 0, 24, ::2] = np.nan
        arrays["gm_id"][0, 0, 24, 1::2] = np.nan

    tables = plot_folder(tmp_path / "tables", change)
    assert cli.main(["plot", "tables", "--tables", str(tables), "--out", str(tmp_path / "plots")]) == 1
    assert "no bias point has ID/W, gm/ID, gds/ID and fT all to plot" in capsys.readouterr().err


def assert_nothing_written(folder):
    assert not folder.exists() or not any(folder.iterdir())


@pytest.mark.parametrize("arguments, message", [
    ({"kit": "nokit"}, "no kit 'nokit'"),
    ({"device_names": ["pfet_01v8_hvt"]}, "unknown device 'pfet_01v8_hvt'"),
    ({"device_names": ["pfet_01v8_lvt"], "lengths": [0.25]}, "L = 0.25 um is outside"),
    ({"device_names": ["pfet_01v8_lvt"], "lengths": [0.349]}, "L = 0.349 um is outside"),
    ({"device_names": ["nfet_01v8_lvt"], "lengths": [0.149]}, "L = 0.149 um is outside"),
    ({"device_names": ["nfet_01v8_lvt"], "lengths": [4.01]}, "L = 4.01 um is outside"),
    ({"corners": ["slow"]}, "unknown corner 'slow'"),
    ({"temperatures": [27.5]}, "whole degrees"),
    ({"temperatures": [151]}, "outside -55 to 150 C"),
])
def test_bad_input_fails_before_anything_runs(tmp_path, arguments, message):
    options = {"device_names": ["nfet_01v8_lvt"], "corners": ["tt"], "temperatures": [27], "lengths": [0.5]}
    options.update(arguments)
    with pytest.raises(devices.TableError, match=message):
        devices.build(**options, out=tmp_path / "tables", work=tmp_path / "work")
    assert_nothing_written(tmp_path / "tables")
    assert_nothing_written(tmp_path / "work")


def test_a_missing_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(devices.TableError, match="PDK_ROOT is not set"):
        devices.build(["nfet_01v8_lvt"], ["tt"], [27], out=tmp_path / "tables", work=tmp_path / "work")


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: unknown subckt: xm0'\nexit 1\n", "ngspice exited 1"),
    ("for file in $(sed -n 's/^wrdata \\([^ ]*\\).*/\\1/p' deck.sp); do printf 'v-sweep 0.01\\n0 x1e-3\\n' > $file; done\n",
     "not the deck's vectors|not numbers|rows"),
    ("exit 0\n", "not written"),
])
def test_a_failed_or_garbled_run_writes_no_table(tmp_path, fake_ngspice, body, message):
    fake_ngspice(body)
    with pytest.raises(spice.SpiceError, match=f"deck nfet_01v8_lvt_tt_27: .*({message})"):
        devices.build(["nfet_01v8_lvt"], ["tt"], [27], out=tmp_path / "tables", work=tmp_path / "work", lengths=[0.5])
    assert_nothing_written(tmp_path / "tables")


def test_a_deck_whose_sweep_differs_from_the_grid_fails(tmp_path):
    chosen = devices.DEVICES["nfet_01v8_lvt"]
    deck = devices.sweep_deck(chosen, "tt", 27, (0.5,))
    result = {output.file: np.zeros((output.rows, 1 + len(devices.PARAMETERS)) if output.header else (output.rows, 3))
              for output in deck.outputs}
    with pytest.raises(devices.TableError, match="does not sweep VGS"):
        devices.assemble(chosen, "tt", 27, (0.5,), result, {})


def test_the_command_line_reports_bad_input(tmp_path, capsys):
    assert cli.main(["tables", "--kit", "nokit", "--device", "nfet_01v8_lvt", "--corner", "tt", "--temp", "27",
                     "--out", str(tmp_path / "tables")]) == 1
    assert "no kit 'nokit'" in capsys.readouterr().err
    assert_nothing_written(tmp_path / "tables")


def test_plots_are_drawn_for_each_device_and_figure(tmp_path):
    tables = tmp_path / "tables"
    tables.mkdir()
    for name in devices.DEVICES:
        arrays = arrays_of(CASES / f"{name}_tt_27.npz")
        for temperature in devices.TEMPERATURES:
            arrays["temperature"] = np.array(float(temperature))
            arrays["kelvin"] = np.array(temperature + 273.15)
            devices.write_table(tables / devices.table_name(name, "tt", temperature), arrays)
    cli.main(["plot", "tables", "--tables", str(tables), "--out", str(tmp_path / "plots")])
    drawn = sorted(path.name for path in (tmp_path / "plots").iterdir())
    assert len(drawn) == 6
    assert all((tmp_path / "plots" / name).stat().st_size > 10000 for name in drawn)


def test_a_table_under_another_name_is_not_plotted(tmp_path, capsys):
    tables = tmp_path / "tables"
    for name in devices.DEVICES:
        for temperature in devices.TEMPERATURES:
            devices.write_table(tables / devices.table_name(name, "tt", temperature),
                                arrays_of(CASES / f"{name}_tt_27.npz"))
    assert cli.main(["plot", "tables", "--tables", str(tables), "--out", str(tmp_path / "plots")]) == 1
    assert "not what its name says" in capsys.readouterr().err


def test_plots_without_tables_fail(tmp_path, capsys):
    assert cli.main(["plot", "tables", "--tables", str(tmp_path), "--out", str(tmp_path / "plots")]) == 1
    assert "no such table" in capsys.readouterr().err


def test_a_table_is_renamed_into_place_only_when_whole(tmp_path, monkeypatch):
    def broken(file, **arrays):
        file.write(b"PK")
        raise OSError("disk full")

    monkeypatch.setattr(np, "savez_compressed", broken)
    with pytest.raises(OSError):
        devices.write_table(tmp_path / "table.npz", synthetic())
    assert list(tmp_path.iterdir()) == []


# Lookups by bias

def test_a_bias_lookup_is_log_linear_in_density_and_linear_elsewhere():
    table = devices.Table(synthetic())
    assert table.at_bias("id_w", 0.25, 0.5, 0.4) == pytest.approx(math.exp(2.5), rel=1e-9)
    assert table.at_bias("gm_id", 0.25, 0.5, 0.4) == pytest.approx(17.5, rel=1e-9)
    assert table.at_bias("cgg_w", 0.3, 0.75, 0.5) == pytest.approx(0.75 * (1 + 0.5) * 1e-15, rel=1e-9)


def test_a_gate_voltage_is_found_for_a_current_density():
    table = devices.Table(synthetic())
    assert table.gate_voltage(math.exp(2.5), 0.5, 0.4) == pytest.approx(0.25, abs=1e-9)
    # A diode's drain follows its gate, so the density is taken along the drain axis as well.
    assert table.gate_voltage(math.exp(4.5), 0.5, 0.0, diode=True) == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("vgs, l, vds, vsb, message", [
    (1.001, 0.5, 0.4, 0.0, "VGS is outside"),
    (-0.001, 0.5, 0.4, 0.0, "VGS is outside"),
    (0.5, 0.499, 0.4, 0.0, "L is outside"),
    (0.5, 0.751, 0.4, 0.0, "L is outside"),
    (0.5, 0.5, 0.199, 0.0, "VDS is outside"),
    (0.5, 0.5, 0.801, 0.0, "VDS is outside"),
    (0.5, 0.5, 0.4, 0.401, "VSB is outside"),
    (float("nan"), 0.5, 0.4, 0.0, "VGS is outside"),
])
def test_a_bias_lookup_just_past_each_limit_fails(vgs, l, vds, vsb, message):
    with pytest.raises(devices.TableError, match=message):
        devices.Table(synthetic()).at_bias("id_w", vgs, l, vds, vsb)


@pytest.mark.parametrize("density, diode", [
    (math.exp(10) * 1.001, False), (math.exp(0) * 0.999, False), (math.exp(8) * 1.001, True), (math.exp(2) * 0.999, True),
    (0.0, False), (float("nan"), False),
])
def test_a_density_outside_the_table_has_no_gate_voltage(density, diode):
    with pytest.raises(devices.TableError, match="outside the table|must be positive"):
        devices.Table(synthetic()).gate_voltage(density, 0.5, 0.4, diode=diode)


def test_a_bias_lookup_next_to_a_point_without_current_fails():
    arrays = synthetic()
    arrays["id_w"][0, 0, 1, 3] = 0.0
    with pytest.raises(devices.TableError, match="no valid value"):
        devices.Table(arrays).at_bias("id_w", 0.35, 0.5, 0.4)


@pytest.mark.parametrize("name, vgs, vds, vsb", [
    ("nfet_01v8_lvt", 0.4537, 0.4625, 0.1),
    ("pfet_01v8_lvt", 0.5263, 0.3375, 0.1),
])
def test_a_bias_lookup_off_the_grid_against_a_direct_simulation(tmp_path, name, vgs, vds, vsb):
    table = committed(name)
    simulated = direct(tmp_path, name, 0.5, vgs, vds, vsb)
    for quantity, allowed in {"id_w": 0.03, "gm_id": 0.02, "gds_id": 0.03, "cgg_w": 0.03, "sid_1mhz": 0.05}.items():
        assert table.at_bias(quantity, vgs, 0.5, vds, vsb) == pytest.approx(simulated[quantity], rel=allowed), quantity
    assert table.gate_voltage(simulated["id_w"], 0.5, vds, vsb) == pytest.approx(vgs, abs=2e-3)


# The kit's settings and corners

def test_decks_run_under_the_kit_own_settings():
    assert any(line.startswith("set ngbehavior") for line in devices.spinit())
    deck = devices.sweep_deck(devices.device("nfet_01v8_lvt"), "tt", 27, (0.5,))
    assert deck.init == devices.spinit()


def test_a_kit_without_ngspice_settings_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(devices.TableError, match="no ngspice settings of kit 'nokit'"):
        devices.spinit("nokit")


def test_passive_corners_swap_only_the_parameter_files():
    typical = devices.models("ss")
    assert typical == [f"{devices.library()} ss".join([".lib ", ""])]
    high = "\n".join(devices.models("ss", "high", "high"))
    assert "parameters_fet_ss.spice" in high and "parameters_res_high.spice" in high
    assert "parameters_cap_high.spice" in high and "res_high__cap_high.spice" in high


@pytest.mark.parametrize("process, res, cap, message", [
    ("nokit", "typical", "typical", "unknown corner 'nokit'"),
    ("tt", "highest", "typical", "res corner 'highest'"),
    ("tt", "typical", "", "cap corner ''"),
])
def test_an_unknown_corner_has_no_models(process, res, cap, message):
    with pytest.raises(devices.TableError, match=message):
        devices.models(process, res, cap)
