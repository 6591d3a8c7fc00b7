"""Ron and Coff measurement of switch cells and arms"""

import math
import tomllib
from pathlib import Path

import pytest

from ditlay import spice
from ditlay.measure import ron_coff

ROOT = Path(__file__).resolve().parents[1]
OMEGA = 2 * math.pi * ron_coff.FREQUENCY

ON_TEXT = """
body1 = 1.0e-05
nwell1 = 3.29995
ron_ohm = 2.0
y_low_real = 0.5
"""

OFF_TEXT = """
body1 = 2.0e-05
nwell1 = 3.29990
y11_real = 1.0e-04
y11_imag = {y11_imag!r}
y21_real = -1.0e-05
y21_imag = {y21_imag!r}
h1_real = {h1.real!r}
h1_imag = {h1.imag!r}
h2_real = {h2.real!r}
h2_imag = {h2.imag!r}
"""

NETS = [("xdut.body", "xdut.nwell", 10.0, 5.0)]


def two_port_text(y21, y22, y11=complex(1e-4, 2e-3)):
    """What the off run prints for a linear two-port of known admittances."""
    ratios = [-y21 / (y22 + 1 / load) for load in ron_coff.LOADS]
    return OFF_TEXT.format(y11_imag=y11.imag, y21_imag=y21.imag, h1=ratios[0], h2=ratios[1])


# Parsers and arithmetic


def test_through_admittance_of_a_known_two_port():
    y21 = complex(-2e-5, -OMEGA * 100e-15)
    y22 = complex(3e-4, OMEGA * 500e-15)
    ratios = [-y21 / (y22 + 1 / load) for load in ron_coff.LOADS]
    found = ron_coff.through_admittance(ron_coff.LOADS, ratios)
    print(f"Y21 {y21:.6g} recovered as {found:.6g}", flush=True)
    assert abs(found - y21) < 1e-9 * abs(y21)


@pytest.mark.parametrize("loads, ratios", [
    ((50.0, 50.0), [0.1j, 0.2j]),
    ((50.0, 1000.0), [0, 0.2j]),
    ((50.0, 1000.0), [0.2j, 0.2j]),
])
def test_through_admittance_refuses_what_holds_no_answer(loads, ratios):
    with pytest.raises(ron_coff.MeasureError):
        ron_coff.through_admittance(loads, ratios)


def test_off_figures_from_a_known_two_port():
    capacitance = 150e-15
    y21 = complex(-1e-5, -OMEGA * capacitance)
    figures = ron_coff.off_figures(two_port_text(y21, complex(2e-4, OMEGA * 400e-15)), NETS, 3.3)
    print(f"off figures of a 150 fF two-port: {figures}", flush=True)
    assert figures["coff_ds_fF"] == pytest.approx(150, rel=1e-6)
    assert figures["coff_ds_nodal_fF"] == pytest.approx(150, rel=1e-6)
    assert figures["wells_attached_off"] == 1


def test_capacitance_to_ground_is_y11_plus_y21():
    y11 = complex(1e-4, OMEGA * 180e-15)
    y21 = complex(-1e-5, -OMEGA * 150e-15)
    figures = ron_coff.off_figures(two_port_text(y21, complex(2e-4, OMEGA * 400e-15), y11), NETS, 3.3)
    assert figures["coff_dg_fF"] == pytest.approx(30, rel=1e-6)


def test_on_figures():
    figures = ron_coff.on_figures(ON_TEXT, NETS, 3.3)
    assert figures == {"ron_ohm": 2.0, "ron_ac_ohm": 2.0, "wells_attached_on": 1}


@pytest.mark.parametrize("text", [
    ON_TEXT.replace("ron_ohm = 2.0\n", ""),
    ON_TEXT.replace("ron_ohm = 2.0", "ron_ohm = nan"),
    ON_TEXT.replace("ron_ohm = 2.0", "ron_ohm = -2.0"),
    ON_TEXT.replace("ron_ohm = 2.0", "ron_ohm = two"),
    ON_TEXT.replace("y_low_real = 0.5", "y_low_real = 0"),
    ON_TEXT.replace("nwell1 = 3.29995\n", ""),
])
def test_on_figures_refuse_a_missing_or_garbled_figure(text):
    with pytest.raises(ron_coff.MeasureError):
        ron_coff.on_figures(text, NETS, 3.3)


@pytest.mark.parametrize("name", ["y21_imag", "h2_real", "body1"])
def test_off_figures_refuse_a_missing_figure(name):
    text = two_port_text(complex(-1e-5, -OMEGA * 150e-15), complex(2e-4, OMEGA * 400e-15))
    text = "\n".join(line for line in text.splitlines() if not line.startswith(name))
    with pytest.raises(ron_coff.MeasureError):
        ron_coff.off_figures(text, NETS, 3.3)


def test_off_figures_refuse_a_capacitance_that_is_not_positive():
    text = two_port_text(complex(-1e-5, OMEGA * 150e-15), complex(2e-4, OMEGA * 400e-15))
    with pytest.raises(ron_coff.MeasureError):
        ron_coff.off_figures(text, NETS, 3.3)


@pytest.mark.parametrize("body, nwell, expected", [
    (0.0, 3.3, 1), (0.099, 3.201, 1), (0.101, 3.3, 0), (0.0, 3.199, 0), (-1.244, 8.483, 0)])
