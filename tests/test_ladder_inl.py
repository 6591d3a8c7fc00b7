"""Ladder linearity bench"""

import re

import pytest

from ditlay import build, checks, devices, spice
from ditlay.measure import ladder_inl
from ditlay.primitives import ladder

LADDERS = [params.name for params in ladder.SIZES]

TEXT = """
tap0 = 1.0000000000e+00
tap1 = 7.6000000000e-01
tap2 = 5.0000000000e-01
tap3 = 2.5000000000e-01
tap4 = 0.0000000000e+00
"""


def equal_taps(units, top=1.0):
    """Tap voltages of a ladder of equal units, T0 at top and TN at 0 V."""
    return [top * (units - index) / units for index in range(units + 1)]


# Reading the run


def test_tap_voltages_in_order():
    voltages = ladder_inl.tap_voltages(TEXT, 4)
    print(f"read {voltages}", flush=True)
    assert voltages == [1.0, 0.76, 0.5, 0.25, 0.0]


def test_tap_voltages_in_any_printed_order():
    lines = TEXT.strip().splitlines()
    assert ladder_inl.tap_voltages("\n".join(reversed(lines)), 4) == [1.0, 0.76, 0.5, 0.25, 0.0]


@pytest.mark.parametrize("text", [
    TEXT.replace("tap2 = 5.0000000000e-01\n", ""),
    TEXT.replace("tap4 = 0.0000000000e+00\n", ""),
    TEXT.replace("tap2 = 5.0000000000e-01", "tap2 = nan"),
    TEXT.replace("tap2 = 5.0000000000e-01", "tap2 = inf"),
    TEXT.replace("tap2 = 5.0000000000e-01", "tap2 = 5.0000000000e-01 V"),
    TEXT.replace("tap2 = 5.0000000000e-01", "tap2 = half"),
    TEXT.replace("tap2 = 5.0000000000e-01", "tap2 = "),
    TEXT + "tap2 = 5.0000000000e-01\n",
    TEXT + "tap5 = 0.0000000000e+00\n",
    "",
], ids=["missing inner tap", "missing last tap", "nan", "inf", "unit after the number", "no number", "no value",
        "repeated tap", "tap beyond TN", "nothing printed"])
def test_tap_voltages_refuse_a_missing_or_garbled_tap(text):
    with pytest.raises(ladder_inl.LinearityError) as refused:
        ladder_inl.tap_voltages(text, 4)
    print(f"refused: {refused.value}", flush=True)


# INL and DNL


@pytest.mark.parametrize("units", [2, 4, 8, 16])
def test_equal_units_give_no_error(units):
    voltages = equal_taps(units)
    print(f"{units} equal units: inl {ladder_inl.inl(voltages):.3g}, dnl {ladder_inl.dnl(voltages):.3g}", flush=True)
    assert ladder_inl.inl(voltages) < 1e-12
    assert ladder_inl.dnl(voltages) < 1e-12


def test_hand_values_of_one_high_tap():
    # T1 at 0.76 V against 0.75 V is 0.04 LSB; the steps are 0.96 and 1.04 LSB around it
    voltages = [1.0, 0.76, 0.5, 0.25, 0.0]
    assert ladder_inl.inl(voltages) == pytest.approx(0.04, abs=1e-12)
    assert ladder_inl.dnl(voltages) == pytest.approx(0.04, abs=1e-12)


def test_ideal_line_runs_through_the_end_taps():
    # The same ladder between 2 V and 1 V has the same errors in LSB
    voltages = [1.0 + voltage for voltage in [1.0, 0.76, 0.5, 0.25, 0.0]]
    assert ladder_inl.inl(voltages) == pytest.approx(0.04, abs=1e-9)


@pytest.mark.parametrize("worst", ["first", "last"])
@pytest.mark.parametrize("sign", [1, -1])
def test_inl_takes_the_worst_tap_first_or_last(worst, sign):
    # 0.02 LSB at one inner tap and 0.05 LSB at the other end of the ladder
    units = 8
    lsb = 1 / units
    voltages = equal_taps(units)
    high, low = (1, units - 1) if worst == "first" else (units - 1, 1)
    voltages[high] += sign * 0.05 * lsb
    voltages[low] -= sign * 0.02 * lsb
    found = ladder_inl.inl(voltages)
    print(f"worst tap {high} ({worst}), sign {sign}: inl {found:.6g} LSB", flush=True)
    assert found == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("worst", ["first", "last"])
