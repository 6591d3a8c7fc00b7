"""Wide-line space check: limits, orders, bad input and every built cell"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ditlay import tech, wide_space

ROOT = Path(__file__).resolve().parents[1]

# Rule values of the kit's table, in um, that the cases below sit beside
MN_E, MN_E_WIDTH, MN_E_RUN = 0.24, 0.39, 1.0
M1_E, M1_E_WIDTH = 0.22, 0.3
MN_F, MN_F_WIDTH, MN_F_RUN = 0.6, 10.0, 10.0


# Helpers


def two_lines(folder, layer, left_width, right_width, space, run, left_run=None, name="lines"):
    """A GDS of two upright lines on one layer, side by side over run um (the left one left_run long)."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    index = layout.layer(*tech.kit().layer(layer))
    left_run = run if left_run is None else left_run
    cell.shapes(index).insert(db.DBox(0, 0, left_width, left_run))
    cell.shapes(index).insert(db.DBox(left_width + space, 0, left_width + space + right_width, run))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def faults_of(path):
    findings = wide_space.check_file(path)
    for finding in findings:
        print(finding.line(), flush=True)
    return [fault for finding in findings for fault in finding.faults]


def run_check(*paths):
    command = [sys.executable, "-m", "ditlay.wide_space", *map(str, paths)]
    print("running", " ".join(command[1:]), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "PDK": tech.KIT_NAME})
    print(result.stdout, result.stderr)
    return result.returncode, result.stdout + result.stderr


# Rule table


def test_rules_come_from_the_kit():
    rules = {rule.name: rule for rule in wide_space.rules()}
    print({name: (rule.space, rule.width, rule.run) for name, rule in rules.items()})
    assert set(rules) == {f"M{number}.{letter}" for number in range(1, 6) for letter in "ef"}
    assert (rules["M2.e"].space, rules["M2.e"].width, rules["M2.e"].run) == (240, 390, 1000)
    assert (rules["M1.e"].space, rules["M1.e"].width, rules["M1.e"].run) == (220, 300, 1000)
    assert (rules["M5.f"].space, rules["M5.f"].width, rules["M5.f"].run) == (600, 10000, 10000)


# Space just past the limit, on every layer


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_two_wide_lines_just_inside_the_space_fail(tmp_path, layer):
    # Two wide lines are the pair that the kit's deck passes
    path = two_lines(tmp_path, layer, 0.7, 0.7, MN_E - 0.01, 2.0)
    found = faults_of(path)
    assert len(found) == 1
    assert f"M{layer[-1]}.e" in found[0] and "0.230 um" in found[0]


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_two_wide_lines_at_the_space_pass(tmp_path, layer):
    assert faults_of(two_lines(tmp_path, layer, 0.7, 0.7, MN_E, 2.0)) == []


def test_metal1_takes_its_own_values(tmp_path):
    assert len(faults_of(two_lines(tmp_path, "Metal1", M1_E_WIDTH + 0.01, 0.2, M1_E - 0.01, 2.0, name="under"))) == 1
    assert faults_of(two_lines(tmp_path, "Metal1", M1_E_WIDTH + 0.01, 0.2, M1_E, 2.0, name="at")) == []
    assert faults_of(two_lines(tmp_path, "Metal1", M1_E_WIDTH, 0.2, M1_E - 0.01, 2.0, name="narrow")) == []


# Width just past the limit, with the wide line on either side


@pytest.mark.parametrize("order", ["wide left", "wide right"])
def test_a_line_just_wider_than_the_width_takes_the_space(tmp_path, order):
    wide, narrow = MN_E_WIDTH + 0.01, 0.2
    widths = (wide, narrow) if order == "wide left" else (narrow, wide)
    found = faults_of(two_lines(tmp_path, "Metal2", *widths, MN_E - 0.01, 2.0))
    assert len(found) == 1 and "M2.e" in found[0]


@pytest.mark.parametrize("order", ["wide left", "wide right"])
def test_lines_at_the_width_keep_the_plain_space(tmp_path, order):
    widths = (MN_E_WIDTH, 0.2) if order == "wide left" else (0.2, MN_E_WIDTH)
    assert faults_of(two_lines(tmp_path, "Metal2", *widths, MN_E - 0.01, 2.0)) == []


