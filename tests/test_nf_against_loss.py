"""NF against loss check"""

import io
import math
from contextlib import redirect_stdout

import pytest
from conftest import values_csv

from ditlay.measure import nf_against_loss, values

# Rows of each path: noise figure, loss, return loss at the output
PATH_ROWS = {
    "Ant to Rx": ("nf_ant_rx", "il_ant_rx", "rl_rx_rxmode"),
    "Tx to Ant": ("nf_tx_ant", "il_tx_ant", "rl_ant_txmode"),
    "Cal to Rx": ("nf_cal_rx", "loss_cal_rx", "rl_rx_calmode"),
}

# Loss and return loss in dB of a correct switch at each path and corner
SWITCH = {
    ("Ant to Rx", "tt"): (0.80, 18.0),
    ("Ant to Rx", "ss_hot"): (0.90, 17.0),
    ("Tx to Ant", "tt"): (0.85, 16.0),
    ("Tx to Ant", "ss_hot"): (0.95, 15.5),
    ("Cal to Rx", "tt"): (20.0, 14.0),
    ("Cal to Rx", "ss_hot"): (20.3, 13.5),
}

PLACES = list(SWITCH)


def return_loss(reflection):
    """Return loss in dB of an output whose |S22| is reflection."""
    return -20 * math.log10(reflection)


def available_loss(loss, return_loss_db):
    """IL + 10 log10(1 - |S22|^2), with |S22|^2 taken as 10^(-RL/10)."""
    return loss + 10 * math.log10(1 - 10 ** (-return_loss_db / 10))


def switch(changes=None):
    """Rows of a switch whose NF is its available-gain loss, with {(path, corner): (NF, IL, RL)} changed."""
    rows = {name: {} for names in PATH_ROWS.values() for name in names}
    for (path, corner), (loss, return_loss_db) in SWITCH.items():
        noise_figure = available_loss(loss, return_loss_db)
        if changes and (path, corner) in changes:
            noise_figure, loss, return_loss_db = changes[(path, corner)]
        noise_row, loss_row, return_row = PATH_ROWS[path]
        rows[noise_row][corner] = noise_figure
        rows[loss_row][corner] = loss
        rows[return_row][corner] = return_loss_db
    return rows


def reversed_rows(rows):
    """The same rows with rows and corners in the opposite order."""
    return {row: dict(reversed(list(corners.items()))) for row, corners in reversed(list(rows.items()))}


def result_at(results, path, corner):
    """The comparison of one path at one corner."""
    found = [result for result in results if result["path"] == path and result["corner"] == f"{corner} (schematic)"]
    assert len(found) == 1, f"{len(found)} comparisons of {path} at {corner}"
    return found[0]


def run(argument):
    """Exit code and printed lines of the check, printed again as the test's progress."""
    output = io.StringIO()
    with redirect_stdout(output):
        code = nf_against_loss.main([str(argument)])
    print(output.getvalue(), end="", flush=True)
    return code, output.getvalue().splitlines()


def compared(tmp_path, rows):
    return nf_against_loss.compare(values.read_values(values_csv(tmp_path, rows)))


# Limits


def test_limits_are_those_of_the_specification_and_the_review():
    print(f"window {nf_against_loss.WINDOW_DB} dB, available-gain loss {nf_against_loss.AVAILABLE_DB} dB", flush=True)
    assert nf_against_loss.WINDOW_DB == 0.3
    assert nf_against_loss.AVAILABLE_DB == 0.05


# A correct switch


def test_correct_switch_passes_and_prints_every_corner(tmp_path):
    code, lines = run(values_csv(tmp_path, switch()))
    assert code == 0
    assert len(lines) == len(SWITCH) + 3
    for path, corner in SWITCH:
        assert any(line.startswith(f"{path} at {corner} (schematic): NF ") and "mismatch -" in line
                   and line.endswith(": holds") for line in lines), f"{path} at {corner}"
    assert lines[-3].startswith("worst NF - IL ")
    assert lines[-2].startswith("worst NF - available-gain loss ")
    assert lines[-1].startswith("nf against loss: PASS: ")