def test_dnl_takes_the_worst_step_first_or_last(worst):
    # Steps of 1.08 and 0.92 LSB at one end of the ladder and 0.97 and 1.03 LSB at the other
    units = 8
    lsb = 1 / units
    voltages = equal_taps(units)
    low, high = (1, units - 1) if worst == "first" else (units - 1, 1)
    voltages[low] -= 0.08 * lsb
    voltages[high] += 0.03 * lsb
    found = ladder_inl.dnl(voltages)
    steps = [round((higher - lower) / lsb, 6) for higher, lower in zip(voltages, voltages[1:])]
    print(f"worst step {worst}: dnl {found:.6g} LSB, steps {steps}", flush=True)
    assert found == pytest.approx(0.08, rel=1e-9)


def test_three_taps_are_a_ladder():
    assert ladder_inl.inl([1.0, 0.5, 0.0]) < 1e-12


@pytest.mark.parametrize("voltages", [
    [1.0, 0.0],
    [1.0, 0.5, 1.0],
    [0.0, 0.5, 1.0],
    [1.0, float("nan"), 0.0],
    [1.0, 0.5, float("inf")],
], ids=["two taps", "no span", "T0 under TN", "nan", "inf"])
@pytest.mark.parametrize("figure", ["inl", "dnl"])
def test_figures_refuse_what_is_no_ladder(voltages, figure):
    with pytest.raises(ladder_inl.LinearityError) as refused:
        getattr(ladder_inl, figure)(voltages)
    print(f"{figure} of {voltages} refused: {refused.value}", flush=True)


def test_least_span_is_taken():
    voltages = [2e-12, 1e-12, 0.0]
    assert ladder_inl.inl(voltages) == pytest.approx(0.0, abs=1e-3)


# Ports of the netlist


def test_units_from_the_netlist_ports(tmp_path):
    for params in ladder.SIZES:
        path = build.write_netlist(ladder.netlist(params), tmp_path / f"{params.name}.spice")
        assert ladder_inl.ladder_units(path, params.name) == params.units


@pytest.mark.parametrize("change", ["swapped taps", "no VSS", "other cell"])
def test_units_refuse_ports_out_of_order(tmp_path, change):
    params = ladder.SIZES[0]
    path = build.write_netlist(ladder.netlist(params), tmp_path / f"{params.name}.spice")
    text = path.read_text()
    if change == "swapped taps":
        text = text.replace("+ T0 T1 T2 T3 T4 VSS", "+ T0 T2 T1 T3 T4 VSS")
    elif change == "no VSS":
        text = text.replace("VSS", "VSUB")
    else:
        text = text.replace(params.name, "ladder_other")
    assert text != path.read_text()
    path.write_text(text)
    with pytest.raises(ladder_inl.LinearityError) as refused:
        ladder_inl.ladder_units(path, params.name)
    print(f"{change}: {refused.value}", flush=True)


def test_units_refuse_a_missing_netlist(tmp_path):
    with pytest.raises(ladder_inl.LinearityError):
        ladder_inl.ladder_units(tmp_path / "missing.spice", "ladder_n4_w1_l4")


# Runs


# A listed miss (signoff/pending, ditlay:test:ladder_equal_units): the kit's
# rppd card bows the taps by 1.5e-6 to 5.9e-6 LSB at 1 V, over this bound.
@pytest.mark.xfail(reason="listed on signoff/pending as ditlay:test:ladder_equal_units", strict=False)
@pytest.mark.parametrize("params", ladder.SIZES, ids=LADDERS)
def test_equal_units_on_the_schematic_give_no_inl(tmp_path, params):
    netlist = build.write_netlist(ladder.netlist(params), tmp_path / f"{params.name}.spice")
    figures = ladder_inl.measure(params.name, spice.corner_header(tmp_path), netlist, tmp_path / "run")
    print(f"{params.name} at tt: {figures}", flush=True)
    assert figures["taps"] == params.units + 1
    assert figures["inl_lsb"] < 1e-6