# Run just past the limit


def test_a_run_just_over_the_limit_takes_the_space(tmp_path):
    assert len(faults_of(two_lines(tmp_path, "Metal2", 0.7, 0.7, MN_E - 0.01, MN_E_RUN + 0.01))) == 1


def test_a_run_at_the_limit_keeps_the_plain_space(tmp_path):
    assert faults_of(two_lines(tmp_path, "Metal2", 0.7, 0.7, MN_E - 0.01, MN_E_RUN)) == []


@pytest.mark.parametrize("order", ["short left", "short right"])
def test_the_run_is_the_shorter_line(tmp_path, order):
    # The left line is the short one, or the two lines swap places by lengths
    left_run, run = (MN_E_RUN, 5.0) if order == "short left" else (5.0, MN_E_RUN)
    assert faults_of(two_lines(tmp_path, "Metal2", 0.7, 0.7, MN_E - 0.01, run, left_run=left_run)) == []
    left_run, run = (MN_E_RUN + 0.01, 5.0) if order == "short left" else (5.0, MN_E_RUN + 0.01)
    path = two_lines(tmp_path, "Metal2", 0.7, 0.7, MN_E - 0.01, run, left_run=left_run, name="longer")
    assert len(faults_of(path)) == 1


# Rule f: very wide lines


def test_very_wide_lines_take_rule_f(tmp_path):
    wide = MN_F_WIDTH + 0.01
    found = faults_of(two_lines(tmp_path, "Metal3", wide, wide, MN_F - 0.01, MN_F_RUN + 0.01, name="under"))
    assert len(found) == 1 and "M3.f" in found[0]
    assert faults_of(two_lines(tmp_path, "Metal3", wide, wide, MN_F, MN_F_RUN + 0.01, name="at")) == []
    assert faults_of(two_lines(tmp_path, "Metal3", wide, wide, MN_F - 0.01, MN_F_RUN, name="short")) == []
    assert faults_of(two_lines(tmp_path, "Metal3", MN_F_WIDTH, wide, MN_F - 0.01, MN_F_RUN + 0.01, name="one")) != []
    assert faults_of(two_lines(tmp_path, "Metal3", MN_F_WIDTH, MN_F_WIDTH, MN_F - 0.01, MN_F_RUN + 0.01,
                               name="neither")) == []


# Command line and bad input


def test_command_line_passes_clean_and_fails_close_lines(tmp_path):
    clean = two_lines(tmp_path, "Metal2", 0.7, 0.7, MN_E, 2.0, name="clean")
    close = two_lines(tmp_path, "Metal2", 0.7, 0.7, MN_E - 0.01, 2.0, name="close")
    code, text = run_check(clean)
    assert code == 0 and "wide-line space check: PASS" in text
    code, text = run_check(clean, close)
    assert code == 1 and "wide-line space close: FAIL" in text and "1 failed" in text


def test_missing_file_fails(tmp_path):
    code, text = run_check(tmp_path / "absent.gds")
    assert code == 1 and "layout missing" in text and "wide-line space check: FAIL" in text


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is not a GDS stream\n")
    code, text = run_check(garbled)
    assert code == 1 and "wide-line space check: FAIL" in text and "1 not read" in text


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    code, text = run_check(path)
    assert code == 1 and "holds no cell" in text


def test_no_file_given_fails():
    assert wide_space.check_files([], out=print) is False
    code, _ = run_check()
    assert code == 2


def test_missing_rule_fails(monkeypatch):
    monkeypatch.delitem(tech.kit().rules, "Mn_e_cr")
    with pytest.raises(wide_space.WideSpaceError, match="Mn_e_cr"):
        wide_space.rules()


# Every built cell


def test_every_built_cell_keeps_the_wide_line_space(built):
    paths = sorted((built / "gds").glob("*.gds"))
    print(f"checking {len(paths)} built layouts", flush=True)
    assert paths
    assert wide_space.check_files([str(path) for path in paths])
