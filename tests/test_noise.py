import json
import math
from pathlib import Path

import numpy as np
import pytest

from crasize import cli
from crasize.lna import model, noise

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "noise_standin.spice"
STANDIN_SCHEMATIC = CASES / "noise_standin_schematic.spice"
MAPPING = CASES / "noise_mapping_extracted.spice"
MAPPING_SCHEMATIC = CASES / "noise_mapping_schematic.spice"

# The stand-in's resistor from in to vss, its stage gain and its wire to out
RESISTOR_OHM = 1e3
GAIN = 2.0
WIRE_OHM = 1e3
BOLTZMANN = 1.380649e-23


def run(tmp_path, monkeypatch, *extra, netlist=STANDIN, schematic=STANDIN_SCHEMATIC):
    monkeypatch.chdir(tmp_path)
    return cli.main(["noise", "lna", "--corner", "tt", "--temp", "27", "--netlist", str(netlist),
                     "--schematic", str(schematic), *extra])


# The stand-in against hand values

def hand_powers(frequency, at):
    """4kTR of each resistor over the squared gain from the antenna, with the antenna's own impedance."""
    omega = 2 * math.pi * frequency
    antenna = at.params["rant"] + 1j * omega * at.params["lant"] + 1 / (1j * omega * at.params["cant"])
    four_kt = 4 * BOLTZMANN * at.kelvin
    # The resistor's noise reaches in through the antenna's divider, and the wire's sits after the stage.
    resistor = four_kt * abs(antenna) ** 2 / RESISTOR_OHM
    wire = four_kt * WIRE_OHM * abs(antenna + RESISTOR_OHM) ** 2 / (GAIN * RESISTOR_OHM) ** 2
    return resistor, wire


def test_stand_in_contributions_are_the_hand_values_at_the_antenna(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, "--json", "noise.json") == 0
    found = json.loads((tmp_path / "noise.json").read_text())
    at = model.point("tt", 27)
    for spot, frequency in enumerate((1e6, 10e6)):
        resistor, wire = hand_powers(frequency, at)
        total = resistor + wire
        assert found["groups"]["Rz"]["nv"][spot] == pytest.approx(math.sqrt(resistor) * 1e9, rel=2e-3)
        assert found["groups"]["wiring"]["nv"][spot] == pytest.approx(math.sqrt(wire) * 1e9, rel=2e-3)
        assert found["nets"]["out"]["nv"][spot] == pytest.approx(math.sqrt(wire) * 1e9, rel=2e-3)
        assert found["groups"]["Rz"]["share"][spot] == pytest.approx(resistor / total, rel=2e-3)
        assert found["input_noise_nv"][spot] == pytest.approx(math.sqrt(total) * 1e9, rel=2e-3)
        assert found["groups"]["second stage Y side"]["nv"][spot] == 0
    assert list(found["nets"]) == ["out"]
    printed = capsys.readouterr().out
    assert "referred to the antenna" in printed and "wrote noise.json" in printed


# Faults of the run

def breakdown_file(header, *rows, end="\n"):
    lines = [header, *rows]
    return 'printf "' + "\\n".join(lines) + ("\\n" if end else "") + '" > breakdown.txt\n'


HEADER = "frequency onoise_spectrum inoise_spectrum onoise_r.xdut.rw0"


@pytest.mark.parametrize("body, fault", [
    ("exit 0\n", "breakdown.txt: not written"),
    (breakdown_file(HEADER, "1e6 2e-8 1e-8 2e-8", "1e7 2e-8 1e-8", end=""), "breakdown.txt: truncated"),
    (breakdown_file(HEADER, "1e6 2e-8 zz 2e-8", "1e7 2e-8 1e-8 2e-8"), "breakdown.txt: line 2 is not numbers"),
    (breakdown_file(HEADER, "1e6 2e-8 1e-8 2e-8"), "breakdown.txt: 1 rows, the deck writes 2"),
    (breakdown_file("frequency onoise_spectrum onoise_r.xdut.rw0", "1e6 2e-8 2e-8", "1e7 2e-8 2e-8"),
     "breakdown.txt: no inoise_spectrum"),
    (breakdown_file(HEADER, "1e6 2e-8 1e-8 2e-8", "1e7 nan 1e-8 2e-8"),
     "breakdown.txt: line 3 holds a value that is not finite"),
    (breakdown_file(HEADER, "1e6 2e-8 1e-8 2e-8", "2e7 2e-8 1e-8 2e-8"), "breakdown.txt: frequencies"),
    ('echo "Error: unknown subckt: lna"; exit 1\n', "ngspice exited 1: Error: unknown subckt"),
])
def test_a_run_that_cannot_be_read_fails(tmp_path, monkeypatch, capsys, fake_ngspice, body, fault):
    fake_ngspice(body)
    assert run(tmp_path, monkeypatch) == 1
    assert fault in capsys.readouterr().err


