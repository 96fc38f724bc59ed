import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from crasize import cli, devices
from crasize.lna import netlist

SIZES = netlist.DESIGN / "sizes.toml"
TEMPLATE = netlist.DESIGN / "lna.spice.in"


def edited(text, device, key, value):
    """The sizes text with one value of one table replaced, or added where the table lacks it."""
    table = re.search(rf"^\[{device}\]\n(?:[a-z]+ = .*\n)*", text, re.MULTILINE)
    assert table, device
    body = table.group(0)
    line = re.compile(rf"^{key} = .*$", re.MULTILINE)
    body = line.sub(f"{key} = {value}", body) if line.search(body) else body + f"{key} = {value}\n"
    return text[:table.start()] + body + text[table.end():]


def sizes_with(tmp_path, *edits):
    text = SIZES.read_text()
    for device, key, value in edits:
        text = edited(text, device, key, value)
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


# Each size just past a limit, with the key and the limit that the refusal must name
REFUSED = [
    ("m6", "nf", "4.5", ["m6.nf = 4.5", "whole number"]),
    ("m6", "w", "nan", ["m6.w = nan", "finite positive number"]),
    ("m6", "l", "inf", ["m6.l = inf", "finite positive number"]),
    ("m1", "w", '"600"', ["m1.w = '600'", "finite positive number"]),
    ("mf", "w", "0.3", ["mf.w = 0.3 um", "below 0.42 um", "nfet_01v8_lvt"]),
    ("swn", "w", "0.419", ["swn.w = 0.419 um", "below 0.42 um"]),
    ("swn", "l", "0.149", ["swn.l = 0.149 um", "below 0.15 um", "nfet_01v8_lvt"]),
    ("swp", "l", "0.15", ["swp.l = 0.15 um", "below 0.35 um", "pfet_01v8_lvt"]),
    ("m1", "l", "0.3", ["m1.l = 0.3 um", "below 0.35 um", "pfet_01v8_lvt"]),
    ("swp", "l", "0.349", ["swp.l = 0.349 um", "below 0.35 um"]),
    ("mpp", "l", "40.0", ["mpp.l = 40 um", "below 20.2 um", "pfet_01v8_lvt"]),
    ("swn", "l", "20.2", ["swn.l = 20.2 um", "below 20.2 um", "nfet_01v8_lvt"]),
    ("mf", "w", "1010.0", ["mf.w = 1010 um", "below 1010 um"]),
    ("m6", "w", "1.6", ["m6.w = 1.6 um in 4 fingers of 0.4 um", "below 0.42 um", "finger width at L = 0.5 um"]),
    ("rz", "wname", '"9p99"', ["rz.wname = '9p99'", "0p35, 0p69, 1p41, 2p85, 5p73"]),
    ("rz", "wname", "0.69", ["rz.wname", "quoted high_po width"]),
    ("rc", "l", "0.99", ["rc.l = 0.99 um in 2 segments of 0.495 um", "below 0.5 um", "res_high_po_0p69"]),
    ("rz", "segments", "0", ["rz.segments = 0", "finite positive number"]),
    ("rz", "segments", "100000000", ["rz.l = 49.73 um in 100000000 segments", "below 0.5 um"]),
    ("rz", "segments", "2.5", ["rz.segments = 2.5", "whole number"]),
    ("cb", "w", "30.01", ["cb.w = 30.01 um", "above 30 um", "cap_mim_m3_1"]),
    ("cp", "l", "1.99", ["cp.l = 1.99 um", "below 2 um", "cap_mim_m3_1"]),
    ("cb", "m", "0", ["cb.m = 0", "finite positive number"]),
    ("cb", "m", "1.5", ["cb.m = 1.5", "whole number"]),
    ("mn0", "nf", "0.5", ["mn0.nf = 0.5", "whole number"]),
    ("mn0", "nf", "true", ["mn0.nf = True", "finite positive number"]),
]

