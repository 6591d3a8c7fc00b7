"""Corner summary: worst insertion loss and least P1dB over the corners of the limits file"""

import shutil
import tomllib
from pathlib import Path

import pytest
from conftest import values_csv

from ditlay.measure import corner_summary, values

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "trcal_switch.limits.toml"

# The committed limits, read here apart from the module's reader
COMMITTED = tomllib.loads(LIMITS.read_text())
CORNERS = [corner["name"] for corner in COMMITTED["corner"]]
SPECS = {spec["name"]: spec for spec in COMMITTED["spec"]}
LOSS_ROWS = ("il_ant_rx", "il_tx_ant")

# Two unequal corner sets. In the first the worst loss is at ss_hot and the
# least P1dB at ff_hot; in the second the worst loss is at ff_cold and the
# least P1dB at ss_cold. Each corner's value differs from every other's, so a
# wrong pick gives a wrong value.
SET_SS_HOT = {
    "il_ant_rx": {"tt": 0.79, "ss_hot": 0.93, "ss_cold": 0.71, "ff_hot": 0.86, "ff_cold": 0.70},
    "il_tx_ant": {"tt": 0.73, "ss_hot": 0.88, "ss_cold": 0.65, "ff_hot": 0.80, "ff_cold": 0.64},
    "p1db_tx_ant": {"tt": 19.2, "ss_hot": 18.1, "ss_cold": 19.8, "ff_hot": 17.4, "ff_cold": 18.6},
}
SET_FF_COLD = {
    "il_ant_rx": {"tt": 0.81, "ss_hot": 0.95, "ss_cold": 0.77, "ff_hot": 0.90, "ff_cold": 1.02},
    "il_tx_ant": {"tt": 0.76, "ss_hot": 0.91, "ss_cold": 0.72, "ff_hot": 0.84, "ff_cold": 0.97},
    "p1db_tx_ant": {"tt": 18.3, "ss_hot": 17.9, "ss_cold": 16.2, "ff_hot": 16.8, "ff_cold": 19.5},
}
EXPECTED = {
    "ss_hot": (SET_SS_HOT, {"il_ant_rx": ("ss_hot", 0.93), "il_tx_ant": ("ss_hot", 0.88),
                            "p1db_tx_ant": ("ff_hot", 17.4)}),
    "ff_cold": (SET_FF_COLD, {"il_ant_rx": ("ff_cold", 1.02), "il_tx_ant": ("ff_cold", 0.97),
                              "p1db_tx_ant": ("ss_cold", 16.2)}),
}


def copy(rows):
    return {row: dict(corners) for row, corners in rows.items()}


def reversed_rows(rows):
    """The same rows with every line of the file in the other order."""
    return {row: dict(reversed(list(rows[row].items()))) for row in reversed(list(rows))}


def ordered(rows, order):
    return copy(rows) if order == "as listed" else reversed_rows(rows)


def run(capsys, path, limits=LIMITS):
    """Exit code and printed lines of the check."""
    code = corner_summary.main([str(path), "--limits", str(limits)])
    out = capsys.readouterr().out
    print(out, flush=True)
    return code, out.splitlines()


def test_fixtures_hold_the_committed_corners():
    for rows in (SET_SS_HOT, SET_FF_COLD):
        for row, corners in rows.items():
            assert sorted(corners) == sorted(CORNERS), f"{row}: the fixture's corners are not {CORNERS}"


# Worst and least corner


