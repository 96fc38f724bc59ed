"""The layout generator over the sizes that the netlist writer accepts.

Each variant changes one group of the committed sizes, within the kit's bins, and is built and
checked by DRC and LVS in a copy of its own. A variant the generator can't draw must be refused
with a message that names the device, the key and the reason.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = "designs/lna/sizes.toml"
WORKERS = 2
SOURCES = shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache", "*.egg-info")

VARIANTS = {
    # Single nfets at the narrowest finger, 0.42 um
    "nfet_narrow": {"mn0": {"w": 0.84}, "mn1": {"w": 0.42}, "mbr": {"w": 0.42}, "mnt": {"w": 6.72},
                    "m5": {"w": 0.42}, "m6": {"w": 1.68}},
    # Single nfets at the shortest length, 0.15 um, several of them with more than one finger
    "nfet_short": {device: {"l": 0.15} for device in ("mn0", "mn1", "mbr", "mnt", "m5", "m6", "prs", "mf")},
    "pfet_narrow": {"mp0": {"w": 0.42}, "mpv": {"w": 0.42}, "mpb": {"w": 0.42}, "mpt": {"w": 18.48},
                    "m7": {"w": 0.42}, "m8": {"w": 1.68}, "prq": {"w": 0.42}},
    "pfet_short": {device: {"l": 0.35} for device in ("mp0", "mpv", "mpb", "mpt", "m7", "m8", "prq", "pr", "mpp")},
    "input_narrow": {"m1": {"w": 50.4}},
    "input_short": {"m1": {"l": 0.35}},
    "boost_narrow": {"mb": {"w": 20.16}},
    "boost_short": {"mb": {"l": 0.15}},
    "odd_fingers": {"mn0": {"w": 15.0, "nf": 3}, "m6": {"w": 25.0, "nf": 5}, "mnt": {"w": 75.0, "nf": 15},
                    "m8": {"w": 15.0, "nf": 3}},
    "boost_odd": {"mb": {"w": 35.0, "nf": 7}},
    "boost_twelve": {"mb": {"w": 60.0, "nf": 12}},
    "mim_largest": {"cb": {"w": 30.0, "l": 30.0}, "cx": {"w": 30.0, "l": 30.0}},
    # Units too narrow for the top plate's strap 2 um in from the edge, one in each row
    "mim_smallest": {"cp": {"w": 2.0, "l": 2.0}, "cc": {"w": 2.0, "l": 2.0}},
    "resistor_one": {"rc": {"segments": 1}},
    # Rz in segments just over the kit's shortest, 0.5 um, and Rv in an odd count
    "resistor_many": {"rz": {"segments": 96}, "rv": {"segments": 25}},
}

# Sizes the pair's ABBA/BAAB array can't take, with the generator's message
REFUSED = {
    "boost_odd": "layout: mb: nf = 7 is odd, and the array is built of two-finger units",
    "boost_twelve": "layout: mb: nf = 12 gives no ABBA/BAAB array; it must be a multiple of 8",
}


def changed(text, edits):
    for device, values in edits.items():
        for key, value in values.items():
            pattern = re.compile(rf"(^\[{device}\]\n(?:\w+ = .*\n)*?){key} = .*\n", re.MULTILINE)
            if not pattern.search(text):
                raise KeyError(f"{SIZES} has no {device}.{key}")
            text = pattern.sub(lambda found: f"{found.group(1)}{key} = {value!r}\n", text, count=1)
    return text


@dataclass
class Outcome:
    built: bool
    output: str
    drawn: bool = False
    report: dict = None


def run(command, folder, environment):
    done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def build_and_check(name, folder):
    folder = folder / "project"
    shutil.copytree(ROOT, folder, ignore=SOURCES)
    sizes = folder / SIZES
    sizes.write_text(changed(sizes.read_text(), VARIANTS[name]))

    # The copy has no environment of its own, so ours leads PATH.
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    status, output = run(["make", "netlist", "layout"], folder, environment)
    gds = folder / "build/lna/lna.gds"
    drawn = gds.is_file() and gds.stat().st_size > 0
    if status:
        return Outcome(False, output, drawn)

    _, output = run(["signoff", "run", "signoff/lna.toml", "--only", "drc,lvs"], folder, environment)
    report = folder / "build/signoff/lna/report.json"
    return Outcome(True, output, drawn, json.loads(report.read_text()) if report.is_file() else None)


@pytest.fixture(scope="module")
def outcomes(request, tmp_path_factory):
    """Every variant that this pytest run selects, built and checked two at a time."""
    names = [item.callspec.params["name"] for item in request.session.items
             if item.path == Path(__file__) and item.originalname == "test_variant"]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(build_and_check, name, tmp_path_factory.mktemp(name)) for name in names}
        return {name: future.result() for name, future in futures.items()}


def tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def failures(report):
    if report is None:
        return ["signoff wrote no report.json"]
    found = []
    for check in ("drc", "lvs"):
        result = report.get("checks", {}).get(check)
        if result is None:
            found.append(f"{check} did not run")
        elif result.get("status") != "pass":
            items = [f"{item['name']}: {item['text']}" for item in result.get("items", []) if item.get("status") != "pass"]
            found.append(f"{check} failed ({'; '.join(items[:3]) or 'no item says why'})")
    return found


@pytest.mark.parametrize("name", list(VARIANTS))
def test_variant(name, outcomes):
    outcome = outcomes[name]
    if name in REFUSED:
        assert not outcome.built, f"{name}: drawn, where the generator should refuse it"
        assert REFUSED[name] in outcome.output, \
            f"{name}: refused without the message '{REFUSED[name]}':\n{tail(outcome.output)}"
        assert not outcome.drawn, f"{name}: refused, but a layout was left behind"
        return
    assert outcome.built, f"{name}: make netlist layout failed:\n{tail(outcome.output)}"
    found = failures(outcome.report)
    assert not found, f"{name}: " + ", ".join(found) + f"\n{tail(outcome.output)}"


@pytest.mark.parametrize("name", list(VARIANTS))
def test_variant_changes_only_its_group(name):
    committed = tomllib.loads((ROOT / SIZES).read_text())
    variant = tomllib.loads(changed((ROOT / SIZES).read_text(), VARIANTS[name]))
    expected = {device: dict(values, **VARIANTS[name].get(device, {})) for device, values in committed.items()}
    assert variant == expected
    assert variant != committed


def test_changed_refuses_a_size_the_file_lacks():
    with pytest.raises(KeyError, match="no mb.segments"):
        changed((ROOT / SIZES).read_text(), {"mb": {"segments": 2}})
    with pytest.raises(KeyError, match="no m99.w"):
        changed((ROOT / SIZES).read_text(), {"m99": {"w": 1.0}})