# The same sizes on the near side of each limit
ACCEPTED = [
    ("swn", "w", "0.42"),
    ("swn", "l", "0.15"),
    ("swp", "l", "0.35"),
    ("mpp", "l", "20.19"),
    ("swn", "l", "20.19"),
    ("mf", "w", "1009.99"),
    ("m6", "w", "1.68"),
    ("rc", "l", "1.0"),
    ("cb", "w", "30.0"),
    ("cp", "l", "2.0"),
    ("cb", "m", "1"),
    ("mn0", "nf", "1"),
] + [("rz", "wname", f'"{width}"') for width in ("0p35", "0p69", "1p41", "2p85", "5p73")]


@pytest.mark.parametrize("device, key, value, words", REFUSED, ids=[f"{d}.{k}={v}" for d, k, v, _ in REFUSED])
def test_a_size_past_a_limit_is_refused_naming_file_key_and_limit(tmp_path, device, key, value, words):
    path = sizes_with(tmp_path, (device, key, value))
    out = tmp_path / "lna.spice"
    with pytest.raises(netlist.SizesError) as error:
        netlist.write(path, TEMPLATE, out)
    message = str(error.value)
    assert message.startswith(f"{path}: ")
    for word in words:
        assert word in message
    assert not out.exists()


@pytest.mark.parametrize("device, key, value", ACCEPTED, ids=[f"{d}.{k}={v}" for d, k, v in ACCEPTED])
def test_a_size_just_inside_a_limit_is_written(tmp_path, device, key, value):
    path = sizes_with(tmp_path, (device, key, value))
    text = netlist.write(path, TEMPLATE)
    assert "$" not in text


def test_a_whole_count_written_as_a_float_is_written_whole(tmp_path):
    path = sizes_with(tmp_path, ("m6", "nf", "4.0"))
    assert " out y vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4\n" in netlist.write(path, TEMPLATE)


def test_a_size_is_written_to_twelve_digits(tmp_path):
    path = sizes_with(tmp_path, ("mf", "l", "1.23456789"))
    assert " l=1.23456789 nf=1\n" in netlist.write(path, TEMPLATE)


# The kit's limits

def test_the_kit_gives_the_bins_of_the_issue():
    limits = netlist.limits()
    for model, shortest in (("sky130_fd_pr__nfet_01v8_lvt", 0.15), ("sky130_fd_pr__pfet_01v8_lvt", 0.35)):
        bins = limits.bins[model]
        assert min(bin.lmin for bin in bins) == shortest
        assert max(bin.lmax for bin in bins) == 20.2
        assert min(bin.wmin for bin in bins) == 0.42
        assert max(bin.wmax for bin in bins) == 1010
    assert limits.mim == {"wmin": 2, "wmax": 30, "lmin": 2, "lmax": 30}
    assert limits.high_po == {width: 0.5 for width in ("0p35", "0p69", "1p41", "2p85", "5p73")}


def test_every_corner_of_the_kit_loads_the_binned_models():
    library = Path(devices.library()).read_text()
    for corner in devices.CORNERS:
        section = re.search(rf"^\.lib {corner}\n(.*?)^\.endl", library, re.MULTILINE | re.DOTALL).group(1)
        assert f".include {netlist.FET_MODELS.relative_to('libs.tech/combined')}" in section, corner


# Sizes that ngspice can and can't bin, as (model, w, nf, l, binned). A multi-finger device is
# binned by its finger width, so 0.84 um in 4 fingers fails and 2000 um in 4 fingers runs.
BINNING = [
    ("nfet_01v8_lvt", 0.84, 4, 0.5, False),
    ("nfet_01v8_lvt", 2000, 4, 0.5, True),
    ("nfet_01v8_lvt", 0.42, 1, 0.15, True),
    ("nfet_01v8_lvt", 0.42, 1, 20.2, False),
    ("pfet_01v8_lvt", 0.42, 1, 0.3499, False),
    ("pfet_01v8_lvt", 0.42, 1, 20.19, True),
]


