"""Outputs of a run that ngspice leaves empty or cut, read through the batch runner."""

from pathlib import Path

import pytest

from crasize import spice

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("case, message", [("output_empty.txt", "empty"),
                                           ("output_cut.txt", "truncated, its last line has no end")])
def test_an_empty_or_cut_output_is_named_so(tmp_path, fake_ngspice, case, message):
    fake_ngspice(f'cp "{CASES / case}" out.txt\n')
    deck = spice.Deck("probe", "* probe\n.end\n", [spice.Output("out.txt", 2)])
    with pytest.raises(spice.SpiceError) as raised:
        spice.run([deck], jobs=1, work=tmp_path / "work")
    assert str(raised.value) == f"deck probe: out.txt: {message}"
