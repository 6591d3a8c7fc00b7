"""Offset of a pair: figures, the kit's mismatch parameters and the Pelgrom hand calculation"""

import math
import statistics

import pytest

from ditlay import build, spice
from ditlay.measure import pair_offset
from ditlay.primitives import pair

OUTPUT = """
offset_mv = 8.0705784491e-01
vgs_v = 7.2674513718e-01
vgs_step_v = 7.2755487655e-01
"""

MISMATCH = """* mismatch parameters
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_nmos_dw_mm      = 3e-9
.param sg13g2_hv_nmos_dl_mm      = 3e-9
"""

PARAMS = pair.PairParams("nmos", 2, 1, 4)

# Seeds of the Monte Carlo comparison, fixed
SEEDS = range(1, 21)


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A kit whose mismatch file the test writes, to garble it."""
    folder = tmp_path / "models"
    folder.mkdir()

    class Kit:
        ngspice = tmp_path

    monkeypatch.setattr(pair_offset, "kit", lambda: Kit())
    return folder / pair_offset.MISMATCH_FILE


# Figures


def test_figures_of_one_run():
    figures = pair_offset.figures(OUTPUT, PARAMS)
    print(f"figures: {figures}", flush=True)
    assert figures["offset_mV"] == pytest.approx(0.80705784491)
    assert figures["id_over_gm_V"] == pytest.approx((0.72755487655 - 0.72674513718) / math.log(1.01))
    assert figures["current_uA"] == pytest.approx(2.0 * 4 / 1)


@pytest.mark.parametrize("text", [
    OUTPUT.replace("offset_mv = 8.0705784491e-01\n", ""),
    OUTPUT.replace("8.0705784491e-01", "nan"),
    OUTPUT.replace("8.0705784491e-01", "eight"),
    OUTPUT.replace("vgs_step_v = 7.2755487655e-01", "vgs_step_v = 7.2674513718e-01"),
    OUTPUT.replace("vgs_v = 7.2674513718e-01", "vgs_v = -0.1"),
    "",
])
def test_figures_refuse_a_missing_or_garbled_run(text):
    with pytest.raises(pair_offset.OffsetError):
        pair_offset.figures(text, PARAMS)


def test_current_follows_the_squares_of_each_device():
    assert pair_offset.current(pair.PairParams("nmos", 4, 1, 8)) == pytest.approx(32e-6)
    assert pair_offset.current(pair.PairParams("nmos", 1, "0.45", 4)) == pytest.approx(4 / 0.45 * 1e-6)


# The kit's mismatch parameters


@pytest.mark.parametrize("flavour, delvto", [("nmos", 0.007), ("pmos", 0.0045)])
def test_mismatch_parameters_come_from_the_kit(flavour, delvto):
    values = pair_offset.mismatch_parameters(flavour)
    print(f"{flavour}: {values}", flush=True)
    assert values["delvto"] == delvto
    assert set(values) == {"delvto", "factuo", "dl", "dw"}


def test_mismatch_file_read_as_written(fake_kit):
    fake_kit.write_text(MISMATCH)
    assert pair_offset.mismatch_parameters("nmos") == {"delvto": 0.007, "factuo": 0.005, "dl": 3e-9, "dw": 3e-9}


@pytest.mark.parametrize("text", [
    MISMATCH.replace(".param sg13g2_hv_nmos_factuo_mm  = 0.005\n", ""),
    MISMATCH.replace("0.007", "seven"),
    "",
])
def test_mismatch_file_missing_a_value_fails(fake_kit, text):
    fake_kit.write_text(text)
    with pytest.raises(pair_offset.OffsetError):
        pair_offset.mismatch_parameters("nmos")


def test_missing_mismatch_file_fails(fake_kit):
    with pytest.raises(pair_offset.OffsetError, match="missing"):
        pair_offset.mismatch_parameters("nmos")


def test_unknown_flavour_has_no_parameters():
    with pytest.raises(pair_offset.OffsetError):
        pair_offset.mismatch_parameters("npn")


# Pelgrom hand calculation


def test_pelgrom_sigma_by_hand(fake_kit):
    # 8 um by 1 um: threshold 7 mV / sqrt(8), current factor 0.5 % / sqrt(8) and
    # 3 nm / 1 um of length on one instance, at an Id/gm of 0.1 V
    fake_kit.write_text(MISMATCH)
    threshold = 0.007 / math.sqrt(8)
    factor = math.sqrt(0.005 ** 2 / 8 + 0.003 ** 2 + (3e-3 / 8) ** 2)
    expected = math.sqrt(2) * math.hypot(threshold, 0.1 * factor) * 1000
    found = pair_offset.pelgrom_sigma(PARAMS, 0.1)
    print(f"Pelgrom sigma {found:.4f} mV, by hand {expected:.4f} mV", flush=True)
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(3.535, abs=0.001)


def test_more_instances_average_the_length_variation(fake_kit):
    fake_kit.write_text(MISMATCH)
    assert pair_offset.pelgrom_sigma(PARAMS, 0.1, 4) < pair_offset.pelgrom_sigma(PARAMS, 0.1, 1)


@pytest.mark.parametrize("id_over_gm, instances", [(0.0, 1), (float("nan"), 1), (-0.1, 1), (0.1, 0)])
def test_pelgrom_refuses_a_bias_or_count_that_is_none(id_over_gm, instances):
    with pytest.raises(pair_offset.OffsetError):
        pair_offset.pelgrom_sigma(PARAMS, id_over_gm, instances)


def test_monte_carlo_sigma_agrees_with_pelgrom(tmp_path):
    # 20 fixed seeds on the Hdl21 netlist, one instance a device; a 20-sample
    # sigma lies within about 40 % of the true one, and a factor of 2 must fail
    netlist = build.write_netlist(pair.netlist(PARAMS), tmp_path / f"{PARAMS.name}.spice")
    offsets, bias = [], []
    for seed in SEEDS:
        output = spice.run(pair_offset.deck(PARAMS, spice.corner_header(tmp_path, seed=seed), netlist, 3.3),
                                       tmp_path / f"seed{seed}", "offset")
        figures = pair_offset.figures(output, PARAMS)
        offsets.append(figures["offset_mV"])
        bias.append(figures["id_over_gm_V"])
    sigma = statistics.stdev(offsets)
    hand = pair_offset.pelgrom_sigma(PARAMS, statistics.mean(bias), 1)
    print(f"{PARAMS.name}: Monte Carlo sigma {sigma:.3f} mV over {len(offsets)} seeds, Pelgrom {hand:.3f} mV",
          flush=True)
    assert 0.6 < sigma / hand < 1.5


def test_command_fails_on_a_cell_that_is_no_pair(tmp_path, capsys):
    code = pair_offset.main(["switch_cell_w40_f5", "--header", "h.spice", "--netlist", "n.spice",
                             "--folder", str(tmp_path)])
    assert code == 1
    assert "FAIL" in capsys.readouterr().err


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    code = pair_offset.main([PARAMS.name, "--header", str(spice.corner_header(tmp_path, seed=1)),
                             "--netlist", str(tmp_path / "missing.spice"), "--folder", str(tmp_path / "run")])
    assert code == 1
    assert "FAIL" in capsys.readouterr().err
