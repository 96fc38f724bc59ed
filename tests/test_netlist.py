import tomllib
from pathlib import Path

import pytest

from crasize.lna import netlist

BAD_ENTRIES = tomllib.loads((Path(__file__).parent / "cases" / "sizes_bad_entries.toml").read_text())

TEMPLATE = "* test\n.subckt lna a b\nx1 a b sky130_fd_pr__nfet_01v8_lvt w=${m1_w} l=${m1_l} nf=${m1_nf}\n.ends lna\n"


def write_case(tmp_path, sizes, template=TEMPLATE):
    (tmp_path / "sizes.toml").write_text(sizes)
    (tmp_path / "lna.spice.in").write_text(template)
    return tmp_path / "sizes.toml", tmp_path / "lna.spice.in", tmp_path / "out" / "lna.spice"


def test_sizes_fill_the_template(tmp_path):
    sizes, template, out = write_case(tmp_path, "[m1]\nw = 10.0\nl = 0.5\nnf = 2\n")
    netlist.write(sizes, template, out)
    assert "x1 a b sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2" in out.read_text()


def test_committed_sizes_fill_the_committed_template():
    text = netlist.write()
    assert ".subckt lna vdd vss in out fb vtune ibias" in text
    assert "$" not in text


def test_missing_size_fails(tmp_path):
    sizes, template, out = write_case(tmp_path, "[m1]\nw = 10.0\nl = 0.5\n")
    with pytest.raises(netlist.SizesError, match="m1_nf"):
        netlist.write(sizes, template, out)
    assert not out.exists()


def test_unused_size_fails(tmp_path):
    sizes, template, out = write_case(tmp_path, "[m1]\nw = 10.0\nl = 0.5\nnf = 2\n[m9]\nw = 1.0\n")
    with pytest.raises(netlist.SizesError, match=r"sizes no netlist line uses: \[m9\]"):
        netlist.write(sizes, template, out)


@pytest.mark.parametrize("case", sorted(BAD_ENTRIES))
def test_a_bad_entry_is_named(tmp_path, case):
    sizes, template, out = write_case(tmp_path, BAD_ENTRIES[case]["sizes"])
    with pytest.raises(netlist.SizesError) as raised:
        netlist.write(sizes, template, out)
    assert str(raised.value) == f"{sizes}: {BAD_ENTRIES[case]['error']}"
    assert not out.exists()


@pytest.mark.parametrize("value", ["0", "-1.0", '"ten"', "true"])
def test_bad_size_fails(tmp_path, value):
    sizes, template, out = write_case(tmp_path, f"[m1]\nw = {value}\nl = 0.5\nnf = 2\n")
    with pytest.raises(netlist.SizesError, match="m1.w"):
        netlist.write(sizes, template, out)


def test_garbled_sizes_fail(tmp_path):
    sizes, template, out = write_case(tmp_path, "[m1\nw = 10.0\n")
    with pytest.raises(netlist.SizesError):
        netlist.write(sizes, template, out)


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(netlist.SizesError, match="cannot read"):
        netlist.write(tmp_path / "none.toml", tmp_path / "lna.spice.in")


def test_bad_resistor_width_fails(tmp_path):
    template = "x1 a b b sky130_fd_pr__res_high_po_${r1_wname} l=${r1_l}\n"
    sizes, template_path, out = write_case(tmp_path, '[r1]\nwname = "wide"\nl = 5.0\n', template)
    with pytest.raises(netlist.SizesError, match="wname"):
        netlist.write(sizes, template_path, out)


def test_segmented_resistor_is_a_chain(tmp_path):
    template = "xr1 a b vss sky130_fd_pr__res_high_po_${r1_wname} l=${r1_l}\n"
    sizes, template_path, out = write_case(tmp_path, '[r1]\nwname = "0p69"\nl = 12.0\nsegments = 3\n', template)
    lines = netlist.write(sizes, template_path, out).splitlines()
    assert lines[:3] == [
        "xr1_1 a r1_1 vss sky130_fd_pr__res_high_po_0p69 l=4",
        "xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po_0p69 l=4",
        "xr1_3 r1_2 b vss sky130_fd_pr__res_high_po_0p69 l=4",
    ]


def test_fractional_segment_count_fails(tmp_path):
    template = "xr1 a b vss sky130_fd_pr__res_high_po_${r1_wname} l=${r1_l}\n"
    sizes, template_path, out = write_case(tmp_path, '[r1]\nwname = "0p69"\nl = 12.0\nsegments = 2.5\n', template)
    with pytest.raises(netlist.SizesError, match="whole number"):
        netlist.write(sizes, template_path, out)
