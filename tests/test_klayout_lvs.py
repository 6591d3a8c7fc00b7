"""The kit's KLayout LVS: verdicts from logs, counts, and real runs that match and that must not"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ditlay import klayout_lvs, tech
from ditlay.blocks import attenuator

ROOT = Path(__file__).resolve().parents[1]

# Rows of run_lvs.py's summary table, as it writes them into its main log
PASS_ROW = "20-Dec-2026 09:44:31 | INFO    | | Outcome          | Comparison mode: PASS (netlists match).        |"
FAIL_ROW = "20-Dec-2026 09:44:31 | INFO    | | Outcome          | Comparison mode: FAIL (netlists do not match). |"


def run_folder(tmp_path, *rows, name="lvs_run_2026_12_20_09_44_24.log"):
    """A run folder whose main log holds some rows."""
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / name).write_text("\n".join(("20-Dec-2026 09:44:24 | INFO    | Running SG13G2 LVS",) + rows) + "\n")
    return folder


def judged(tmp_path, *rows, returncode=0):
    result = klayout_lvs.judge("cell", run_folder(tmp_path, *rows), returncode)
    print(result.line())
    return result


def results(*verdicts):
    return [klayout_lvs.Result(f"cell{index}", verdict) for index, verdict in enumerate(verdicts)]


def built_copy(built, tmp_path, cell, edit=None):
    """A build folder of one cell's GDS and CDL view, the view changed by edit(text)."""
    folder = tmp_path / "build"
    for kind, suffix in (("gds", "gds"), ("cdl", "cdl")):
        (folder / kind).mkdir(parents=True, exist_ok=True)
        shutil.copy(built / kind / f"{cell}.{suffix}", folder / kind)
    if edit is not None:
        view = folder / "cdl" / f"{cell}.cdl"
        text = view.read_text()
        changed = edit(text)
        assert changed != text, "the edit changed nothing"
        view.write_text(changed)
        print(changed)
    return folder


def replaced(old, new):
    return lambda text: text.replace(old, new)


# Verdicts from a run's log


def test_a_pass_row_is_a_match(tmp_path):
    assert judged(tmp_path, PASS_ROW).verdict == "match"


def test_a_fail_row_is_a_mismatch(tmp_path):
    assert judged(tmp_path, FAIL_ROW).verdict == "mismatch"


def test_a_log_without_an_outcome_cannot_be_judged(tmp_path):
    result = judged(tmp_path, "20-Dec-2026 09:44:31 | ERROR   | KLayout LVS execution failed.")
    assert result.verdict == "error" and "no outcome row" in result.detail


def test_an_unknown_outcome_is_no_match(tmp_path):
    row = PASS_ROW.replace("Comparison mode: PASS (netlists match).", "Comparison mode: completed (no explicit")
    assert judged(tmp_path, row).verdict == "mismatch"


def test_two_outcome_rows_cannot_be_judged(tmp_path):
    result = judged(tmp_path, PASS_ROW, FAIL_ROW)
    assert result.verdict == "error" and "2 outcome rows" in result.detail


def test_a_crash_fails_even_with_a_pass_row(tmp_path):
    result = judged(tmp_path, PASS_ROW, returncode=1)
    assert result.verdict == "error" and "exited 1" in result.detail


def test_a_missing_log_cannot_be_judged(tmp_path):
    folder = tmp_path / "empty"
    folder.mkdir()
    result = klayout_lvs.judge("cell", folder, 0)
    print(result.line())
    assert result.verdict == "error" and "0 main logs" in result.detail


def test_two_main_logs_cannot_be_judged(tmp_path):
    run_folder(tmp_path, PASS_ROW)
    folder = run_folder(tmp_path, PASS_ROW, name="lvs_run_2026_12_20_09_45_00.log")
    result = klayout_lvs.judge("cell", folder, 0)
    print(result.line())
    assert result.verdict == "error" and "2 main logs" in result.detail


# Counts


def test_every_match_passes():
    line, holds = klayout_lvs.summary(results("match", "match", "not compared"))
    print(line)
    assert holds and line.startswith("klayout lvs: 2 of 2 cells with devices match")


