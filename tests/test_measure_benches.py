"""The LNA benches run in ngspice on stand-ins in tests/cases, and measured by crasize.measure.

Each run is assembled as signoff assembles it: the corner's temperature, the stand-in in place
of the cells, the deck less its title and .end, then the parameters, under the start-up file
that signoff writes for this kit. The startup bench also runs on the design's own schematic
netlist in the kit, with and without a planted long power-on timer.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from crasize import measure
from crasize.lna import compare, model, netlist
from crasize.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "lna"
CASES = ROOT / "tests" / "cases"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
LOCKED = {"vdd": 1.2, "rant": 2000, "lant": 4e-6, "cant": 46e-12, "cload": 1e-12}
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                   r"Warning from checkvalid")


def ngspice(folder, text):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "ROOT": str(ROOT)},
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    assert done.returncode == 0 and not errors, f"ngspice failed in {folder}: {errors[:3]}"
    return log


NODESET_INCLUDE = ".include $ROOT/benches/lna/nodeset.spice"


def run_command_bench(module, tmp_path, monkeypatch, standin, **parameters):
    """Runs a command bench's main on a stand-in netlist, with a header of the locked parameters and more."""
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text("".join(f".param {name}={value}\n" for name, value in (LOCKED | parameters).items()))
    netlist = tmp_path / "netlist.spice"
    if not netlist.exists():
        netlist.write_text((CASES / standin).read_text())
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return module.main()


def printed(text):
    """The figures that a command bench prints, one name = value a line."""
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def run_bench(folder, bench, standin, temp=27, **parameters):
    # The operating-point guesses and the startup's rest name nets of the block, which a stand-in
    # lacks, and KLU stops on a guess that it has no matrix element for.
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()[1:]
    deck = "\n".join(line.replace("$ROOT", str(ROOT)) for line in lines
                     if line.strip().lower() != ".end" and line.strip() != NODESET_INCLUDE and not line.startswith(".ic "))
    values = LOCKED | parameters
    ngspice(folder, "\n".join([f"* {bench} on {standin}", f".temp {temp}", f'.include "{CASES / standin}"', deck,
                               *(f".param {name}={value}" for name, value in values.items()), ".end", ""]))
    return folder


# ac

@pytest.mark.parametrize("low_hz, high_hz, expected", [
    # High-pass times low-pass, each buffered. With u = f^2 and K = |H(3 MHz)| 10^(-3/20),
    # |H|^2 = K^2 is K^2 u^2/(fl fh)^2 + (K^2/fl^2 + K^2/fh^2 - 1/fl^2) u + K^2 = 0.
    # fl = 150 kHz, fh = 80 MHz: |H(3 MHz)| = -0.01695 dB, edges 0.149771 and 80.1222 MHz.
    (150e3, 80e6, (-0.01695, 0.149771, 80.1222)),
    # fl = 120 Hz, just above the sweep's start: -0.00610 dB, edges 120.115 Hz and 79.9227 MHz.
    (120, 80e6, (-0.00610, 120.115e-6, 79.9227)),
])
def test_ac_band_edges(tmp_path, low_hz, high_hz, expected):
    run_bench(tmp_path, "ac", "band_rc.spice", band_low_hz=low_hz, band_high_hz=high_hz)
    figures = measure.measure_ac(tmp_path)
    assert figures["gain_mid_db"] == pytest.approx(expected[0], abs=1e-3)
    assert figures["f_low_mhz"] == pytest.approx(expected[1], rel=1e-3)
    assert figures["f_high_mhz"] == pytest.approx(expected[2], rel=1e-3)


def test_ac_with_a_header_cut_to_one_column_of_v_out_fails(tmp_path):
    # Read with the real part of v(out) alone, the upper edge of 80.12 MHz came out near 52 MHz.
    run_bench(tmp_path, "ac", "band_rc.spice", band_low_hz=150e3, band_high_hz=80e6)
    path = tmp_path / "ac.txt"
    lines = path.read_text().splitlines()
    assert lines[0].split() == ["frequency", "v(out)", "v(out)", "v(ant)", "v(ant)"]
    path.write_text("".join(" ".join(line.split()[:2] + line.split()[3:]) + "\n" for line in lines))
    with pytest.raises(MeasureError, match=r"ac.txt: v\(out\) heads one column"):
        measure.measure_ac(tmp_path)


