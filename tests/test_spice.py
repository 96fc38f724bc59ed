import os

import numpy as np
import pytest

from crasize import spice

DIVIDER = """divider {ratio}
v1 a 0 dc 1
r1 a b {top}
r2 b 0 1k
.control
set wr_singlescale
set wr_vecnames
dc v1 1 1 1
wrdata out.txt v(b)
.endc
.end
"""


def divider(name, top):
    text = DIVIDER.format(ratio=name, top=top)
    return spice.Deck(name, text, [spice.Output("out.txt", 1, ("v-sweep", "v(b)"))])


def test_each_deck_gives_its_own_result(tmp_path):
    decks = [divider(f"d{index}", f"{index}k") for index in range(1, 6)]
    results = spice.run(decks, jobs=2, work=tmp_path)
    assert list(results) == [deck.name for deck in decks]
    for index in range(1, 6):
        assert results[f"d{index}"]["out.txt"][0, 1] == pytest.approx(1 / (index + 1), rel=1e-6)


def test_workers_keep_their_own_folders(tmp_path):
    spice.run([divider(f"d{index}", "1k") for index in range(4)], jobs=2, work=tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["worker0", "worker1"]
    for folder in tmp_path.iterdir():
        assert (folder / ".spiceinit").read_text() == "set num_threads=1\n"


def test_a_deck_with_an_error_names_the_deck(tmp_path):
    broken = spice.Deck("broken", "broken\nv1 a 0 dc 1\nr1 a 0 nomodel_xyz\n.control\nop\n.endc\n.end\n", [])
    with pytest.raises(spice.SpiceError, match="deck broken"):
        spice.run([divider("good", "1k"), broken], jobs=1, work=tmp_path)


def test_a_missing_output_fails(tmp_path):
    deck = divider("lost", "1k")
    deck.outputs.append(spice.Output("other.txt", 1))
    with pytest.raises(spice.SpiceError, match="deck lost: other.txt: not written"):
        spice.run([deck], work=tmp_path)


def test_a_short_output_fails(tmp_path):
    deck = divider("short", "1k")
    deck.outputs[0].rows = 2
    with pytest.raises(spice.SpiceError, match="1 rows, the deck writes 2"):
        spice.run([deck], work=tmp_path)


def test_a_wrong_header_fails(tmp_path):
    deck = divider("header", "1k")
    deck.outputs[0].header = ("v-sweep", "v(a)")
    with pytest.raises(spice.SpiceError, match="not the deck's vectors"):
        spice.run([deck], work=tmp_path)


@pytest.mark.parametrize("content, message", [
    ("v-sweep v(b)\n1 abc\n", "not numbers"),
    ("v-sweep v(b)\n1 nan\n", "not finite"),
    ("v-sweep v(b)\n1 0.5", "truncated"),
    ("v-sweep v(b)\n1\n", "1 columns, not 2"),
    ("v(b)\n1 0.5\n", "not the deck's vectors"),
])
def test_garbled_output_fails(tmp_path, fake_ngspice, content, message):
    fake_ngspice(f"printf '{content}' > out.txt\n")
    with pytest.raises(spice.SpiceError, match=f"deck garbled: out.txt: .*{message}"):
        spice.run([divider("garbled", "1k")], work=tmp_path / "work")


def test_a_failing_run_fails_though_it_writes_its_output(tmp_path, fake_ngspice):
    fake_ngspice("printf 'v-sweep v(b)\\n1 0.5\\n' > out.txt\necho 'simulation interrupted'\nexit 1\n")
    with pytest.raises(spice.SpiceError, match="deck failing: ngspice exited 1"):
        spice.run([divider("failing", "1k")], work=tmp_path / "work")


def test_an_error_line_fails_a_run_that_exits_0(tmp_path, fake_ngspice):
    fake_ngspice("printf 'v-sweep v(b)\\n1 0.5\\n' > out.txt\necho 'Error: no such vector v(c)'\n")
    with pytest.raises(spice.SpiceError, match="no such vector"):
        spice.run([divider("quiet", "1k")], work=tmp_path / "work")


def test_a_version_that_is_not_printed_fails(fake_ngspice):
    fake_ngspice("", version="echo 'some other simulator 1.0'")
    with pytest.raises(spice.SpiceError, match="no version"):
        spice.version()


def test_version_names_ngspice():
    assert spice.version().startswith("ngspice-")


def test_no_ngspice_on_the_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run([divider("any", "1k")], work=tmp_path / "work")


def test_no_worker_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="at least one"):
        spice.run([divider("any", "1k")], jobs=0, work=tmp_path)


