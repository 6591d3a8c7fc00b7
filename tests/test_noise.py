"""noise bench of the switch: its deck and its post script"""

from pathlib import Path

import pytest

from ditlay.measure import noise, sparams

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3
PREFIXES = ("nf_", "well_")


def run_log(wells_count=2, changes=None, drop=()):
    """What the deck prints for a switch of 0.7 dB noise figure on every path, with changes."""
    lines = []
    for path, _, _, _, _ in noise.PATHS:
        for index in range(1, wells_count + 1):
            lines += [f"well_{path}_{index}_body = 1.0e-05", f"well_{path}_{index}_nwell = 3.29998"]
        lines += [f"nf_{path}_db = 0.7", f"nf_{path}_290k_db = 0.72"]
    text = "\n".join(line for line in lines if line.split(" =")[0] not in drop) + "\n"
    for name, value in (changes or {}).items():
        for old in ("0.7", "3.29998"):
            text = text.replace(f"{name} = {old}\n", f"{name} = {value}\n")
    return text


# Deck


def test_committed_deck_equals_its_generator(built):
    print("\nbenches/noise.sp against python -m ditlay.measure.noise deck", flush=True)
    committed = (ROOT / "benches" / "noise.sp").read_text()
    assert committed == noise.deck(), "benches/noise.sp differs from python -m ditlay.measure.noise deck"


def test_deck_prints_a_figure_for_every_row(built):
    text = noise.deck()
    config = (ROOT / "signoff" / "trcal_switch.toml").read_text()
    for path, _, _, driven, output in noise.PATHS:
        print(f"path {path}: {driven} driven, {output} noiseless", flush=True)
        assert f'figure = "noise.nf_{path}_db"' in config
    assert "print nf_{$path}_db nf_{$path}_290k_db" in text
    assert "alter @r{$output}[noisy] = 0" in text and "alter @r{$output}[noisy] = 1" in text


def test_paths_take_the_modes_of_the_sp_bench():
    for path, b1, b0, _, _ in noise.PATHS:
        mode = {"ant_rx": "rx", "tx_ant": "tx", "cal_rx": "cal"}[path]
        print(f"{path} in {mode} mode: B1 {b1}, B0 {b0}", flush=True)
        assert sparams.MODES[mode] == (b1, b0)


# Figures


def test_figures_of_a_run():
    result = noise.figures(sparams.read_log(run_log(changes={"nf_tx_ant_db": 0.65}), PREFIXES), 2, VDD)
    print(f"\nfigures: {result}", flush=True)
    assert result["nf_tx_ant_db"] == pytest.approx(0.65)
    assert result["nf_cal_rx_290k_db"] == pytest.approx(0.72)
    assert result["wells_attached"] == 2


@pytest.mark.parametrize("path", ["ant_rx", "cal_rx"])
def test_wells_attached_is_the_least_over_the_paths(path):
    values = sparams.read_log(run_log(changes={f"well_{path}_2_nwell": 3.1}), PREFIXES)
    assert noise.figures(values, 2, VDD)["wells_attached"] == 1


@pytest.mark.parametrize("text", [
    run_log(drop=("nf_cal_rx_db",)),
    run_log(drop=("nf_ant_rx_290k_db",)),
    run_log(drop=("well_tx_ant_1_body",)),
    run_log(changes={"nf_ant_rx_db": "nan"}),
    run_log(changes={"nf_ant_rx_db": "low"}),
    run_log() + "nf_ant_rx_db = 0.7\n",
])
def test_missing_nan_garbled_or_repeated_figure_fails(text):
    with pytest.raises(sparams.SparamError):
        noise.figures(sparams.read_log(text, PREFIXES), 2, VDD)


def test_post_script_prints_the_wells(monkeypatch, tmp_path, capsys):
    (tmp_path / "run.log").write_text(run_log(wells_count=12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main([]) == 0
    printed = capsys.readouterr().out
    print(printed, flush=True)
    assert "wells_attached = 12" in printed and "nf_" not in printed