def test_ac_edge_below_the_sweep_fails(tmp_path):
    # fl = 60 Hz: at 100 Hz the gain is only 10 log(x^2/(1 + x^2)) = -1.34 dB down, x = 100/60.
    run_bench(tmp_path, "ac", "band_rc.spice", band_low_hz=60, band_high_hz=80e6)
    with pytest.raises(MeasureError, match="ac.txt: the gain never falls 3 dB .* between 100 Hz and 3 MHz"):
        measure.measure_ac(tmp_path)


# stb

def test_stb_two_pole_loop(tmp_path):
    # T = T0/((1 + jf/f1)(1 + jf/f2)(1 + jf/f3)) with T0 = 1e5 x 0.1 x 10k/10.1k = 9900.99,
    # f1 = 10 kHz, f2 = 100 MHz, and f3 = 1.60746 GHz from the 1 pF load on 100 Ohm || 10 kOhm.
    # |T| = 1 at fc = 77.984 MHz, where the phase is -(89.993 + 37.950 + 2.777) degrees, so the
    # margin is 49.28 degrees. The phase reaches -180 at 400.95 MHz, where |T| is -24.73 dB.
    run_bench(tmp_path, "stb", "loop_two_pole.spice")
    figures = measure.measure_stb(tmp_path)
    assert figures["pm_deg"] == pytest.approx(49.28, abs=0.05)
    assert figures["fc_mhz"] == pytest.approx(77.984, rel=1e-3)
    assert figures["gm_db"] == pytest.approx(24.73, abs=0.02)

    # The same loop broken at the amplifier's control input, which draws no current.
    direct = tmp_path / "direct"
    direct.mkdir()
    ngspice(direct, "\n".join([
        "* loop gain of the two-pole stand-in, broken at the amplifier's input",
        f'.include "{CASES / "loop_two_pole.spice"}"',
        "xamplifier 0 control out loop_amplifier",
        "xfeedback 0 out divided loop_feedback",
        "vcontrol control 0 dc 0 ac 1",
        "cload out 0 1p",
        ".control", "set wr_vecnames", "set wr_singlescale", "ac dec 50 100 10g", "wrdata direct.txt v(divided)",
        ".endc", ".end", ""]))
    frequency, (v1, i1) = measure._stb_run(tmp_path / "stb_voltage.txt")
    _, (v2, i2) = measure._stb_run(tmp_path / "stb_current.txt")
    returned = measure.read_vectors(direct / "direct.txt")
    assert np.allclose(returned["scale"], frequency, rtol=1e-9)
    assert np.allclose(measure.tian_loop_gain((v1, i1), (v2, i2)), -returned["v(divided)"], rtol=1e-5)


def test_stb_of_the_stand_in_with_positive_feedback_fails(tmp_path, tmp_path_factory):
    # The first transconductor turned round, so that the divider feeds the amplifier's output back in phase
    standin = tmp_path_factory.mktemp("case") / "loop_two_pole_positive.spice"
    text = (CASES / "loop_two_pole.spice").read_text()
    assert text.count("gfirst first vss control vss 1m") == 1
    standin.write_text(text.replace("gfirst first vss control vss 1m", "gfirst vss first control vss 1m"))
    run_bench(tmp_path, "stb", standin)
    with pytest.raises(MeasureError, match="the loop gain starts at 179.4. degrees at 100 Hz, outside the -120 to 30"):
        measure.measure_stb(tmp_path)


# startup

@pytest.mark.parametrize("taus, expected", [
    # An RC of time constant tau charging to V from a ramp of Tr = 1 us starting at t0 = 100 us
    # is V K exp(-(t - t0)/tau) off after the ramp, K = (tau/Tr)(exp(Tr/tau) - 1). It enters a
    # band b at t0 + tau ln(V K/b), counted from the end of the supply ramp at 10 us.
    # out: 0.6 V, 50 mV band. vcm: 0.4 V, 5 mV band. gb1 - gb2: 0.5 V (K2 exp(-x/tau_gb2) -
    # K1 exp(-x/tau_gb1)), which peaks and falls through 5 mV where solved by bisection.
    ({"tau_out": 50e-6, "tau_vcm": 20e-6, "tau_gb1": 30e-6, "tau_gb2": 80e-6}, (214.746, 178.143, 458.877)),
    ({"tau_out": 200e-6, "tau_vcm": 20e-6, "tau_gb1": 30e-6, "tau_gb2": 40e-6}, (587.482, 178.143, 263.960)),
    ({"tau_out": 50e-6, "tau_vcm": 100e-6, "tau_gb1": 30e-6, "tau_gb2": 40e-6}, (214.746, 528.703, 263.960)),
])
def test_startup_settle_times(tmp_path, taus, expected):
    # por falls through 0.6 V at 340 us, 330 us after the supply ramp.
    run_bench(tmp_path, "startup", "startup_settle_rc.spice", por_release=340e-6, **taus)
    figures = measure.measure_startup(tmp_path)
    for name, value in zip(("out_settle_us", "vcm_settle_us", "gate_settle_us"), expected):
        assert figures[name] == pytest.approx(value, abs=0.1), name
    assert figures["settle_us"] == pytest.approx(max(expected), abs=0.1)
    assert figures["release_us"] == pytest.approx(330, abs=0.01)