def ngspice_bins(folder, model, w, nf, l):
    folder.mkdir()
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in (*devices.spinit(), "set num_threads=1")))
    (folder / "bin.sp").write_text(f"bin\n.lib {devices.library()} tt\nvg g 0 0.6\nvd d 0 0.6\n"
                                   f"xm d g 0 0 sky130_fd_pr__{model} w={w} l={l} nf={nf}\n"
                                   ".control\nop\necho operating point found\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", "bin.sp"], cwd=folder, capture_output=True, text=True)
    output = run.stdout + run.stderr
    if "could not find a valid modelname" in output:
        return False
    assert run.returncode == 0 and "operating point found" in output, output[-2000:]
    return True


def writer_accepts(folder, model, w, nf, l):
    template = folder / "one.spice.in"
    template.write_text(f"xm d g s b sky130_fd_pr__{model} w=${{m_w}} l=${{m_l}} nf=${{m_nf}}\n")
    sizes = folder / "one.toml"
    sizes.write_text(f"[m]\nw = {float(w)}\nl = {l}\nnf = {nf}\n")
    try:
        netlist.write(sizes, template)
    except netlist.SizesError:
        return False
    return True


def test_the_writer_accepts_what_ngspice_bins_and_nothing_else(tmp_path):
    with ThreadPoolExecutor(2) as pool:
        binned = list(pool.map(lambda item: ngspice_bins(tmp_path / f"run{item[0]}", *item[1][:4]),
                               enumerate(BINNING)))
    assert binned == [case[4] for case in BINNING]
    for index, case in enumerate(BINNING):
        folder = tmp_path / f"writer{index}"
        folder.mkdir()
        assert writer_accepts(folder, *case[:4]) == case[4], case


# Bins with gaps, in a made-up kit

def test_ranges_merge_where_they_meet_in_either_order():
    assert netlist.spans([(0.5, 1.0), (0.15, 0.5)]) == [[0.15, 1.0]]
    assert netlist.spans([(0.15, 0.5), (0.5, 1.0)]) == [[0.15, 1.0]]
    assert netlist.spans([(1.0, 2.0), (0.15, 0.5)]) == [[0.15, 0.5], [1.0, 2.0]]


@pytest.mark.parametrize("ranges", [[(0.15, 0.18), (0.25, 0.5)], [(0.25, 0.5), (0.15, 0.18)]])
def test_a_value_between_bins_is_refused_as_in_a_gap(ranges):
    assert "skips from 0.18 to 0.25 um" in netlist.outside(0.2, ranges, "length", "nfet")
    assert "skips from 0.18 to 0.25 um" in netlist.outside(0.18, ranges, "length", "nfet")
    assert netlist.outside(0.25, ranges, "length", "nfet") is None
    assert netlist.outside(0.1799, ranges, "length", "nfet") is None
    assert "below 0.15 um" in netlist.outside(0.1499, ranges, "length", "nfet")
    assert "below 0.5 um" in netlist.outside(0.5, ranges, "length", "nfet")


BIN = ".model {name} nmos\n+ level = 54 lmin = {lmin} lmax = {lmax} wmin = {wmin}\n+ wmax = {wmax} version = 4.5\n"