def test_wells_attached_counts_the_bias_within_a_tenth_of_a_volt(body, nwell, expected):
    text = ON_TEXT.replace("body1 = 1.0e-05", f"body1 = {body}").replace("nwell1 = 3.29995", f"nwell1 = {nwell}")
    assert ron_coff.on_figures(text, NETS, 3.3)["wells_attached_on"] == expected


@pytest.mark.parametrize("first, second", [("ron_ohm", "ron_ac_ohm"), ("coff_ds_fF", "coff_ds_nodal_fF")])
@pytest.mark.parametrize("factor, fails", [(1.0199, False), (1.0201, True), (1 / 1.0199, False), (0.9799, True)])
def test_agreement_of_the_two_analyses(first, second, factor, fails):
    figures = {"ron_ohm": 2.0, "ron_ac_ohm": 2.0, "coff_ds_fF": 150.0, "coff_ds_nodal_fF": 150.0}
    figures[second] = figures[first] * factor
    print(f"{first} against {second} at {factor}: {'fails' if fails else 'passes'}", flush=True)
    if fails:
        with pytest.raises(ron_coff.MeasureError):
            ron_coff.check_agreement(figures)
    else:
        ron_coff.check_agreement(figures)


def test_agreement_refuses_a_figure_that_is_not_finite():
    with pytest.raises(ron_coff.MeasureError):
        ron_coff.check_agreement({"ron_ohm": float("nan"), "ron_ac_ohm": 2.0,
                                  "coff_ds_fF": 150.0, "coff_ds_nodal_fF": 150.0})


def test_ratios_take_the_extracted_figure_over_the_schematic():
    extracted = {"ron_ohm": 2.3, "coff_ds_fF": 380.0, "ron_coff_fs": 874.0}
    schematic = {"ron_ohm": 2.0, "coff_ds_fF": 145.0, "ron_coff_fs": 290.0}
    result = ron_coff.ratios(extracted, schematic)
    assert result["ron_ratio"] == pytest.approx(1.15)
    assert result["coff_ratio"] == pytest.approx(380 / 145)
    assert result["ron_coff_ratio"] == pytest.approx(874 / 290)
    inverse = ron_coff.ratios(schematic, extracted)
    assert inverse["ron_ratio"] == pytest.approx(1 / 1.15)


@pytest.mark.parametrize("value", [0.0, float("nan"), float("inf")])
def test_ratios_refuse_a_reference_that_is_no_figure(value):
    extracted = {"ron_ohm": 2.3, "coff_ds_fF": 380.0, "ron_coff_fs": 874.0}
    schematic = {"ron_ohm": value, "coff_ds_fF": 145.0, "ron_coff_fs": 290.0}
    with pytest.raises(ron_coff.MeasureError):
        ron_coff.ratios(extracted, schematic)


# Runs


def test_both_analyses_agree_on_the_schematic_cell(built, tmp_path):
    cell = "switch_cell_w40_f5"
    figures = ron_coff.measure(cell, spice.corner_header(tmp_path), built / "netlist" / f"{cell}.spice",
                               built / "wells" / f"{cell}.spice", "hier", 3.3, tmp_path / "run")
    print(f"{cell} at tt: {figures}", flush=True)
    assert ron_coff.disagreement(figures["ron_ohm"], figures["ron_ac_ohm"]) < 0.001
    assert ron_coff.disagreement(figures["coff_ds_fF"], figures["coff_ds_nodal_fF"]) < 0.001
    assert figures["wells_attached_on"] == figures["wells_attached_off"] == 1


def test_ron_falls_as_the_width_grows(built, tmp_path):
    # Ron of the 200 um cell is about 5 times that of the 40 um cell's, not half or twice
    header = spice.corner_header(tmp_path)
    ron = {}
    for cell in ("switch_cell_w40_f5", "switch_cell_w200_f5"):
        ron[cell] = ron_coff.measure(cell, header, built / "netlist" / f"{cell}.spice",
                                     built / "wells" / f"{cell}.spice", "hier", 3.3, tmp_path / cell)["ron_ohm"]
    ratio = ron["switch_cell_w40_f5"] / ron["switch_cell_w200_f5"]
    print(f"Ron {ron}, ratio {ratio:.3f}", flush=True)
    assert 4.5 < ratio < 5.5


def test_missing_netlist_fails_the_command(built, tmp_path, capsys):
    cell = "switch_cell_w40_f5"
    code = ron_coff.main([cell, "--header", str(spice.corner_header(tmp_path)), "--netlist", str(tmp_path / "missing.spice"),
                          "--folder", str(tmp_path / "run"), "--table", str(built / "wells" / f"{cell}.spice")])
    assert code == 1
    assert "FAIL" in capsys.readouterr().err


def test_command_without_header_stops(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as stop:
        ron_coff.main(["switch_cell_w40_f5", "--netlist", "x.spice", "--folder", "run"])
    assert stop.value.code != 0


def test_every_switch_cell_and_arm_bench_has_its_wells_rows():
    with open(ROOT / "signoff" / "primitives.toml", "rb") as handle:
        configuration = tomllib.load(handle)
    benches = {bench["name"]: bench["cell"] for bench in configuration["bench"]
               if "ditlay.measure.ron_coff" in bench.get("command", "")}
    figures = {row["figure"] for row in configuration["spec"]}
    extracted_with_resistance = {cell["name"] for cell in configuration["cell"] if cell.get("parasitics") == "rc"}
    print(f"Ron and Coff benches: {benches}", flush=True)
    assert benches
    for bench, cell in benches.items():
        assert f"{bench}.wells_attached_on" in figures
        assert f"{bench}.wells_attached_off" in figures
        assert cell in extracted_with_resistance