def test_one_longer_unit_gives_the_hand_inl(tmp_path):
    params = ladder.LadderParams(width=1, length=4, units=8)
    longer = 3
    netlist = build.write_netlist(ladder.netlist(params), tmp_path / f"{params.name}.spice")

    # Unit 3, from T2 to T3, made 10 % longer in a copy
    text, count = re.subn(rf"(^xr{longer}\n(?:\+.*\n)*?\+ w='1u' )l='4u'", r"\1l='4.4u'", netlist.read_text(),
                          flags=re.M)
    assert count == 1
    changed = tmp_path / "longer" / netlist.name
    changed.parent.mkdir()
    changed.write_text(text)
    lengths = {instance.name: instance.params["l"] for instance in checks.read_spice(changed)[params.name].instances}
    print(f"lengths in the copy: {lengths}", flush=True)
    assert lengths.pop(f"xr{longer}") == "4.4u"
    assert set(lengths.values()) == {"4u"}

    # With unit k at (1 + e) times the others, taps T0 .. T(k-1) lie i e / (N + e)
    # LSB high and taps Tk .. TN lie (N - i) e / (N + e) LSB low. Step k is
    # (N - 1) e / (N + e) LSB long and every other step e / (N + e) LSB short.
    excess = devices.rppd_resistance(1, "4.4") / devices.rppd_resistance(1, 4) - 1
    units = params.units
    hand_inl = max(longer - 1, units - longer) * excess / (units + excess)
    hand_dnl = (units - 1) * excess / (units + excess)

    figures = ladder_inl.measure(params.name, spice.corner_header(tmp_path), changed, tmp_path / "run")
    print(f"unit {longer} of {units} 10 % longer, {excess:.4%} more resistance: "
          f"inl {figures['inl_lsb']:.6g} LSB against {hand_inl:.6g} by hand, "
          f"dnl {figures['dnl_lsb']:.6g} LSB against {hand_dnl:.6g}", flush=True)
    assert figures["inl_lsb"] == pytest.approx(hand_inl, rel=0.02)
    assert figures["dnl_lsb"] == pytest.approx(hand_dnl, rel=0.02)


def test_command_prints_the_figures(tmp_path, capsys):
    params = ladder.SIZES[0]
    netlist = build.write_netlist(ladder.netlist(params), tmp_path / f"{params.name}.spice")
    code = ladder_inl.main([params.name, "--header", str(spice.corner_header(tmp_path)), "--netlist", str(netlist),
                            "--folder", str(tmp_path / "run")])
    out = capsys.readouterr().out
    print(out, flush=True)
    assert code == 0
    assert re.search(r"^inl_lsb = \S+$", out, re.M)
    assert re.search(r"^dnl_lsb = \S+$", out, re.M)
    assert re.search(r"^taps = 5$", out, re.M)


def test_missing_netlist_fails_the_command(tmp_path, capsys):
    code = ladder_inl.main(["ladder_n4_w1_l4", "--header", str(spice.corner_header(tmp_path)),
                            "--netlist", str(tmp_path / "missing.spice"), "--folder", str(tmp_path / "run")])
    assert code == 1
    assert "FAIL" in capsys.readouterr().err


def test_wrong_cell_fails_the_command(tmp_path, capsys):
    params = ladder.SIZES[0]
    netlist = build.write_netlist(ladder.netlist(params), tmp_path / f"{params.name}.spice")
    code = ladder_inl.main(["ladder_n8_w1_l4", "--header", str(spice.corner_header(tmp_path)), "--netlist", str(netlist),
                            "--folder", str(tmp_path / "run")])
    assert code == 1
    assert "FAIL" in capsys.readouterr().err


def test_command_without_header_stops(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as stop:
        ladder_inl.main(["ladder_n4_w1_l4", "--netlist", "x.spice", "--folder", "run"])
    assert stop.value.code != 0