def made_up_kit(folder, nfet_bins=None, generators=None, resistors=None):
    """A kit folder named nokit/sky130A whose files hold only what the limits are read from."""
    kit = folder / "nokit" / "sky130A"
    if nfet_bins is None:
        # Lengths from 0.15 to 0.18 um and 0.25 to 1 um; widths 0.42 to 1 um, and 3 to 7 um at the
        # longer lengths only
        nfet_bins = [(0.15e-6, 0.18e-6, 0.42e-6, 1e-6), (0.25e-6, 1e-6, 0.42e-6, 1e-6), (0.25e-6, 1e-6, 3e-6, 7e-6)]
    fets = ""
    for model, bins in (("nfet_01v8_lvt", nfet_bins), ("pfet_01v8_lvt", [(0.35e-6, 1e-6, 0.42e-6, 1e-6)])):
        fets += f".subckt sky130_fd_pr__{model} d g s b mult=1\n"
        for index, (lmin, lmax, wmin, wmax) in enumerate(bins):
            fets += BIN.format(name=f"m.{index}", lmin=lmin, lmax=lmax, wmin=wmin, wmax=wmax)
        fets += f".ends sky130_fd_pr__{model}\n"
    if generators is None:
        generators = ("proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults {} {\n"
                      "    return {w 2.00 l 2.00 nx 1 ny 1 lmin 2.00 wmin 2.00 \\\n\t\tlmax 30.0 wmax 30.0}\n}\n"
                      "proc sky130::sky130_fd_pr__res_high_po_0p69_defaults {} {\n"
                      "    return {w 0.690 l 1.00 wmin 0.690 lmin 0.50 compatible {a b} wmax 0.690}\n}\n")
    if resistors is None:
        resistors = (".subckt sky130_fd_pr__res_high_po_0p35 r0 r1 sub mult=1 l=1\n.ends\n"
                     ".subckt sky130_fd_pr__res_high_po_0p69 r0 r1 sub mult=1 l=1\n.ends\n")
    for relative, text in ((netlist.FET_MODELS, fets), (netlist.GENERATORS, generators),
                           (netlist.RESISTOR_MODELS, resistors)):
        (kit / relative).parent.mkdir(parents=True, exist_ok=True)
        (kit / relative).write_text(text)
    return kit


def test_a_made_up_kit_with_gaps_is_read_as_it_stands(tmp_path):
    limits = netlist.limits(made_up_kit(tmp_path))
    assert [(bin.lmin, bin.lmax) for bin in limits.bins["sky130_fd_pr__nfet_01v8_lvt"]] == [
        (0.15, 0.18), (0.25, 1.0), (0.25, 1.0)]
    assert limits.high_po == {"0p69": 0.5}


@pytest.mark.parametrize("w, l, nf, words", [
    (0.5, 0.2, 1, "m.l = 0.2 um lies in a gap of the kit's bins for nfet_01v8_lvt, whose length skips from 0.18 to 0.25"),
    (2.0, 0.5, 1, "m.w = 2 um lies in a gap of the kit's bins for nfet_01v8_lvt, whose finger width at L = 0.5 um "
                  "skips from 1 to 3 um"),
    (4.0, 0.15, 1, "m.w = 4 um is past the kit's bins for nfet_01v8_lvt, whose finger width at L = 0.15 um must "
                   "stay below 1 um"),
    (6.0, 0.5, 4, "m.w = 6 um in 4 fingers of 1.5 um lies in a gap"),
])
def test_sizes_in_the_gaps_of_a_made_up_kit_are_refused(tmp_path, w, l, nf, words):
    with pytest.raises(netlist.SizesError, match=re.escape(words)):
        write_one(tmp_path, w, l, nf, kit=made_up_kit(tmp_path))


@pytest.mark.parametrize("w, l, nf", [(0.99, 0.1799, 1), (0.42, 0.25, 1), (8.0, 0.5, 2), (6.99, 0.99, 1)])
def test_sizes_inside_the_bins_of_a_made_up_kit_are_written(tmp_path, w, l, nf):
    write_one(tmp_path, w, l, nf, kit=made_up_kit(tmp_path))


def write_one(folder, w, l, nf, kit=None):
    template = folder / "one.spice.in"
    template.write_text("xm d g s b sky130_fd_pr__nfet_01v8_lvt w=${m_w} l=${m_l} nf=${m_nf}\n")
    sizes = folder / "one.toml"
    sizes.write_text(f"[m]\nw = {float(w)}\nl = {l}\nnf = {nf}\n")
    return netlist.write(sizes, template, kit=kit)


@pytest.mark.parametrize("change, words", [
    (dict(nfet_bins=[]), "sky130_fd_pr__nfet_01v8_lvt has no model bins"),
    (dict(generators=""), "no default parameters for sky130_fd_pr__cap_mim_m3_1"),
    (dict(generators="proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults {} {\n    return {lmin 2 wmin 2 lmax 30}\n}\n"),
     "the defaults of sky130_fd_pr__cap_mim_m3_1 give no wmax"),
    (dict(resistors=""), "no high_po width"),
])
def test_a_made_up_kit_that_lacks_a_limit_fails_naming_its_file(tmp_path, change, words):
    kit = made_up_kit(tmp_path, **change)
    with pytest.raises(netlist.SizesError, match=re.escape(words)) as error:
        netlist.limits(kit)
    assert str(kit) in str(error.value)