def test_a_readable_run_of_the_fake_passes(tmp_path, monkeypatch, capsys, fake_ngspice):
    fake_ngspice(breakdown_file(HEADER, "1e6 2e-8 1e-8 2e-8", "1e7 2e-8 1e-8 2e-8"))
    assert run(tmp_path, monkeypatch) == 0
    assert "out" in capsys.readouterr().out


def test_a_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch, netlist=tmp_path / "none.spice") == 1
    assert "none.spice: no netlist" in capsys.readouterr().err


def test_a_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run(tmp_path, monkeypatch) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


# Mapping to the schematic

def mapped(extracted=MAPPING, schematic=MAPPING_SCHEMATIC):
    return noise.assign(noise.read_cell(extracted), noise.read_cell(schematic), extracted.name)


def test_extracted_devices_map_by_model_nets_and_size():
    groups, wires = mapped()
    assert {name: groups[name] for name in ("x0", "x1")} == {"x0": "input pair", "x1": "input pair"}
    assert groups["x2"] == noise.DUMMIES
    assert [groups[name] for name in ("x3", "x4", "x5", "x6")] == ["bias mirrors"] * 4
    assert groups["x7"] == groups["x8"] == "capacitors"
    assert wires == {"rw0": "in", "rw1": "in", "rw2": "net_74_725_144_32 (xrt)"}
    assert groups["cw0"] == noise.WIRING


def changed(tmp_path, path, old, new):
    text = path.read_text()
    assert old in text
    out = tmp_path / path.name
    out.write_text(text.replace(old, new))
    return out


def test_the_length_breaks_a_tie_and_without_it_the_device_maps_to_two(tmp_path):
    schematic = changed(tmp_path, MAPPING_SCHEMATIC, "xrt_2 rt_1 vss vss sky130_fd_pr__res_high_po_0p35 l=9.08",
                        "xrt_2 rt_1 vss vss sky130_fd_pr__res_high_po_0p35 l=9.09")
    with pytest.raises(noise.NoiseError, match=r"x4 \(.* maps to 2 schematic instances, xrt, xrv"):
        mapped(schematic=schematic)


def test_a_device_on_nets_of_no_instance_fails(tmp_path):
    extracted = changed(tmp_path, STANDIN, "X2 ibias vss standin_diode",
                        "X2 ibias vss standin_diode\nX3 in fb standin_resistor r=1k")
    with pytest.raises(noise.NoiseError, match=r"x3 \(standin_resistor on in fb\) maps to no schematic instance"):
        mapped(extracted, STANDIN_SCHEMATIC)


def test_an_unmapped_device_fails_the_command(tmp_path, monkeypatch, capsys):
    extracted = changed(tmp_path, STANDIN, "X2 ibias vss standin_diode",
                        "X2 ibias vss standin_diode\nX3 in fb standin_resistor r=1k")
    assert run(tmp_path, monkeypatch, netlist=extracted) == 1
    assert "x3 (standin_resistor on in fb) maps to no schematic instance" in capsys.readouterr().err


def test_a_plain_resistor_between_two_nets_is_no_wire(tmp_path):
    extracted = changed(tmp_path, STANDIN, "Rw0 out__drive out 1k", "Rw0 out__drive out 1k\nRw1 in out 5")
    with pytest.raises(noise.NoiseError, match=r"rw1 \(r on in out\) maps to no schematic instance"):
        mapped(extracted, STANDIN_SCHEMATIC)


def test_a_dummy_of_no_instance_size_fails(tmp_path):
    extracted = changed(tmp_path, MAPPING, "as=0 ps=0 w=5 l=0.5", "as=0 ps=0 w=5 l=0.35")
    with pytest.raises(noise.NoiseError, match="dummy x2 .* has the size of no schematic instance"):
        mapped(extracted)


def test_an_instance_in_no_group_fails(tmp_path):
    schematic = changed(tmp_path, STANDIN_SCHEMATIC, "xrz in vss", "xrq in vss")
    with pytest.raises(noise.NoiseError, match="maps to xrq, which is in no group"):
        mapped(STANDIN, schematic)