def test_startup_where_the_bypass_never_opens_fails(tmp_path):
    run_bench(tmp_path, "startup", "startup_settle_rc.spice", por_release=1.5e-3,
              tau_out=50e-6, tau_vcm=20e-6, tau_gb1=30e-6, tau_gb2=80e-6)
    with pytest.raises(MeasureError, match=r"startup_tran.txt: v\(xdut.por\) is still above 0.6 V when the run ends"):
        measure.measure_startup(tmp_path)


def test_reference_current_waits_and_follows_temperature(tmp_path):
    # rref of 20 kOhm reads 0.2 V (T + 273.15)/300.15 once the reference is on, after 101 us.
    run_bench(tmp_path, "startup", "startup_settle_rc.spice", temp=120, por_release=340e-6,
              tau_out=50e-6, tau_vcm=20e-6, tau_gb1=30e-6, tau_gb2=80e-6)
    point = measure.read_vectors(tmp_path / "startup_op.txt")
    run = measure.read_vectors(tmp_path / "startup_tran.txt")
    assert point["v(out)"][0] == pytest.approx(0.6 * 393.15 / 300.15, rel=1e-9)
    before = run["scale"] < 100e-6
    assert np.max(np.abs(run["v(out)"][before])) < 1e-12
    assert run["v(out)"][-1] == pytest.approx(0.6 * 393.15 / 300.15, rel=1e-6)


def spec_row(path, name):
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", []) if row["name"] == name]
    assert len(rows) == 1, f"{path}: {len(rows)} rows named {name}"
    return rows[0]


def own_row_max(name, figure):
    """The limit of an own row of signoff/lna.toml, which must judge figure."""
    row = spec_row(ROOT / "signoff" / "lna.toml", name)
    assert row["figure"] == figure
    return row["max"]


