"""Logic cell bench: truth table, levels, delays and a hand calculation"""

import pytest

from ditlay import build, spice
from ditlay.measure import logic_cell
from ditlay.primitives import logic

VDD = 3.3
INVERTER = logic.LogicParams("inv", 1)
NAND = logic.LogicParams("nand2", 1)
NOR = logic.LogicParams("nor2", 1)


def dc_text(params, values=None):
    """What a DC run prints for a cell that follows its function, with changes."""
    lines = []
    for levels in logic_cell.combinations(params):
        code = "".join(map(str, levels))
        value = (values or {}).get(code, VDD if logic_cell.function(params, levels) else 0.0)
        lines.append(f"out{code} = {value!r}")
    lines += ["pull_down = 250.0", "pull_up = 120.0"]
    return "\n".join(lines) + "\n"


# Functions


@pytest.mark.parametrize("params, table", [
    (INVERTER, {(0,): 1, (1,): 0}),
    (NAND, {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    (NOR, {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 0}),
])
def test_function_tables(params, table):
    assert {levels: logic_cell.function(params, levels) for levels in logic_cell.combinations(params)} == table


def test_quiet_level_lets_a_through():
    assert logic_cell.quiet_level(NAND) == 1
    assert logic_cell.quiet_level(NOR) == 0


# DC figures


def test_dc_figures_of_a_correct_nand():
    figures = logic_cell.dc_figures(dc_text(NAND, {"00": 3.28, "11": 0.02}), NAND, VDD)
    print(f"figures: {figures}", flush=True)
    assert figures["truth_errors"] == 0
    assert figures["high_drop_V"] == pytest.approx(0.02)
    assert figures["low_level_V"] == pytest.approx(0.02)
    assert figures["pull_down_uA"] == 250.0


@pytest.mark.parametrize("first, second", [(3.29, 3.2), (3.2, 3.29)])
def test_high_drop_takes_the_worst_in_either_order(first, second):
    figures = logic_cell.dc_figures(dc_text(NOR, {"00": first}), NOR, VDD)
    assert figures["high_drop_V"] == pytest.approx(VDD - first)
    figures = logic_cell.dc_figures(dc_text(NAND, {"00": first, "01": second}), NAND, VDD)
    assert figures["high_drop_V"] == pytest.approx(VDD - min(first, second))


@pytest.mark.parametrize("value, errors", [(1.649, 1), (1.651, 0)])
def test_high_output_just_under_half_vdd_is_a_truth_error(value, errors):
    assert logic_cell.dc_figures(dc_text(INVERTER, {"0": value}), INVERTER, VDD)["truth_errors"] == errors


@pytest.mark.parametrize("text", [
    dc_text(INVERTER).replace("out1 = 0.0\n", ""),
    dc_text(INVERTER).replace("out1 = 0.0", "out1 = nan"),
    dc_text(INVERTER).replace("pull_up = 120.0", "pull_up = strong"),
    "",
])
def test_dc_figures_refuse_a_missing_or_garbled_run(text):
    with pytest.raises(logic_cell.LogicError):
        logic_cell.dc_figures(text, INVERTER, VDD)


@pytest.mark.parametrize("text", [
    "tphl_ns = 0.2\n",
    "tphl_ns = 0.2\ntplh_ns = -0.1\n",
    "tphl_ns = 0.2\ntplh_ns = nan\n",
    "",
])
def test_delays_refuse_a_missing_negative_or_garbled_figure(text):
    with pytest.raises(logic_cell.LogicError):
        logic_cell.tran_figures(text)


def test_delays_keep_their_edges():
    assert logic_cell.tran_figures("tphl_ns = 0.2\ntplh_ns = 0.7\n") == {"tphl_ns": 0.2, "tplh_ns": 0.7}


# Runs


@pytest.mark.parametrize("params", [INVERTER, NAND, NOR])
def test_schematic_follows_its_truth_table(tmp_path, params):
    netlist = build.write_netlist(logic.netlist(params), tmp_path / f"{params.name}.spice")
    figures = logic_cell.measure(params, spice.corner_header(tmp_path), netlist, VDD, tmp_path / "run")
    print(f"{params.name} at tt: {figures}", flush=True)
    assert figures["truth_errors"] == 0
    assert figures["low_level_V"] < 0.1
    assert figures["high_drop_V"] < 0.1


def test_nand_delay_against_its_hand_calculation(tmp_path, monkeypatch):
    # Into 1 pF the output swings half of VDD on the stage's current at the
    # far rail: t = C VDD / (2 I). The falling edge takes the pull-down's
    # current and the rising edge the pull-up's. The nand2_x1's pull-down is
    # about 1.4 times its pull-up, so the band of 0.85 to 1.2 catches a
    # swapped edge as well as a factor of 2.
    monkeypatch.setattr(logic_cell, "LOAD_CAPACITANCE", 1e-12)
    netlist = build.write_netlist(logic.netlist(NAND), tmp_path / f"{NAND.name}.spice")
    figures = logic_cell.measure(NAND, spice.corner_header(tmp_path), netlist, VDD, tmp_path / "run")
    falling = 1e-12 * VDD / (2 * figures["pull_down_uA"] * 1e-6) * 1e9
    rising = 1e-12 * VDD / (2 * figures["pull_up_uA"] * 1e-6) * 1e9
    print(f"{NAND.name} into 1 pF: tphl {figures['tphl_ns']:.3f} ns against {falling:.3f} ns by hand, "
          f"tplh {figures['tplh_ns']:.3f} ns against {rising:.3f} ns", flush=True)
    assert figures["pull_down_uA"] > 1.3 * figures["pull_up_uA"]
    assert 0.85 < figures["tphl_ns"] / falling < 1.2
    assert 0.85 < figures["tplh_ns"] / rising < 1.2