# |S22| either side of the window

# The edge of the 0.3 dB window on a correct switch is at |S22| = 0.2584, 11.76 dB
# of return loss. Finding R4 of the plan's design review names 0.26 and 0.30 as
# the two sides of the window, but 0.26 already lies 0.004 dB outside it, so
# 0.25 is the case inside.


@pytest.mark.parametrize("reflection, nf_minus_loss, code", [
    (0.25, -0.2803, 0),
    (0.26, -0.3040, 1),
    (0.30, -0.4096, 1),
])
def test_reflection_either_side_of_the_window(tmp_path, reflection, nf_minus_loss, code):
    print(f"|S22| {reflection}: NF - IL should be {nf_minus_loss} dB", flush=True)
    loss, return_loss_db = 0.80, return_loss(reflection)
    changes = {("Ant to Rx", "tt"): (available_loss(loss, return_loss_db), loss, return_loss_db)}
    result = result_at(compared(tmp_path, switch(changes)), "Ant to Rx", "tt")
    assert result["nf_minus_il"] == pytest.approx(nf_minus_loss, abs=1e-4)
    assert result["nf_minus_available"] == pytest.approx(0, abs=1e-12)
    assert result["within_available"]
    assert result["within_window"] == (code == 0)
    assert run(values_csv(tmp_path, switch(changes)))[0] == code


def test_lossless_mismatched_two_port_fails_the_window_only(tmp_path):
    # |S22| = 0.5 and |S21|^2 = 1 - |S22|^2 = 0.75, so IL = 1.2494 dB and NF = 0 dB
    loss = -10 * math.log10(0.75)
    changes = {("Tx to Ant", "ss_hot"): (0.0, loss, return_loss(0.5))}
    print(f"lossless two-port: IL {loss:.4f} dB, NF 0 dB", flush=True)
    result = result_at(compared(tmp_path, switch(changes)), "Tx to Ant", "ss_hot")
    assert result["available"] == pytest.approx(0, abs=1e-12)
    assert result["within_available"]
    assert not result["within_window"]
    code, lines = run(values_csv(tmp_path, switch(changes)))
    assert code == 1
    assert lines[-1].startswith("nf against loss: FAIL: NF - IL -1.2494 dB on Tx to Ant at ss_hot (schematic)")
    assert "available-gain loss" not in lines[-1]


# Each limit at its edge


@pytest.mark.parametrize("difference, code", [(-0.2999, 0), (-0.3001, 1)])
def test_window_just_held_and_just_passed_below(tmp_path, difference, code):
    # A mismatch term equal to NF - IL puts NF on the available-gain loss, so only the window decides
    loss = 0.80
    return_loss_db = -10 * math.log10(1 - 10 ** (difference / 10))
    changes = {("Cal to Rx", "tt"): (loss + difference, loss, return_loss_db)}
    print(f"NF - IL {difference} dB at {return_loss_db:.4f} dB of return loss", flush=True)
    result = result_at(compared(tmp_path, switch(changes)), "Cal to Rx", "tt")
    assert result["nf_minus_available"] == pytest.approx(0, abs=1e-9)
    assert result["within_window"] == (code == 0)
    assert run(values_csv(tmp_path, switch(changes)))[0] == code


@pytest.mark.parametrize("difference, within", [(0.2999, True), (0.3001, False)])
def test_window_just_held_and_just_passed_above(tmp_path, difference, within):
    # The mismatch term is never positive, so NF this far above IL also fails the
    # available-gain comparison, and the window's own verdict is asserted instead
    loss, return_loss_db = 0.80, 40.0
    changes = {("Ant to Rx", "ss_hot"): (loss + difference, loss, return_loss_db)}
    print(f"NF - IL +{difference} dB, window only", flush=True)
    result = result_at(compared(tmp_path, switch(changes)), "Ant to Rx", "ss_hot")
    assert result["nf_minus_il"] == pytest.approx(difference, abs=1e-9)
    assert result["within_window"] == within
    assert not result["within_available"]


