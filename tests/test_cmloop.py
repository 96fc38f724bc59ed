import importlib.util
import os
from pathlib import Path

import numpy as np
import pytest

from crasize.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

specification = importlib.util.spec_from_file_location("cmloop", ROOT / "benches" / "lna" / "cmloop.py")
cmloop = importlib.util.module_from_spec(specification)
specification.loader.exec_module(cmloop)


def test_break_moves_only_tail_gates():
    broken = cmloop.break_loop((CASES / "cmloop_standin.spice").read_text())
    lines = broken.splitlines()

    assert "xmta tn cmbreak_x vss vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.5 nf=14" in lines
    assert "xmtb tn cmbreak_y vss vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.5 nf=14" in lines
    assert "xm5 z x vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1" in lines
    assert lines[1].endswith(" cminj")
    assert "lcmbreak_x x cmbreak_x 1e6" in lines
    assert "ccmbreak_y cminj cmbreak_y 1" in lines
    assert lines.index("ccmbreak_y cminj cmbreak_y 1") < lines.index(".ends lna")


def test_break_finds_tail_gates_on_net_pieces():
    broken = cmloop.break_loop((CASES / "cmloop_pieces.spice").read_text())
    lines = broken.splitlines()

    assert "X1 tn__a_1t0 cmbreak_x vss__label1xt2 vss__label1xt3 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5" in lines
    assert "X2 vss__label1xt4 cmbreak_y tn__a_1t1 vss__label1xt5 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5" in lines
    assert "X3 z x__label6xt2 vss__label1xt6 vss__label1xt7 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5" in lines
    assert "Rw0 x x__label6xt1 12.5" in lines


def test_one_missing_side_fails():
    text = (CASES / "cmloop_standin.spice").read_text().replace("xmtb tn y", "xmtb tn q")
    with pytest.raises(MeasureError, match="gate on y"):
        cmloop.break_loop(text)


def test_missing_cell_fails():
    text = (CASES / "cmloop_standin.spice").read_text().replace(".subckt lna", ".subckt other")
    with pytest.raises(MeasureError, match="0 definitions"):
        cmloop.break_loop(text)


def test_missing_ends_fails():
    text = (CASES / "cmloop_standin.spice").read_text().replace(".ends lna", "")
    with pytest.raises(MeasureError, match="no .ends"):
        cmloop.break_loop(text)


def test_unset_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert cmloop.main() == 2


def test_two_pole_stand_in_against_hand_margin(tmp_path, monkeypatch, capsys):
    # Worked out: |T| = 100 / (sqrt(1 + (f/1M)^2) sqrt(1 + (f/100M)^2)) = 1 gives
    # u^2 (1 + u^2) = 1 with u = f/100M, so u = 0.786 and fc = 78.6 MHz. The margin is
    # 180 - atan(78.6) - atan(0.786) = 180 - 89.27 - 38.17 = 52.56 degrees.
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2 rant=2000 lant=4e-6 cant=46e-12 cload=1e-12\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text((CASES / "cmloop_two_pole.spice").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))

    assert cmloop.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(figures["pm_deg"]) - 52.56) < 0.5
    assert abs(float(figures["fc_mhz"]) - 78.6) < 1.0


def test_two_pole_stand_in_with_positive_feedback_fails(tmp_path, monkeypatch, capsys):
    # X and Y driven the other way round, so that the loop gain is -100 at DC and starts the sweep
    # at 135 degrees, on its pole at 1 MHz. Its margin was read as 127 degrees.
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2 rant=2000 lant=4e-6 cant=46e-12 cload=1e-12\n")
    text = (CASES / "cmloop_two_pole.spice").read_text()
    for side in ("x", "y"):
        assert text.count(f"g{side} vss {side} tn vss 1m") == 1
        text = text.replace(f"g{side} vss {side} tn vss 1m", f"g{side} {side} vss tn vss 1m")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))

    assert cmloop.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cmloop.txt: the loop gain starts at 134.4" in captured.err
    assert "outside the -120 to 30 degrees of negative feedback" in captured.err


# The run, with the probe's output written by a stand-in for ngspice

