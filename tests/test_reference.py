"""The LNA benches take the reference current's scale from one shared file."""

import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "lna"
REFERENCE = BENCHES / "reference.spice"
SOURCE = re.compile(r"^bref\s.*?\bi\s*=\s*(\S+)", re.I | re.M)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)
SCALED = re.compile(r"(^|\*)\{?iref_scale\}?(\*|$)")

sys.path.insert(0, str(BENCHES))
import cmloop  # noqa: E402


def scale_faults(text):
    """Why a bench's text, deck or script, would leave its reference current unscaled."""
    faults = [f"bref i={expression} is not multiplied by iref_scale"
              for expression in SOURCE.findall(text) if not SCALED.search(expression)]
    paths = [path.replace("$ROOT", str(ROOT)).replace("{REFERENCE}", str(REFERENCE)) for path in INCLUDE.findall(text)]
    if sum(Path(path) == REFERENCE for path in paths) != 1:
        faults.append(f"{REFERENCE.name} is not included once")
    return faults


def referenced_benches():
    return [path for path in sorted(BENCHES.glob("*.sp")) + sorted(BENCHES.glob("*.py"))
            if SOURCE.search(path.read_text())]


def test_the_shared_file_sets_the_nominal():
    assert re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", REFERENCE.read_text(), re.M) == [("iref_scale", "1")]


def test_every_bench_with_a_reference_takes_the_scale():
    benches = referenced_benches()
    assert {path.name for path in benches} >= {"ac.sp", "noise.sp", "op.sp", "stb.sp", "startup.sp", "cmloop.py"}
    for path in benches:
        assert scale_faults(path.read_text()) == [], path.name


@pytest.mark.parametrize("plant", [
    ("bref vdd ibias i=iref_scale*10u*", "bref vdd ibias i=10u*"),
    (".include $ROOT/benches/lna/reference.spice\n", ""),
])
def test_a_deck_without_the_scale_is_refused(plant):
    text = (BENCHES / "op.sp").read_text()
    assert plant[0] in text
    assert scale_faults(text.replace(*plant))


def test_command_benches_let_a_row_set_the_scale():
    # ngspice takes the last .param of a name, and signoff writes a row's iref_scale into the header.
    text = cmloop.deck_start("title", "header.spice", "netlist.spice")
    assert scale_faults(text) == []
    lines = text.splitlines()
    assert lines.index(f".include {REFERENCE}") < lines.index(".include header.spice")


def own_rows(prefix):
    rows = tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())["spec"]
    return {row["name"].removeprefix(prefix): row for row in rows if row["name"].startswith(prefix)}


def test_reference_and_wiring_rows_hold_the_locked_limits():
    locked = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())["spec"]}
    reference, wiring = own_rows("iref_"), own_rows("wiring_")
    assert set(reference) == {"band_high", "phase_margin", "supply_current", "noise_1mhz", "noise_10mhz"}
    assert set(wiring) == {"phase_margin"}
    for name, row in reference.items():
        assert row["at"]["iref_scale"] == [0.97, 1.03], name
    assert wiring["phase_margin"]["at"] == locked["phase_margin"]["at"] | {"cwire": [50e-15]}
    assert "corners" not in wiring["phase_margin"]
    for name, row in [*reference.items(), *wiring.items()]:
        assert (row["figure"], row.get("min"), row.get("max")) == (locked[name]["figure"], locked[name].get("min"),
                                                                    locked[name].get("max")), name
