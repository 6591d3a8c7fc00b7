"""ngspice runs and their printed figures"""

import pytest

from ditlay import spice


def test_divider_prints_its_figure(tmp_path):
    deck = ("* divider\nv1 a 0 dc 1\nr1 a b 3k\nr2 b 0 1k\n"
            ".control\nop\nlet middle = v(b)\nprint middle\n.endc\n.end\n")
    value = spice.printed(spice.run(deck, tmp_path), "middle")
    print(f"middle = {value} V, hand 0.25 V")
    assert value == pytest.approx(0.25, rel=1e-6)


def test_missing_figure_fails():
    with pytest.raises(spice.SpiceError, match="printed no ohms"):
        spice.printed("volts = 1.0\n", "ohms")


def test_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="no number"):
        spice.printed("ohms = 12k?\n", "ohms")


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_figure_that_is_not_finite_fails(word):
    with pytest.raises(spice.SpiceError, match="no finite figure"):
        spice.printed(f"ohms = {word}\n", "ohms")


def test_failing_deck_fails(tmp_path):
    deck = "* unknown subcircuit\nx1 a 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.printed(spice.run(deck, tmp_path), "anything")


def test_relative_folder_runs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    deck = "* divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet middle = v(b)\nprint middle\n.endc\n.end\n"
    value = spice.printed(spice.run(deck, "runs/divider"), "middle")
    print(f"middle = {value} V from a run in the relative folder runs/divider")
    assert value == pytest.approx(0.5, rel=1e-6)