@pytest.mark.parametrize("order", ["as listed", "reversed"])
@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_worst_loss_and_least_p1db_on_unequal_corner_sets_in_both_orders(tmp_path, capsys, name, order):
    rows, expected = EXPECTED[name]
    path = values_csv(tmp_path, ordered(rows, order))
    corners, limits = corner_summary.read_limits(LIMITS)
    lines, verdicts, failures = corner_summary.summarise(values.read_values(path), corners, limits)
    print("\n".join(lines), flush=True)
    assert failures == []
    for row, (corner, value) in expected.items():
        assert verdicts[row].corner == corner, row
        assert verdicts[row].value == pytest.approx(value), row
        assert verdicts[row].netlist == "schematic"

    code, printed = run(capsys, path)
    assert code == 0
    assert printed[-1].startswith("corner summary: PASS: ")
    for row, (corner, value) in expected.items():
        word = "worst" if row in LOSS_ROWS else "least"
        assert f"{row} {word} {value:g} " in printed[-1] and f" at {corner} (schematic)" in printed[-1]
        # one line for every corner of the row, and the row's verdict
        for listed in CORNERS:
            assert any(line.startswith(f"{row} at {listed} (schematic): ") for line in printed), (row, listed)
        assert any(line.startswith(f"{row}: {word} {value:g} ") and line.endswith(": met") for line in printed)


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_a_tie_goes_to_the_first_corner_of_the_limits_file_in_either_order(tmp_path, order):
    rows = copy(SET_SS_HOT)
    rows["il_ant_rx"]["ff_cold"] = rows["il_ant_rx"]["ss_hot"]
    rows["p1db_tx_ant"]["tt"] = rows["p1db_tx_ant"]["ff_hot"]
    path = values_csv(tmp_path, ordered(rows, order))
    corners, limits = corner_summary.read_limits(LIMITS)
    verdicts = corner_summary.summarise(values.read_values(path), corners, limits)[1]
    assert verdicts["il_ant_rx"].corner == min("ss_hot", "ff_cold", key=CORNERS.index)
    assert verdicts["p1db_tx_ant"].corner == min("ff_hot", "tt", key=CORNERS.index)


# Limits of the committed file


def edge_cases():
    """Each summarised row's limit from the committed file, with a value just past it, just inside and on it.

    A value on its limit is met, as signoff judges a row.
    """
    cases = []
    for row in LOSS_ROWS:
        limit = SPECS[row]["max"]
        cases += [(row, round(limit + 0.0001, 6), 1), (row, round(limit - 0.0001, 6), 0), (row, limit, 0)]
    limit = SPECS["p1db_tx_ant"]["min"]
    cases += [("p1db_tx_ant", round(limit - 0.001, 6), 1), ("p1db_tx_ant", round(limit + 0.001, 6), 0),
              ("p1db_tx_ant", limit, 0)]
    return cases


@pytest.mark.parametrize("row, value, code", edge_cases())
def test_value_just_past_and_just_inside_the_committed_limit(tmp_path, capsys, row, value, code):
    rows = copy(SET_SS_HOT)
    rows[row]["ss_cold"] = value
    code_run, printed = run(capsys, values_csv(tmp_path, rows))
    assert code_run == code
    verdict = [line for line in printed if line.startswith(f"{row}: worst") or line.startswith(f"{row}: least")]
    assert len(verdict) == 1
    assert f" {value:g} " in verdict[0] and " at ss_cold (schematic)" in verdict[0]
    assert verdict[0].endswith(": NOT MET" if code else ": met")
    assert printed[-1].startswith("corner summary: FAIL: " if code else "corner summary: PASS: ")


# Values that fail


@pytest.mark.parametrize("change", ["missing corner", "missing row", "garbled value", "nan", "infinite value",
                                    "empty value"])
def test_missing_or_garbled_values_fail(tmp_path, capsys, change):
    rows = copy(SET_FF_COLD)
    if change == "missing corner":
        del rows["p1db_tx_ant"]["ff_cold"]
    elif change == "missing row":
        del rows["il_tx_ant"]
    elif change == "garbled value":
        rows["il_ant_rx"]["tt"] = "low"
    elif change == "nan":
        rows["p1db_tx_ant"]["tt"] = "nan"
    elif change == "infinite value":
        rows["il_tx_ant"]["ss_hot"] = "inf"
    else:
        rows["il_tx_ant"]["ss_hot"] = ""
    code, printed = run(capsys, values_csv(tmp_path, rows))
    assert code == 1
    assert printed[-1].startswith("corner summary: FAIL: ")
    if change == "missing corner":
        assert "p1db_tx_ant holds no value at corner ff_cold" in printed[-1]
    if change == "missing row":
        assert "no row il_tx_ant" in printed[-1]


def test_every_missing_corner_is_named(tmp_path, capsys):
    rows = copy(SET_SS_HOT)
    del rows["il_ant_rx"]["tt"]
    del rows["il_tx_ant"]["ff_hot"]
    code, printed = run(capsys, values_csv(tmp_path, rows))
    assert code == 1
    assert "il_ant_rx holds no value at corner tt" in printed[-1]
    assert "il_tx_ant holds no value at corner ff_hot" in printed[-1]


def test_missing_values_file_fails(tmp_path, capsys):
    code, printed = run(capsys, tmp_path / "values.csv")
    assert code == 1
    assert printed[-1].startswith("corner summary: FAIL: no values file")


