"""Design point of the switch: read and refused"""

from decimal import Decimal

import pytest

from ditlay import design

COMMITTED = design.PATH.read_text()


def write(tmp_path, text):
    path = tmp_path / "trcal_switch.toml"
    path.write_text(text)
    return path


def test_committed_design_point():
    point = design.read()
    print(f"design point: stack {point.stack}, series {point.series.name}, cal series {point.cal_series.name}, "
          f"shunt {point.shunt.name}, DC block {point.dc_block_pf} pF, attenuator {point.attenuator_db} dB", flush=True)
    assert point.stack == 2
    assert point.series.width == 700
    assert point.shunt.width == 500
    assert point.series.rg == point.shunt.rg == 6000
    assert point.attenuator_db == Decimal("18.5")


@pytest.mark.parametrize("old, new", [
    ("stack = 2\n", ""),
    ("[bias]\nrg = 6000\n", "[bias]\n"),
    ("[cal]\n", "[calibration]\n"),
    ("fingers = 70", "fingers = \"seventy\""),
    ("fingers = 70", "fingers = 70.5"),
    ("fingers = 70", "fingers = true"),
    ("rg = 6000", "rg = -6000"),
    ("rg = 6000", "rg = 0"),
    ("attenuator_db = 18.5", "attenuator_db = 18.5\nloss = 20"),
    ("stack = 2", "stack = 2\nspare = 1"),
    ("finger_width = 10\nfingers = 70", "finger_width = 10.001\nfingers = 70"),
    ("stack = 2", "stack = [2"),
])
def test_missing_or_garbled_entry_is_refused(tmp_path, old, new):
    assert old in COMMITTED
    with pytest.raises(design.DesignError) as error:
        design.read(write(tmp_path, COMMITTED.replace(old, new, 1)))
    print(f"{old.strip()!r} as {new.strip()!r}: {error.value}", flush=True)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(design.DesignError, match="missing"):
        design.read(tmp_path / "absent.toml")