@pytest.mark.parametrize("difference, code", [(0.0499, 0), (0.0501, 1), (-0.0499, 0), (-0.0501, 1)])
def test_available_gain_limit_just_held_and_just_passed(tmp_path, difference, code):
    loss, return_loss_db = 0.80, 18.0
    changes = {("Tx to Ant", "tt"): (available_loss(loss, return_loss_db) + difference, loss, return_loss_db)}
    print(f"NF - available-gain loss {difference:+} dB with the window met", flush=True)
    result = result_at(compared(tmp_path, switch(changes)), "Tx to Ant", "tt")
    assert result["nf_minus_available"] == pytest.approx(difference, abs=1e-9)
    assert result["within_window"]
    assert result["within_available"] == (code == 0)
    assert run(values_csv(tmp_path, switch(changes)))[0] == code


# Worst difference


@pytest.mark.parametrize("order", ["as written", "reversed"])
@pytest.mark.parametrize("path, corner", PLACES)
def test_worst_difference_is_found_wherever_it_lies(tmp_path, order, path, corner):
    # 11.9 dB of return loss is the lowest of any place, and NF 0.04 dB over the
    # available-gain loss the farthest from it, so both worst differences lie here
    loss, return_loss_db = SWITCH[(path, corner)][0], 11.9
    changes = {(path, corner): (available_loss(loss, return_loss_db) + 0.04, loss, return_loss_db)}
    rows = switch(changes)
    if order == "reversed":
        rows = reversed_rows(rows)
    print(f"worst at {path} {corner}, rows {order}", flush=True)
    results = compared(tmp_path, rows)
    for key in ("nf_minus_il", "nf_minus_available"):
        found = nf_against_loss.worst(results, key)
        assert (found["path"], found["corner"]) == (path, f"{corner} (schematic)"), key
    code, lines = run(values_csv(tmp_path, rows))
    assert code == 0
    worst_window = nf_against_loss.mismatch_db(11.9) + 0.04
    assert lines[-3] == f"worst NF - IL {worst_window:+.4f} dB on {path} at {corner} (schematic), limit 0.3 dB"
    assert lines[-2] == f"worst NF - available-gain loss +0.0400 dB on {path} at {corner} (schematic), limit 0.05 dB"


def test_each_worst_difference_is_found_apart_from_the_other(tmp_path):
    # The least return loss on Tx to Ant at ss_hot, NF 0.045 dB under the available-gain loss on Cal to Rx at tt
    loss = SWITCH[("Tx to Ant", "ss_hot")][0]
    cal_loss, cal_return_loss = SWITCH[("Cal to Rx", "tt")]
    changes = {
        ("Tx to Ant", "ss_hot"): (available_loss(loss, 11.9), loss, 11.9),
        ("Cal to Rx", "tt"): (available_loss(cal_loss, cal_return_loss) - 0.045, cal_loss, cal_return_loss),
    }
    for rows in (switch(changes), reversed_rows(switch(changes))):
        code, lines = run(values_csv(tmp_path, rows))
        assert code == 0
        assert lines[-3].startswith("worst NF - IL -0.2899 dB on Tx to Ant at ss_hot (schematic)")
        assert lines[-2].startswith("worst NF - available-gain loss -0.0450 dB on Cal to Rx at tt (schematic)")


# Values that cannot be compared


@pytest.mark.parametrize("row", [name for names in PATH_ROWS.values() for name in names])
def test_missing_row_fails(tmp_path, row):
    rows = switch()
    del rows[row]
    code, lines = run(values_csv(tmp_path, rows))
    assert code == 1
    assert lines[-1] == f"nf against loss: FAIL: no row {row} in the values"


