"""sp bench of the switch: its deck, its figures and the S21 agreement check"""

from pathlib import Path

import pytest
from conftest import values_csv

from ditlay.measure import iip3, noise, s21_agreement, sparams, switching, values

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3


def run_log(wells_count=2, changes=None, drop=()):
    """What the deck prints for a switch whose every |S| is -1 dB, with changes."""
    lines = []
    for mode in sparams.MODES:
        for index in range(1, wells_count + 1):
            lines += [f"well_{mode}_{index}_body = 1.0e-05", f"well_{mode}_{index}_nwell = 3.29998"]
        for tag in sparams.FREQUENCIES:
            for receiver in range(1, 5):
                for driver in range(1, 5):
                    lines.append(f"s_{mode}_{tag}_{receiver}{driver}_db = -1.0")
    text = "\n".join(line for line in lines if line.split(" =")[0] not in drop) + "\n"
    for name, value in (changes or {}).items():
        text = text.replace(f"{name} = -1.0\n", f"{name} = {value}\n")
        text = text.replace(f"{name} = 3.29998\n", f"{name} = {value}\n")
    return text


# Deck


def test_committed_deck_equals_its_generator(built):
    # The deck is generated from the switch's well table, so the build comes first
    committed = (ROOT / "benches" / "sp.sp").read_text()
    assert committed == sparams.deck(), "benches/sp.sp differs from python -m ditlay.measure.sparams deck"


def test_deck_prints_every_figure_that_a_row_needs(built):
    text = sparams.deck()
    for figure, parts in sparams.FIGURES.items():
        assert f"print {sparams.raw_name(*parts)}" in text, figure


def test_figure_names_take_the_receiving_port_first():
    assert sparams.raw_name("rx", "2g45", "rx", "ant") == "s_rx_2g45_31_db"
    assert sparams.raw_name("tx", "2g45", "ant", "tx") == "s_tx_2g45_12_db"


# Figures


def test_figures_of_a_run():
    values = sparams.read_log(run_log(changes={"s_rx_2g45_31_db": -0.9, "s_cal_2g45_34_db": -20.1}))
    result = sparams.figures(values, 2, VDD)
    print(f"figures: {result}", flush=True)
    assert result["il_ant_rx_db"] == pytest.approx(0.9)
    assert result["loss_cal_rx_db"] == pytest.approx(20.1)
    assert result["rl_ant_rxmode_db"] == pytest.approx(1.0)
    assert result["wells_attached"] == 2
    assert result["wells"] == 2


@pytest.mark.parametrize("mode", ["idle", "cal"])
def test_wells_attached_is_the_least_over_the_modes(mode):
    values = sparams.read_log(run_log(changes={f"well_{mode}_2_nwell": 3.1}))
    assert sparams.figures(values, 2, VDD)["wells_attached"] == 1


@pytest.mark.parametrize("text", [
    run_log(drop=("s_rx_2g45_31_db",)),
    run_log(drop=("well_tx_1_body",)),
    run_log(changes={"s_rx_2g45_31_db": "nan"}),
    run_log(changes={"s_rx_2g45_31_db": "minus"}),
    run_log() + "s_rx_2g45_31_db = -1.0\n",
])
def test_missing_nan_garbled_or_repeated_figure_fails(text):
    with pytest.raises(sparams.SparamError):
        sparams.figures(sparams.read_log(text), 2, VDD)


# Both generated benches, sp and noise, run their post script through one function
POST_SCRIPTS = [sparams.main, noise.main, iip3.main, switching.main]


@pytest.mark.parametrize("main", POST_SCRIPTS)
def test_post_script_without_a_run_folder_fails(monkeypatch, capsys, main):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    error = capsys.readouterr().err
    print(error, flush=True)
    assert "FAIL" in error


@pytest.mark.parametrize("main", POST_SCRIPTS)
def test_post_script_without_a_log_fails(monkeypatch, tmp_path, capsys, main):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 1
    error = capsys.readouterr().err
    print(error, flush=True)
    assert "no run log" in error


# S21 agreement


def agreeing(difference=0.0):
    return {
        "il_ant_rx": {"tt": 0.80, "ss_hot": 1.10},
        "il_ac_ant_rx": {"tt": 0.80 + difference, "ss_hot": 1.10},
        "il_tx_ant": {"tt": 0.85, "ss_hot": 1.15},
        "il_ac_tx_ant": {"tt": 0.85, "ss_hot": 1.15},
        "il_tran_tx_ant": {"tt": 0.85, "ss_hot": 1.15},
    }


@pytest.mark.parametrize("difference, code", [(0.0499, 0), (0.0501, 1), (-0.0501, 1)])
def test_agreement_just_past_its_limit(tmp_path, difference, code):
    assert s21_agreement.main([str(values_csv(tmp_path, agreeing(difference)))]) == code


def test_worst_corner_is_taken_in_either_order(tmp_path):
    rows = agreeing()
    rows["il_ac_tx_ant"]["ss_hot"] = 1.25
    lines, worst = s21_agreement.compare(values.read_values(values_csv(tmp_path, rows)))
    print("\n".join(lines), flush=True)
    assert worst == pytest.approx(0.10)
    rows = agreeing()
    rows["il_ac_ant_rx"]["tt"] = 0.70
    assert s21_agreement.compare(values.read_values(values_csv(tmp_path, rows)))[1] == pytest.approx(0.10)


def test_transient_loss_is_compared_too(tmp_path):
    print("\nthe p1db bench's small-signal loss 0.0501 dB from the sp bench's", flush=True)
    rows = agreeing()
    rows["il_tran_tx_ant"]["ss_hot"] = 1.15 + 0.0501
    assert s21_agreement.main([str(values_csv(tmp_path, rows))]) == 1


@pytest.mark.parametrize("change", ["missing row", "missing corner", "garbled value", "nan"])
def test_missing_or_garbled_values_fail(tmp_path, change):
    rows = agreeing()
    if change == "missing row":
        del rows["il_ac_tx_ant"]
    elif change == "missing corner":
        del rows["il_ac_ant_rx"]["ss_hot"]
    elif change == "garbled value":
        rows["il_tx_ant"]["tt"] = "low"
    else:
        rows["il_tx_ant"]["tt"] = "nan"
    assert s21_agreement.main([str(values_csv(tmp_path, rows))]) == 1


def test_corner_of_two_values_fails(tmp_path):
    path = values_csv(tmp_path, agreeing())
    path.write_text(path.read_text() + "il_ant_rx,tt,0.90,dB,schematic\n")
    assert s21_agreement.main([str(path)]) == 1


def test_corner_written_twice_with_one_value_is_read_once(tmp_path):
    path = values_csv(tmp_path, agreeing())
    path.write_text(path.read_text() + "il_ant_rx,tt,0.8,dB,schematic\n")
    assert s21_agreement.main([str(path)]) == 0


def test_missing_values_file_fails(tmp_path):
    assert s21_agreement.main([str(tmp_path / "values.csv")]) == 1