def test_two_decks_of_one_name_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="share a name"):
        spice.run([divider("same", "1k"), divider("same", "2k")], work=tmp_path)


def test_a_stale_file_is_not_read_as_a_result(tmp_path):
    spice.run([divider("first", "1k")], jobs=1, work=tmp_path)
    deck = divider("second", "1k")
    deck.text = deck.text.replace("wrdata out.txt v(b)", "print v(b)")
    with pytest.raises(spice.SpiceError, match="not written"):
        spice.run([deck], jobs=1, work=tmp_path)


def test_results_are_arrays_of_the_rows(tmp_path):
    deck = spice.Deck("sweep", DIVIDER.format(ratio="sweep", top="1k").replace("dc v1 1 1 1\n", "dc v1 0 1 0.25\n"),
                      [spice.Output("out.txt", 5, ("v-sweep", "v(b)"))])
    data = spice.run([deck], work=tmp_path)["sweep"]["out.txt"]
    assert data.shape == (5, 2)
    assert np.allclose(data[:, 1], data[:, 0] / 2)


def test_a_deck_init_goes_before_the_thread_setting(tmp_path):
    deck = divider("init", "1k")
    deck.init = ("set ngbehavior=hsa",)
    spice.run([deck], jobs=1, work=tmp_path)
    assert (tmp_path / "worker0" / ".spiceinit").read_text() == "set ngbehavior=hsa\nset num_threads=1\n"


def test_a_named_output_is_read_by_name(tmp_path):
    path = tmp_path / "all.txt"
    path.write_text(" frequency frequency onoise_a onoise_b\n 1e6 1e6 2e-9 3e-9\n 1e7 1e7 4e-9 5e-9\n")
    columns = spice.read_output(path, spice.Output("all.txt", 2, named=True), "breakdown")
    assert list(columns) == ["frequency", "onoise_a", "onoise_b"]
    assert columns["onoise_b"] == pytest.approx([3e-9, 5e-9])


@pytest.mark.parametrize("text, message", [
    ("\n", "no line of vector names"),
    (" a b\n 1 2\n", "1 rows, the deck writes 2"),
    (" a b\n 1 2\n 3\n", "line 3 has 1 columns"),
    (" a b\n 1 2\n 3 x\n", "line 3 is not numbers"),
])
def test_a_short_or_garbled_named_output_fails(tmp_path, text, message):
    path = tmp_path / "all.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_output(path, spice.Output("all.txt", 2, named=True), "breakdown")


def test_after_reads_the_run_folder_in_the_worker(tmp_path):
    def first_line(deck, folder, outputs):
        return (folder / "out.txt").read_text().splitlines()[1].split()[1], outputs["out.txt"][0, 1]

    found = {deck.name: value for deck, value in
             spice.each([divider("d1", "1k"), divider("d3", "3k")], jobs=2, work=tmp_path, after=first_line)}
    assert float(found["d1"][0]) == pytest.approx(0.5, rel=1e-6)
    assert found["d3"][1] == pytest.approx(0.25, rel=1e-6)


def test_keep_going_yields_each_failure_and_runs_the_rest(tmp_path):
    broken = spice.Deck("broken", "broken\nv1 a 0 dc 1\nr1 a 0 nomodel_xyz\n.control\nop\n.endc\n.end\n", [])
    found = {deck.name: result for deck, result in
             spice.each([broken, divider("good", "1k")], jobs=1, work=tmp_path, keep_going=True)}
    assert isinstance(found["broken"], spice.SpiceError) and "deck broken" in str(found["broken"])
    assert found["good"]["out.txt"][0, 1] == pytest.approx(0.5, rel=1e-6)