@pytest.mark.parametrize("verdicts", [("match", "mismatch"), ("mismatch", "match"), ("error", "match"),
                                      ("match", "error")])
def test_one_miss_fails_in_either_order(verdicts):
    line, holds = klayout_lvs.summary(results(*verdicts))
    print(line)
    assert not holds and line.endswith("FAIL")


def test_nothing_compared_fails():
    line, holds = klayout_lvs.summary(results("not compared", "not compared"))
    print(line)
    assert not holds


def test_no_cells_fails():
    assert klayout_lvs.summary([]) == (
        "klayout lvs: 0 of 0 cells with devices match, 0 mismatch, 0 could not be judged, "
        "0 without devices not compared: FAIL", False)


# Cell lists


def test_the_cells_come_from_the_configuration():
    cells = klayout_lvs.configuration_cells(ROOT / "signoff" / "primitives.toml")
    print(f"{len(cells)} cells")
    assert "switch_cell_w700_f10" in cells and "decoder" in cells


@pytest.mark.parametrize("text, message", [(None, "configuration missing"), ("[library]\ncells = []\n", "empty"),
                                           ("name = 'x'\n", "no \\[library\\]"), ("[library\n", "no \\[library\\]")])
def test_a_missing_or_garbled_configuration_fails(tmp_path, text, message):
    path = tmp_path / "nokit.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(klayout_lvs.LvsError, match=message):
        klayout_lvs.configuration_cells(path)


def test_blocks_run_in_deep_mode():
    assert {"decoder", attenuator.SIZES[0].name} <= klayout_lvs.block_cells()
    assert "arm_n2_w200_f5" not in klayout_lvs.block_cells()


# Runs of the kit's deck


def test_a_missing_layout_or_view_cannot_be_judged(tmp_path):
    result = klayout_lvs.run_cell("resistor_array_s2_w2_l1", tmp_path, "flat")
    print(result.line())
    assert result.verdict == "error" and "missing" in result.detail


def test_a_cell_without_devices_is_not_compared(built, tmp_path):
    result = klayout_lvs.run_cell("substrate_ring_20x10", built_copy(built, tmp_path, "substrate_ring_20x10"), "flat")
    print(result.line())
    assert result.verdict == "not compared"


def test_a_built_array_matches(built, tmp_path):
    result = klayout_lvs.run_cell("resistor_array_s2_w2_l1", built_copy(built, tmp_path, "resistor_array_s2_w2_l1"),
                                  "flat")
    print(result.line())
    assert result.verdict == "match"


@pytest.mark.parametrize("cell, edit", [
    ("resistor_array_s2_w2_l1", replaced("w=2u l=1u", "w=4u l=1u")),
    ("resistor_array_s2_w2_l1", replaced("A=0.6084p P=3.12u", "A=1.2168p P=6.24u")),
    ("switch_cell_w40_f5", replaced("sg13_hv_nmos w=40u", "sg13_hv_nmos w=80u")),
    ("switch_cell_w40_f5", lambda text: text.replace("Rxrg G gate", "Rxrg VDD gate").replace("Rxrnw nwell VDD",
                                                                                          "Rxrnw nwell G")),
], ids=["array_unit_twice_as_wide", "array_tap_twice_as_large", "cell_device_twice_as_wide", "cell_g_and_vdd_swapped"])
def test_a_wrong_view_is_a_mismatch(built, tmp_path, cell, edit):
    result = klayout_lvs.run_cell(cell, built_copy(built, tmp_path, cell, edit), "flat")
    print(result.line())
    assert result.verdict == "mismatch"


def test_the_command_fails_when_nothing_is_compared(built, tmp_path):
    folder = built_copy(built, tmp_path, "nwell_ring_10x6")
    command = [sys.executable, "-m", "ditlay.klayout_lvs", "--build", str(folder), "nwell_ring_10x6"]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PDK": tech.KIT_NAME})
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "nwell_ring_10x6: not compared" in result.stdout
    assert result.stdout.rstrip().endswith("FAIL")