@pytest.mark.parametrize("text", [None, "[[corner]\nname = 'tt'\n"])
def test_missing_or_garbled_limits_file_fails(tmp_path, capsys, text):
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    code, printed = run(capsys, values_csv(tmp_path, SET_SS_HOT), limits)
    assert code == 1
    assert printed[-1].startswith("corner summary: FAIL: ")


# Netlists and entries of no listed corner


def test_corner_from_two_netlists_fails(tmp_path, capsys):
    path = values_csv(tmp_path, SET_SS_HOT)
    path.write_text(path.read_text() + "il_ant_rx,ss_cold,0.70,dB,extracted\n")
    code, printed = run(capsys, path)
    assert code == 1
    assert "il_ant_rx holds corner ss_cold from two netlists, extracted and schematic" in printed[-1]
    assert "il_ant_rx at ss_cold (extracted): 0.7 dB" in printed
    assert "il_ant_rx at ss_cold (schematic): 0.71 dB" in printed


def test_netlist_of_every_row_is_printed(tmp_path, capsys):
    code, printed = run(capsys, values_csv(tmp_path, SET_SS_HOT, netlist="extracted"))
    assert code == 0
    for row in SET_SS_HOT:
        assert f"{row}: values of the extracted netlist" in printed
    assert "il_ant_rx worst 0.93 dB at ss_hot (extracted)" in printed[-1]


def test_entries_of_no_listed_corner_are_printed_and_left_out(tmp_path, capsys):
    # Mismatch samples beyond every limit: printed, but no corner of the list
    rows = copy(SET_SS_HOT)
    rows["il_ant_rx"]["tt sample 3"] = 9.0
    rows["p1db_tx_ant"]["tt sample 3"] = 1.0
    code, printed = run(capsys, values_csv(tmp_path, rows))
    assert code == 0
    assert ("il_ant_rx at tt sample 3 (schematic): 9 dB: no corner of the limits file, left out of the worst"
            in printed)
    assert "p1db_tx_ant: values of the schematic netlist, and 1 entry of no listed corner" in printed
    assert "il_ant_rx worst 0.93 dB at ss_hot" in printed[-1]
    assert "p1db_tx_ant least 17.4 dBm at ff_hot" in printed[-1]


def test_a_misspelt_corner_is_no_corner(tmp_path, capsys):
    rows = copy(SET_SS_HOT)
    rows["il_tx_ant"]["ss-hot"] = rows["il_tx_ant"].pop("ss_hot")
    code, printed = run(capsys, values_csv(tmp_path, rows))
    assert code == 1
    assert any(line.startswith("il_tx_ant at ss-hot (schematic): ") for line in printed)
    assert "il_tx_ant holds no value at corner ss_hot" in printed[-1]


# Limits and corners are read, not typed


OWN_LIMITS = """
kind = "analog"

[[corner]]
name = "typical"

[[corner]]
name = "slow_warm"

[[corner]]
name = "fast_frozen"

[[spec]]
name = "il_ant_rx"
figure = "sp.il_ant_rx_db"
max = 0.9
unit = "dB"

[[spec]]
name = "il_tx_ant"
figure = "sp.il_tx_ant_db"
max = 2.0
unit = "dB"

[[spec]]
name = "p1db_tx_ant"
figure = "p1db.p1db_tx_ant_dbm"
min = 20
unit = "dBm"
"""

OWN_ROWS = {
    "il_ant_rx": {"typical": 0.70, "slow_warm": 0.85, "fast_frozen": 0.60},
    "il_tx_ant": {"typical": 1.70, "slow_warm": 1.95, "fast_frozen": 1.60},
    "p1db_tx_ant": {"typical": 22.0, "slow_warm": 21.0, "fast_frozen": 20.5},
}


def own_limits(folder, text=OWN_LIMITS):
    path = folder / "own.limits.toml"
    path.write_text(text)
    return path