def test_an_element_of_no_rule_fails(tmp_path):
    extracted = changed(tmp_path, STANDIN, "Rw0 out__drive out 1k", "Rw0 out__drive out 1k\ne1 out vss in vss 2")
    with pytest.raises(noise.NoiseError, match="e1: no rule maps a e element"):
        noise.read_cell(extracted)


def test_an_element_named_twice_fails(tmp_path):
    extracted = changed(tmp_path, STANDIN, "Rw0 out__drive out 1k", "Rw0 out__drive out 1k\nrw0 out out__x 2")
    with pytest.raises(noise.NoiseError, match="rw0 is named twice in lna"):
        noise.read_cell(extracted)


def test_a_netlist_without_the_cell_fails(tmp_path):
    extracted = changed(tmp_path, STANDIN, ".ends lna", "")
    with pytest.raises(noise.NoiseError, match="no complete subcircuit lna"):
        noise.read_cell(extracted)


# Generators and their sum

def columns(output, **generators):
    found = {"frequency": np.array([1e6, 1e7]), "onoise_spectrum": np.full(2, output),
             "inoise_spectrum": np.full(2, output / 4)}
    found.update({name: np.full(2, value) for name, value in generators.items()})
    return found


def test_parts_of_a_generator_are_not_counted_again():
    found = noise.generators({
        "onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8_lvt": np.array([3.0]),
        "onoise.m.xdut.x0.msky130_fd_pr__nfet_01v8_lvt.id": np.array([2.0]),
        "onoise_r.xdut.x4.x0.rbody": np.array([1.0]),
        "onoise_r.xdut.x4.x0.rbody_thermal": np.array([1.0]),
        "onoise_r.xdut.x4.x0.rhead": np.array([2.0]),
        "onoise_r.xdut.rw0": np.array([4.0]),
        "onoise_r.xdut.rw0_thermal": np.array([4.0]),
        "onoise_r.xdut.rw0_1overf": np.array([0.5]),
    })
    assert {name: float(power[0]) for name, power in found.items()} == {"x0": 9.0, "x4": 5.0, "rw0": 16.0}


def test_a_generator_outside_the_cell_fails():
    with pytest.raises(noise.NoiseError, match="onoise_r.rant is no generator inside the cell"):
        noise.generators({"onoise_r.rant": np.array([1.0])})


@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_groups_must_add_up_to_the_total_within_one_percent(ratio, passes):
    # Two wires of equal power, which together give ratio times the output noise power
    part = math.sqrt(ratio / 2)
    data = columns(1.0, **{"onoise_r.xdut.rw0": part, "onoise_r.xdut.rw1": part})
    groups, wires = {"rw0": noise.WIRING, "rw1": noise.WIRING}, {"rw0": "in", "rw1": "out"}
    if passes:
        inputs, by_group, by_net = noise.contributions(data, groups, wires)
        # Referred back by the squared gain of 4
        assert by_net["in"] == pytest.approx(np.full(2, ratio / 2 / 16))
        assert by_group[noise.WIRING] == pytest.approx(np.full(2, ratio / 16))
    else:
        with pytest.raises(noise.NoiseError, match="not within 1%"):
            noise.contributions(data, groups, wires)


def test_a_generator_of_no_element_fails():
    with pytest.raises(noise.NoiseError, match="a generator sits in rw7, which the netlist doesn't hold"):
        noise.contributions(columns(1.0, **{"onoise_r.xdut.rw7": 1.0}), {}, {})


# Ranking

@pytest.mark.parametrize("first, second", [(2.0, 1.0), (1.0, 2.0)])
def test_contributors_are_ranked_from_the_largest(first, second):
    powers = {"input pair": np.array([first, second]), "boost pair": np.array([second, first])}
    larger, smaller = ("input pair", "boost pair") if first > second else ("boost pair", "input pair")
    assert noise.ranked(powers) == [larger, smaller]
    assert noise.ranked(powers, spot=1) == [smaller, larger]

    result = noise.Breakdown(model.point("tt", 27), Path("lna.spice"), np.array([2.0, 2.0]), powers,
                             {"in": np.array([first, second]), "vss": np.array([second, first])})
    lines = noise.report(result).splitlines()
    assert lines.index(next(line for line in lines if line.startswith(larger))) < \
        lines.index(next(line for line in lines if line.startswith(smaller)))
    first_net = "in" if first > second else "vss"
    table = lines[lines.index(next(line for line in lines if line.startswith("wire resistors"))) + 1:]
    assert table[0].startswith(first_net)