def test_a_bin_without_an_edge_fails_naming_the_file(tmp_path):
    kit = made_up_kit(tmp_path)
    models = kit / netlist.FET_MODELS
    models.write_text(models.read_text().replace("lmax = 1.8e-07 ", "", 1))
    with pytest.raises(netlist.SizesError, match=f"{re.escape(str(models))}: model m.0 of .* has no lmax"):
        netlist.limits(kit)


@pytest.mark.parametrize("relative", [netlist.FET_MODELS, netlist.GENERATORS, netlist.RESISTOR_MODELS])
def test_a_kit_missing_a_file_fails_naming_it(tmp_path, relative):
    kit = made_up_kit(tmp_path)
    (kit / relative).unlink()
    with pytest.raises(netlist.SizesError, match=f"{re.escape(str(kit / relative))}: cannot read"):
        netlist.limits(kit)


def test_a_missing_kit_is_named_as_such(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(netlist.SizesError, match=f"no sky130A kit found under PDK_ROOT={re.escape(str(tmp_path))}/nokit"):
        netlist.write()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(netlist.SizesError, match="PDK_ROOT is not set"):
        netlist.write()


# Template lines

@pytest.mark.parametrize("line, words", [
    ("xm d g s b sky130_fd_pr__nfet_01v8 w=${m_w} l=${m_l} nf=${m_nf}", "no limits are known for sky130_fd_pr__nfet_01v8"),
    ("xm d g s b sky130_fd_pr__nfet_01v8_lvt w=${m_w} l=${m_l} nf=${m_nf} ad=1", "takes l, nf, w"),
    ("xm d g s b sky130_fd_pr__nfet_01v8_lvt w=${m_w} l=${m_l} nf=1.5\n* ${m_nf}", "nf = 1.5 must be a whole number"),
    ("rm d s ${m_w}\nxm d g s b sky130_fd_pr__nfet_01v8_lvt w=${m_w} l=${m_l} nf=${m_nf}", "without a device of the kit"),
])
def test_a_template_line_without_limits_is_refused(tmp_path, line, words):
    template = tmp_path / "one.spice.in"
    template.write_text(line + "\n")
    sizes = tmp_path / "one.toml"
    sizes.write_text("[m]\nw = 1.0\nl = 0.5\nnf = 1\n")
    with pytest.raises(netlist.SizesError, match=re.escape(words)):
        netlist.write(sizes, template)


def test_a_size_that_no_limit_covers_is_refused(tmp_path):
    template = tmp_path / "one.spice.in"
    template.write_text("xm d g s b sky130_fd_pr__nfet_01v8_lvt w=${m_w} l=${m_l} nf=1\n* ${m_segments}\n")
    sizes = tmp_path / "one.toml"
    sizes.write_text("[m]\nw = 1.0\nl = 0.5\nsegments = 2\n")
    with pytest.raises(netlist.SizesError, match="no kit limit covers m.segments"):
        netlist.write(sizes, template)


# A sizes file that is not UTF-8

def latin_sizes(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_bytes("# Gr\u00f6\u00dfen\n".encode("latin-1") + SIZES.read_bytes())
    return path


def test_sizes_that_are_not_utf8_fail_naming_the_file(tmp_path):
    with pytest.raises(netlist.SizesError, match=f"{re.escape(str(tmp_path))}/sizes.toml: not UTF-8"):
        netlist.read_sizes(latin_sizes(tmp_path))


@pytest.mark.parametrize("command", [
    ["netlist", "lna", "--out", "{out}"],
    ["model", "lna", "--corner", "tt", "--temp", "27", "--tables", "{out}"],
    ["compare", "lna", "--tables", "{out}", "--netlist", "{out}"],
])
def test_every_command_that_reads_the_sizes_names_a_file_that_is_not_utf8(tmp_path, capsys, command):
    path = latin_sizes(tmp_path)
    arguments = [word.format(out=tmp_path / "out") for word in command] + ["--sizes", str(path)]
    assert cli.main(arguments) == 1
    assert f"crasize: {path}: not UTF-8" in capsys.readouterr().err


# The Tcl file for the layout generator

def tcl_sizes(tmp_path, sizes=SIZES):
    out = tmp_path / "build" / "sizes.tcl"
    assert netlist.main(["--tcl", str(out), "--sizes", str(sizes)]) == 0
    return out


def tclsh(folder, script):
    path = folder / "query.tcl"
    path.write_text(script)
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True)


def test_the_tcl_file_says_it_is_generated_and_by_what(tmp_path):
    out = tcl_sizes(tmp_path)
    first = out.read_text().splitlines()[0]
    assert first.startswith(f"# Generated by `python3 -m crasize.lna.netlist --tcl {out} --sizes {SIZES}` from "
                            "designs/lna/sizes.toml, checked against the kit at ")
    assert first.endswith("Do not edit.")


def test_the_tcl_file_is_rewritten_only_when_it_changes(tmp_path, capsys):
    out = tcl_sizes(tmp_path)
    before = out.stat().st_mtime_ns
    assert netlist.main(["--tcl", str(out), "--sizes", str(SIZES)]) == 0
    assert out.stat().st_mtime_ns == before
    assert "is up to date" in capsys.readouterr().out


def test_the_layout_gets_each_size_as_the_sizes_file_spells_it(tmp_path):
    out = tcl_sizes(tmp_path)
    expected = []
    device = None
    for line in SIZES.read_text().splitlines():
        if line.startswith("["):
            device = line.strip("[]")
        elif " = " in line and not line.startswith("#"):
            key, value = line.split(" = ")
            expected.append(f"{device} {key} {value.strip(chr(34))}")
    queries = "\n".join(f"puts \"{item.rsplit(' ', 1)[0]} [sizes::get $tables {item.rsplit(' ', 1)[0]}]\""
                        for item in expected)
    run = tclsh(tmp_path, f"source {out}\nset tables [sizes::current {SIZES}]\n{queries}\n")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == expected


def test_the_tcl_accessor_refuses_a_size_the_file_lacks(tmp_path):
    out = tcl_sizes(tmp_path)
    run = tclsh(tmp_path, f"source {out}\nsizes::get [sizes::current {SIZES}] m1 segments\n")
    assert run.returncode != 0 and "sizes: no m1.segments" in run.stderr


def test_the_tcl_file_refuses_sizes_changed_since_it_was_written(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_bytes(SIZES.read_bytes())
    out = tcl_sizes(tmp_path, sizes)
    assert tclsh(tmp_path, f"source {out}\nsizes::current {sizes}\n").returncode == 0
    sizes.write_text(edited(sizes.read_text(), "m1", "w", "610.0"))
    run = tclsh(tmp_path, f"source {out}\nsizes::current {sizes}\n")
    assert run.returncode != 0
    assert f"{sizes} has changed since {out} was written from it" in run.stderr


def test_the_tcl_writer_refuses_what_the_netlist_writer_refuses(tmp_path, capsys):
    sizes = sizes_with(tmp_path, ("m1", "w", '"600"'))
    out = tmp_path / "build" / "sizes.tcl"
    assert netlist.main(["--tcl", str(out), "--sizes", str(sizes)]) == 1
    assert f"crasize: {sizes}: m1.w = '600' must be a finite positive number" in capsys.readouterr().err
    assert not out.exists()


def test_the_tcl_writer_runs_as_a_module(tmp_path):
    out = tmp_path / "sizes.tcl"
    run = subprocess.run([sys.executable, "-m", "crasize.lna.netlist", "--tcl", str(out)], capture_output=True,
                         text=True, cwd=netlist.ROOT)
    assert run.returncode == 0, run.stderr
    assert f"wrote {out}" in run.stdout