def test_limits_and_corners_of_another_file_are_read(tmp_path, capsys):
    limits = own_limits(tmp_path)
    corners, read = corner_summary.read_limits(limits)
    assert corners == ["typical", "slow_warm", "fast_frozen"]
    assert {row: (limit.bound, limit.value) for row, limit in read.items()} == {
        "il_ant_rx": ("max", 0.9), "il_tx_ant": ("max", 2.0), "p1db_tx_ant": ("min", 20.0)}

    # il_tx_ant at 1.95 and p1db at 20.5 pass these limits and fail the committed ones
    code, printed = run(capsys, values_csv(tmp_path, OWN_ROWS), limits)
    assert code == 0
    assert printed[0] == f"corners of {limits}: typical, slow_warm, fast_frozen"
    assert "il_tx_ant: worst 1.95 dB at slow_warm (schematic), max 2 dB: met" in printed
    assert "p1db_tx_ant: least 20.5 dBm at fast_frozen (schematic), min 20 dBm: met" in printed
    code, printed = run(capsys, values_csv(tmp_path, OWN_ROWS))
    assert code == 1


def test_limits_of_another_file_fail_a_value_that_the_committed_ones_pass(tmp_path, capsys):
    rows = copy(OWN_ROWS)
    rows["il_ant_rx"]["slow_warm"] = 0.95
    code, printed = run(capsys, values_csv(tmp_path, rows), own_limits(tmp_path))
    assert code == 1
    assert "il_ant_rx: worst 0.95 dB at slow_warm (schematic), max 0.9 dB: NOT MET" in printed
    assert "il_ant_rx worst 0.95 dB at slow_warm, over its max 0.9 dB" in printed[-1]


def test_corners_of_the_committed_file_outside_another_file_are_left_out(tmp_path, capsys):
    # The committed corners' values, with the other file's corners added: only the latter count
    rows = copy(OWN_ROWS)
    for row in rows:
        rows[row].update(SET_FF_COLD[row])
    code, printed = run(capsys, values_csv(tmp_path, rows), own_limits(tmp_path))
    assert code == 0  # il_ant_rx at ff_cold, 1.02, is over 0.9, and P1dB is under 20 at every committed corner
    assert "il_ant_rx: worst 0.85 dB at slow_warm (schematic), max 0.9 dB: met" in printed
    assert "il_tx_ant: worst 1.95 dB at slow_warm (schematic), max 2 dB: met" in printed
    assert "p1db_tx_ant: least 20.5 dBm at fast_frozen (schematic), min 20 dBm: met" in printed


@pytest.mark.parametrize("change", ["no corner", "no p1db row", "no max", "min in place of max", "nan limit",
                                    "corner twice"])
def test_limits_file_without_what_the_check_needs_fails(tmp_path, capsys, change):
    text = OWN_LIMITS
    if change == "no corner":
        text = text.replace("[[corner]]\n", "[[unused]]\n")
    elif change == "no p1db row":
        text = text.replace('name = "p1db_tx_ant"', 'name = "p1db_rx_ant"')
    elif change == "no max":
        text = text.replace("max = 2.0\n", "")
    elif change == "min in place of max":
        text = text.replace("max = 2.0\n", "min = 2.0\n")
    elif change == "nan limit":
        text = text.replace("max = 2.0\n", "max = nan\n")
    else:
        text = text.replace('name = "fast_frozen"', 'name = "typical"')
    code, printed = run(capsys, values_csv(tmp_path, OWN_ROWS), own_limits(tmp_path, text))
    assert code == 1
    assert printed[-1].startswith("corner summary: FAIL: ")
    assert len(printed) == 1


def test_check_types_no_corner_name():
    source = (ROOT / "ditlay" / "measure" / "corner_summary.py").read_text()
    for corner in CORNERS:
        assert f'"{corner}"' not in source and f"'{corner}'" not in source, corner


# Default paths


def test_default_paths_are_the_sign_off_values_and_the_committed_limits(tmp_path, monkeypatch, capsys):
    # The project's root holds a sign-off run's values of its own, so the defaults are tried in tmp_path
    (tmp_path / corner_summary.LIMITS).parent.mkdir(parents=True)
    shutil.copy(LIMITS, tmp_path / corner_summary.LIMITS)
    (tmp_path / values.VALUES).parent.mkdir(parents=True)
    assert values_csv(tmp_path / values.VALUES.parent, SET_FF_COLD) == tmp_path / values.VALUES
    monkeypatch.chdir(tmp_path)
    assert corner_summary.main([]) == 0
    printed = capsys.readouterr().out.splitlines()
    print("\n".join(printed), flush=True)
    assert printed[0] == f"corners of {corner_summary.LIMITS}: {', '.join(CORNERS)}"
    assert printed[1] == f"values of {values.VALUES}"
    assert printed[-1].startswith("corner summary: PASS: ")
