import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from crasize.lna import netlist
from test_sizes import edited

ROOT = netlist.ROOT


def project(tmp_path):
    copy = tmp_path / "project"
    copy.mkdir()
    ignore = shutil.ignore_patterns("__pycache__")
    for folder in ("designs", "crasize"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=ignore)
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    return copy


def make_layout(copy, *settings):
    run = subprocess.run(["make", "layout", f"PYTHON={sys.executable}", *settings], cwd=copy, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    return run.returncode, run.stdout + run.stderr


def magic(copy):
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "designs/lna/layout/lna.tcl"],
                         cwd=copy, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return run.stdout + run.stderr


def test_make_layout_without_a_kit_stops_before_magic(tmp_path):
    copy = project(tmp_path)
    (tmp_path / "nokit").mkdir()
    code, output = make_layout(copy, f"PDK_ROOT={tmp_path / 'nokit'}")
    assert code != 0
    assert f"no sky130A kit found under PDK_ROOT={tmp_path / 'nokit'}" in output
    assert not (copy / "build" / "lna" / "layout.log").exists()


def test_make_layout_without_the_kits_magic_rc_file_stops_before_magic(tmp_path):
    copy = project(tmp_path)
    code, output = make_layout(copy, f"MAGICRC={tmp_path / 'nokit' / 'sky130A.magicrc'}")
    assert code != 0
    assert f"layout: no sky130A kit found under PDK_ROOT={os.environ['PDK_ROOT']}" in output
    assert not (copy / "build" / "lna" / "layout.log").exists()


@pytest.mark.parametrize("device, key, value, words", [
    ("m1", "w", '"600"', "m1.w = '600' must be a finite positive number"),
    ("m6", "nf", "4.5", "m6.nf = 4.5 must be a whole number"),
    ("mf", "w", "0.3", "mf.w = 0.3 um is below 0.42 um"),
    ("mpp", "l", "40.0", "mpp.l = 40 um is past the kit's bins for pfet_01v8_lvt"),
    ("rz", "wname", '"9p99"', "rz.wname = '9p99' is none of the kit's high_po widths"),
])
def test_make_layout_refuses_a_size_before_magic_runs(tmp_path, device, key, value, words):
    copy = project(tmp_path)
    sizes = copy / "designs" / "lna" / "sizes.toml"
    sizes.write_text(edited(sizes.read_text(), device, key, value))
    code, output = make_layout(copy)
    assert code != 0
    assert f"crasize: {sizes}: {words}" in output
    assert not (copy / "build" / "lna" / "layout.log").exists()


def test_the_generator_refuses_to_run_without_checked_sizes(tmp_path):
    copy = project(tmp_path)
    output = magic(copy)
    assert f"layout: {copy}/build/lna/sizes.tcl is missing; make layout checks the sizes and writes it" in output
    assert not (copy / "build" / "lna" / "lna.gds").exists()


def test_the_generator_refuses_sizes_changed_since_they_were_checked(tmp_path):
    copy = project(tmp_path)
    subprocess.run([sys.executable, "-m", "crasize.lna.netlist", "--tcl", "build/lna/sizes.tcl"], cwd=copy, check=True)
    sizes = copy / "designs" / "lna" / "sizes.toml"
    sizes.write_text(edited(sizes.read_text(), "m1", "l", "0.3"))
    output = magic(copy)
    assert f"layout: {sizes} has changed since {copy}/build/lna/sizes.tcl was written from it" in output
    assert not (copy / "build" / "lna" / "lna.gds").exists()