def cmloop_output(path, start, stop):
    """cmloop.txt as the deck writes it, for the two-pole loop above, over start to stop at 50 points a decade."""
    frequency = np.logspace(np.log10(start), np.log10(stop), round(50 * np.log10(stop / start)) + 1)
    loop = 100 / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 100e6))
    lines = [" frequency v(xdut.x) v(xdut.x) v(xdut.y) v(xdut.y)"]
    lines += [" ".join(f"{value:.10e}" for value in (f, -t.real, -t.imag, -t.real, -t.imag)) for f, t in zip(frequency, loop)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def signoff_run(tmp_path, monkeypatch, fake_ngspice):
    """A run folder with a header and the two-pole netlist, and an ngspice that copies a prepared cmloop.txt."""
    run = tmp_path / "run"
    run.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text((CASES / "cmloop_two_pole.spice").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    prepared = tmp_path / "prepared.txt"
    fake_ngspice(f'cp "{prepared}" cmloop.txt\necho "No. of Data Rows : 351"\n')
    return prepared


START, STOP = cmloop.SPAN_HZ


@pytest.mark.parametrize("start, stop, passes", [
    (START, STOP, True),
    # The crossover, 78.6 MHz, lies inside each of these, so only the span can refuse them.
    (START, 100e6, False),
    (1.02 * START, STOP, False),
    (START, 0.98 * STOP, False),
])
def test_sweep_must_cover_the_decks_span(signoff_run, capsys, start, stop, passes):
    cmloop_output(signoff_run, start, stop)
    assert cmloop.main() == (0 if passes else 1)
    captured = capsys.readouterr()
    if passes:
        assert "pm_deg = 52.5" in captured.out or "pm_deg = 52.6" in captured.out
    else:
        assert captured.out == ""
        assert "cmloop.txt: the sweep runs from" in captured.err


def test_output_of_an_earlier_run_is_not_read(signoff_run, capsys, fake_ngspice):
    # An ngspice that writes nothing, where an earlier run left a cmloop.txt that would pass
    earlier = Path(os.environ["SIGNOFF_DIR"]) / "cmloop.txt"
    cmloop_output(earlier, START, STOP)
    fake_ngspice('echo "No. of Data Rows : 351"\n')
    assert cmloop.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{earlier}: no such file" in captured.err


def test_garbled_output_fails(signoff_run, capsys):
    cmloop_output(signoff_run, START, STOP)
    signoff_run.write_bytes(signoff_run.read_bytes()[:-200])
    assert cmloop.main() == 1
    assert "cmloop.txt" in capsys.readouterr().err


def test_error_in_the_log_fails(signoff_run, capsys, fake_ngspice):
    cmloop_output(signoff_run, START, STOP)
    fake_ngspice(f'cp "{signoff_run}" cmloop.txt\necho "Error: no such vector v(xdut.x)"\n')
    assert cmloop.main() == 1
    assert "cmloop.out" in capsys.readouterr().err


def test_netlist_that_is_not_utf8_fails(signoff_run, capsys, monkeypatch):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    netlist.write_bytes(netlist.read_bytes().replace(b"Two-pole", b"Two-p\xf4le"))
    assert cmloop.main() == 1
    error = capsys.readouterr().err
    assert f"{netlist}: not UTF-8" in error
    assert "Traceback" not in error


def test_missing_netlist_fails(signoff_run, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_run.parent / "nothing.spice"))
    assert cmloop.main() == 1
    assert "nothing.spice: No such file or directory" in capsys.readouterr().err


def test_netlist_that_cannot_be_read_fails(signoff_run, capsys, monkeypatch):
    folder = signoff_run.parent / "netlist_folder.spice"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder))
    assert cmloop.main() == 1
    assert f"{folder}: Is a directory" in capsys.readouterr().err


def test_output_that_is_not_utf8_fails(signoff_run, capsys):
    cmloop_output(signoff_run, START, STOP)
    signoff_run.write_bytes(signoff_run.read_bytes().replace(b"e+06", b"e+\xf46", 1))
    assert cmloop.main() == 1
    error = capsys.readouterr().err
    assert "cmloop.txt: line 2 is not numbers" in error
    assert "Traceback" not in error
