"""Tests of the crasize command: its arguments, what it prints, and how it fails."""

import pytest

from crasize import cli
from crasize.lna import netlist


def test_netlist_is_written_where_asked(tmp_path, capsys):
    out = tmp_path / "nested" / "lna.spice"
    assert cli.main(["netlist", "lna", "--out", str(out)]) == 0
    assert capsys.readouterr().out == f"wrote {out}\n"
    assert out.read_text() == netlist.write()


def test_netlist_without_its_sizes_fails(tmp_path, capsys):
    sizes = tmp_path / "sizes.toml"
    assert cli.main(["netlist", "lna", "--sizes", str(sizes), "--out", str(tmp_path / "lna.spice")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith(f"crasize: {sizes}: cannot read")
    assert not (tmp_path / "lna.spice").exists()


def test_netlist_that_cannot_be_written_fails(tmp_path, capsys):
    # The output's folder is a file.
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    assert cli.main(["netlist", "lna", "--out", str(blocker / "lna.spice")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("crasize: ") and str(blocker) in output.err


def test_model_at_no_point_of_the_specification_fails(capsys):
    assert cli.main(["model", "lna", "--corner", "nokit"]) == 1
    assert "crasize: no point of the specification matches" in capsys.readouterr().err


def test_tables_of_a_missing_kit_fail(tmp_path, capsys):
    arguments = ["tables", "--kit", "nokit", "--device", "nfet_01v8_lvt", "--corner", "tt", "--temp", "27",
                 "--length", "0.5", "--out", str(tmp_path / "tables")]
    assert cli.main(arguments) == 1
    assert "crasize: no kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()


def test_plot_without_tables_fails(tmp_path, capsys):
    assert cli.main(["plot", "tables", "--tables", str(tmp_path), "--out", str(tmp_path / "plots")]) == 1
    assert f"crasize: {tmp_path}/" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["noise", "compare"])
def test_noise_and_compare_without_a_netlist_fail(tmp_path, capsys, command):
    missing = tmp_path / "lna.spice"
    arguments = {"noise": ["noise", "lna", "--corner", "tt", "--temp", "27", "--netlist", str(missing)],
                 "compare": ["compare", "lna", "--netlist", str(missing), "--tables", str(tmp_path)]}[command]
    assert cli.main(arguments) == 1
    assert f"crasize: {missing}: no netlist" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [[], ["netlist"], ["netlist", "nokit"], ["model", "lna", "--temp", "hot"]])
def test_bad_arguments_exit_with_usage(capsys, arguments):
    with pytest.raises(SystemExit) as raised:
        cli.main(arguments)
    assert raised.value.code == 2
    assert "usage: crasize" in capsys.readouterr().err


@pytest.mark.parametrize("command", [["model", "lna"], ["compare", "lna"]])
def test_sizes_outside_the_kit_stop_model_and_compare_before_ngspice(tmp_path, fake_ngspice, capsys, command):
    fake_ngspice("echo 'ngspice ran' >&2; exit 1")
    sizes = tmp_path / "sizes.toml"
    sizes.write_text((netlist.DESIGN / "sizes.toml").read_text().replace("[mf]\nw = 0.42", "[mf]\nw = 0.3"))
    assert cli.main(command + ["--sizes", str(sizes), "--tables", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert f"crasize: {sizes}: mf.w = 0.3 um" in error
    assert "ngspice ran" not in error


@pytest.mark.parametrize("command", ["noise", "compare"])
@pytest.mark.parametrize("place, message", [("missing/out.txt", "no folder"), ("folder", "is a folder"),
                                            ("blocker/out.txt", "no folder")])
def test_an_output_that_cannot_be_written_fails_before_the_run(tmp_path, fake_ngspice, capsys, command, place,
                                                               message):
    fake_ngspice("echo 'ngspice ran' >&2; exit 1")
    (tmp_path / "folder").mkdir()
    (tmp_path / "blocker").write_text("")
    out = tmp_path / place
    arguments = {"noise": ["noise", "lna", "--corner", "tt", "--temp", "27", "--json", str(out)],
                 "compare": ["compare", "lna", "--tables", str(tmp_path), "--doc", str(out)]}[command]
    assert cli.main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith(f"crasize: {out}: {message}")
    assert "ngspice ran" not in output.err