@pytest.mark.parametrize("row", [name for names in PATH_ROWS.values() for name in names])
def test_missing_corner_on_one_row_fails(tmp_path, row):
    rows = switch()
    del rows[row]["ss_hot"]
    code, lines = run(values_csv(tmp_path, rows))
    assert code == 1
    assert lines[-1].startswith("nf against loss: FAIL: ") and "holds corners" in lines[-1]


@pytest.mark.parametrize("value", ["low", "", "nan", "inf", "-inf"])
def test_garbled_or_non_finite_value_fails(tmp_path, value):
    rows = switch()
    rows["rl_ant_txmode"]["tt"] = value
    code, lines = run(values_csv(tmp_path, rows))
    assert code == 1
    assert lines[-1].startswith("nf against loss: FAIL: ") and "rl_ant_txmode" in lines[-1]


@pytest.mark.parametrize("return_loss_db", [0.0, -3.0])
def test_return_loss_of_zero_or_less_fails(tmp_path, return_loss_db):
    changes = {("Cal to Rx", "ss_hot"): (20.3, 20.3, return_loss_db)}
    code, lines = run(values_csv(tmp_path, switch(changes)))
    assert code == 1
    assert lines[-1].startswith("nf against loss: FAIL: Cal to Rx at ss_hot (schematic): return loss ")
    assert "no passive output" in lines[-1]


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_figure_given_directly_fails(value):
    for index in range(3):
        rows = switch()
        rows[PATH_ROWS["Ant to Rx"][index]]["tt"] = value
        print(f"{PATH_ROWS['Ant to Rx'][index]} = {value}", flush=True)
        with pytest.raises(nf_against_loss.NoiseFigureError):
            nf_against_loss.compare(rows)


def test_path_of_no_corner_fails():
    rows = {name: {} for names in PATH_ROWS.values() for name in names}
    with pytest.raises(nf_against_loss.NoiseFigureError) as refused:
        nf_against_loss.compare(rows)
    print(f"refused: {refused.value}", flush=True)
    assert "no corner" in str(refused.value)


def test_missing_values_file_fails(tmp_path):
    code, lines = run(tmp_path / "values.csv")
    assert code == 1
    assert lines == [f"nf against loss: FAIL: no values file: {tmp_path / 'values.csv'}"]


# Hand calculation


def test_hand_calculation(tmp_path):
    # RL 17.246 dB
    # |S22| = 10^(-17.246/20) = 10^(-0.8623) = 0.13731
    # |S22|^2 = 0.018854, and 1 - |S22|^2 = 0.981146
    # mismatch term = 10 log10(0.981146) = -0.08266 dB
    # With IL 0.8 dB the available-gain loss is 0.71734 dB, and NF 0.75 dB gives
    # NF - IL = -0.05 dB and NF - available-gain loss = +0.03266 dB
    print("RL 17.246 dB, IL 0.8 dB, NF 0.75 dB, by hand", flush=True)
    assert nf_against_loss.mismatch_db(17.246) == pytest.approx(-0.08266, abs=1e-4)
    changes = {("Ant to Rx", "tt"): (0.75, 0.80, 17.246)}
    result = result_at(compared(tmp_path, switch(changes)), "Ant to Rx", "tt")
    assert result["mismatch"] == pytest.approx(-0.08266, abs=1e-4)
    assert result["available"] == pytest.approx(0.71734, abs=1e-4)
    assert result["nf_minus_il"] == pytest.approx(-0.05, abs=1e-4)
    assert result["nf_minus_available"] == pytest.approx(0.03266, abs=1e-4)
    code, lines = run(values_csv(tmp_path, switch(changes)))
    assert code == 0
    assert ("Ant to Rx at tt (schematic): NF 0.7500 dB, IL 0.8000 dB, mismatch -0.0827 dB, "
            "available-gain loss 0.7173 dB, NF - IL -0.0500 dB, NF - available-gain loss +0.0327 dB: holds") in lines