def vtune_parameters():
    return {name: float(value) for name, value in
            re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", (BENCHES / "vtune.spice").read_text(), re.M)}


def test_low_end_rows_run_where_the_range_ends():
    parameters = vtune_parameters()
    assert set(parameters) == {"vtune", "vtune_low", "vtune_high"}
    assert parameters["vtune_low"] < parameters["vtune"] <= parameters["vtune_high"] <= LOCKED["vdd"]
    rows = [row for row in tomllib.loads((ROOT / "signoff" / "lna.toml").read_text())["spec"]
            if "vtune" in row.get("at", {})]
    assert {row["name"] for row in rows} == {"vtune_gain_mid", "vtune_band_low", "vtune_band_high",
                                             "vtune_phase_margin", "vtune_startup"}
    for row in rows:
        assert row["at"]["vtune"] == parameters["vtune_low"], row["name"]
    for name in ("gain_mid", "band_low", "band_high", "phase_margin", "startup"):
        locked, own = spec_row(ROOT / "signoff" / "lna.limits.toml", name), spec_row(ROOT / "signoff" / "lna.toml",
                                                                                     f"vtune_{name}")
        assert (own["figure"], own.get("min"), own.get("max")) == (locked["figure"], locked.get("min"),
                                                                    locked.get("max"))


@pytest.mark.parametrize("bench", ["ac", "noise", "op", "stb", "startup", "dr", "tune", "feedback"])
def test_every_deck_drives_vtune_from_the_nominal(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    assert text.count(".include $ROOT/benches/lna/vtune.spice") == 1
    assert re.search(r"^vtune vtune 0 dc \{vtune\}", text, re.M)


def test_command_benches_let_a_row_set_vtune():
    sys.path.insert(0, str(BENCHES))
    import cmloop

    lines = cmloop.deck_start("title", "header.spice", "netlist.spice").splitlines()
    assert lines.index(f".include {cmloop.VTUNE}") < lines.index(".include header.spice")
    assert "vtune vtune 0 dc {vtune}" in lines
    # cmloop.py defines the start and calls it, and the others call it and drive vtune nowhere else.
    for bench, count in (("cmloop", 2), ("cmkick", 1), ("overload", 1)):
        text = (BENCHES / f"{bench}.py").read_text()
        assert text.count("deck_start(") == count, bench
        assert text.count("vtune vtune 0 dc") == (bench == "cmloop"), bench


def test_release_row_takes_the_startup_limit():
    startup = spec_row(ROOT / "signoff" / "lna.limits.toml", "startup")
    release = spec_row(ROOT / "signoff" / "lna.toml", "release_us")
    assert release["figure"] == "startup.release_us"
    assert release["max"] == startup["max"]
    assert release["at"] == startup["at"]


@pytest.mark.parametrize("patch", [None, "timer_long.patch"])
def test_release_of_the_designed_and_a_long_timer(tmp_path, patch):
    # The startup bench on the schematic netlist at tt and 27 C, as signoff assembles it
    shutil.copytree(ROOT / "designs", tmp_path / "designs")
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=tmp_path, check=True)
    design = tmp_path / "designs" / "lna"
    netlist.write(design / "sizes.toml", design / "lna.spice.in", out_path=tmp_path / "lna.spice")
    folder = tmp_path / "run"
    folder.mkdir()
    ngspice(folder, "\n".join(compare.bench_text("startup", model.point("tt", 27), tmp_path / "lna.spice")) + "\n")

    limit = spec_row(ROOT / "signoff" / "lna.toml", "release_us")["max"]
    if patch is None:
        assert measure.measure_startup(folder)["release_us"] < limit
    else:
        try:
            assert measure.measure_startup(folder)["release_us"] > limit
        except MeasureError as error:
            assert "so the bypass never opens" in str(error)


# Operating-point guesses

def block_nets(path):
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", "lna"])
    nets = set()
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        if line.strip() and line[0] not in "*.+":
            nets.update(field.lower() for field in line.split()[1:] if "=" not in field)
    return nets


def test_guesses_name_nets_of_the_block_and_the_benches(tmp_path):
    netlist.write(netlist.DESIGN / "sizes.toml", netlist.DESIGN / "lna.spice.in", out_path=tmp_path / "lna.spice")
    nets = block_nets(tmp_path / "lna.spice")
    guessed = re.findall(r"v\(([^)]+)\)", (BENCHES / "nodeset.spice").read_text())
    assert len(guessed) > 20
    inner = [name[len("xdut."):] for name in guessed if name.startswith("xdut.")]
    assert not [name for name in inner if name not in nets]
    outer = [name for name in guessed if not name.startswith("xdut.")]
    for bench in ("ac", "noise", "op", "stb", "dr"):
        text = (BENCHES / f"{bench}.sp").read_text()
        assert text.count(NODESET_INCLUDE) == 1
        assert all(re.search(rf"\s{name}\s", text) for name in outer), bench


def test_startup_holds_every_guessed_net_at_rest():
    guessed = re.findall(r"v\(([^)]+)\)=", (BENCHES / "nodeset.spice").read_text())
    text = (BENCHES / "startup.sp").read_text()
    assert text.count(NODESET_INCLUDE) == 1
    held = dict(re.findall(r"v\(([^)]+)\)=(\S+)", "\n".join(line for line in text.splitlines() if line.startswith(".ic"))))
    assert sorted(held) == sorted(guessed)
    assert set(held.values()) == {"0"}
    assert re.search(r"^tran .* uic$", text, re.M)


def test_guesses_leave_the_operating_point(tmp_path):
    # The noise bench on the schematic netlist at ss and -40 C, with its guesses and without
    netlist.write(netlist.DESIGN / "sizes.toml", netlist.DESIGN / "lna.spice.in", out_path=tmp_path / "lna.spice")
    figures, logs = {}, {}
    for guessed in (True, False):
        folder = tmp_path / ("guessed" if guessed else "plain")
        folder.mkdir()
        lines = compare.bench_text("noise", model.point("ss", -40), tmp_path / "lna.spice")
        if not guessed:
            lines = [line for line in lines if not line.startswith(".include") or "nodeset" not in line]
        logs[guessed] = ngspice(folder, "\n".join(lines) + "\n")
        figures[guessed] = measure.measure_noise(folder)
    assert "gmin stepping" not in logs[True]
    for name in figures[True]:
        assert figures[True][name] == pytest.approx(figures[False][name], rel=1e-4)


# op

@pytest.mark.parametrize("temp", [-40, 27, 120])
def test_op_supply_current_with_the_ptat_reference(tmp_path, temp):
    # 1.2 V across 12 kOhm and 10 uA (T + 273.15)/300.15: 107.768, 110 and 113.098 uA.
    run_bench(tmp_path, "op", "limiter.spice", temp=temp)
    assert measure.measure_op(tmp_path)["idd_ua"] == pytest.approx(100 + 10 * (temp + 273.15) / 300.15, rel=1e-9)


# noise and dr

def test_noise_of_one_resistor(tmp_path):
    # The limiter's 1 kOhm reaches the output with the signal's gain of 10, so the input noise
    # is sqrt(4 k 300.15 K 1 kOhm) = 4.0714 nV/rtHz.
    run_bench(tmp_path, "noise", "limiter.spice")
    figures = measure.measure_noise(tmp_path)
    assert set(figures) == {"vn_1mhz_nv", "vn_10mhz_nv"}
    assert figures["vn_1mhz_nv"] == pytest.approx(4.0714, rel=2e-4)
    assert figures["vn_10mhz_nv"] == pytest.approx(4.0714, rel=2e-4)


def test_dr_of_a_clipping_stage(tmp_path):
    # A gain of G = 10 clipped at vs = 0.3 V. For a sine of amplitude A > vs/G the fundamental
    # has the gain G (2/pi)(asin(a) + a sqrt(1 - a^2)), a = vs/(G A), which is 1 dB down at
    # a = 0.793939, so A = 30 mV/0.793939 = 37.786 mV. Between the steps of 36 and 40 mV the
    # log interpolation gives 0.2% less. With the 4.0714 nV/rtHz of the noise test over 0.3 to
    # 30 MHz, 22.188 uV, dr = 20 log(26.719 mV/22.188 uV) = 61.61 dB.
    run_bench(tmp_path, "dr", "limiter.spice")
    figures = measure.measure_dr(tmp_path)
    assert figures["p1db_mv"] == pytest.approx(37.786, rel=5e-3)
    assert figures["dr_db"] == pytest.approx(61.61, abs=0.05)


# All six on the LNA stand-in, through the command that the benches' post scripts run

def test_all_benches_on_the_lna_standin(tmp_path):
    printed = {}
    for bench in ("ac", "noise", "op", "stb", "startup", "dr"):
        folder = tmp_path / bench
        folder.mkdir()
        run_bench(folder, bench, "startup_lna_standin.spice", por_release=300e-6)
        done = subprocess.run([sys.executable, "-m", "crasize.measure", bench], cwd=ROOT, capture_output=True,
                              text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})
        assert done.returncode == 0, done.stderr
        for line in done.stdout.splitlines():
            name, value = line.split(" = ") if " = " in line else (line.split(":")[0], math.nan)
            printed[name] = float(value)

    # Ideal amplifier: gain Rf/(Rf + Rz) Ca/Cf = 340/369.7 x 46/3.1 = 22.70 dB, f_low near
    # 1/(2 pi (Rf + Rz) Cf) = 0.139 MHz, 1.2 V/4 kOhm + 10 uA = 310 uA.
    assert printed["gain_mid_db"] == pytest.approx(22.70, abs=0.3)
    assert 0.12 < printed["f_low_mhz"] < 0.17
    assert 10 < printed["f_high_mhz"] < 100
    assert printed["idd_ua"] == pytest.approx(310, rel=1e-6)
    assert 2 < printed["vn_1mhz_nv"] < 8 and 2 < printed["vn_10mhz_nv"] < 8
    assert 0 < printed["pm_deg"] < 180
    assert math.isnan(printed["gm_db"]) or printed["gm_db"] > 0
    assert 100 < printed["settle_us"] < 1000
    assert printed["release_us"] == pytest.approx(290, abs=0.01)
    assert printed["settle_us"] == max(printed[name] for name in ("out_settle_us", "vcm_settle_us", "gate_settle_us"))
    assert 10 < printed["p1db_mv"] < 60 and 40 < printed["dr_db"] < 80
