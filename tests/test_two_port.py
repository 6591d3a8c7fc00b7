"""Two-port admittance of a cell"""

import math

import pytest

from ditlay import spice
from ditlay.measure import ron_coff, two_port

OMEGA_GATE = 2 * math.pi * two_port.GATE_FREQUENCY

RESISTOR = ".subckt res A B\nr1 A B 100\n.ends\n"

# Gate behind 10 kOhm into 1 pF; 1 kOhm from end to end and from the second end to VSS, so the ends differ
GATED = ".subckt gated A Z G VDD VSS\nr1 A Z 1k\nr2 Z VSS 1k\nrg G inner 10k\ncg inner VSS 1p\n.ends\n"

PRINTED = """
y11_real = 0.01
y11_imag = 2.0e-04
y21_real = -0.01
y21_imag = -1.0e-04
y12_real = -0.01
y12_imag = -1.0e-04
y22_real = 0.02
y22_imag = 3.0e-04
"""


def gate_text(resistance, capacitance):
    """What the gate run prints for a resistor in series with a capacitor."""
    return f"zgate_real = {resistance!r}\nzgate_imag = {-1 / (OMEGA_GATE * capacitance)!r}\n"


def netlist(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


# Runs of ngspice


def test_resistor_between_the_two_ends(tmp_path):
    header = spice.corner_header(tmp_path)
    result = two_port.measure(header, netlist(tmp_path, RESISTOR), "res", ("first", "second"), 2.45e9,
                              tmp_path / "run", "y")
    y = result["y"]
    print(f"100 Ohm: {y}", flush=True)
    assert y["y11"] == pytest.approx(0.01, abs=1e-6)
    assert y["y21"] == pytest.approx(-0.01, abs=1e-6)
    assert y["y12"] == pytest.approx(-0.01, abs=1e-6)
    assert y["y22"] == pytest.approx(0.01, abs=1e-6)
    assert set(result) == {"y"}


def test_gate_line_of_a_resistor_into_a_capacitor(tmp_path):
    header = spice.corner_header(tmp_path)
    result = two_port.measure(header, netlist(tmp_path, GATED), "gated", ("first", "second", "gate", "vdd", "0"),
                              2.45e9, tmp_path / "run", "y", gate_volts=0.0)
    print(f"gate: Cg {result['cg_F'] * 1e15:.2f} fF, Rg Cg {result['rg_cg_s'] * 1e9:.4f} ns, hand 1000 fF and 10 ns",
          flush=True)
    assert result["rg_cg_s"] == pytest.approx(10e3 * 1e-12, rel=0.01)
    assert result["cg_F"] == pytest.approx(1e-12, rel=0.01)
    assert result["y"]["y11"] == pytest.approx(1e-3, abs=1e-6)
    assert result["y"]["y22"] == pytest.approx(2e-3, abs=1e-6)
    assert result["y"]["y21"] == pytest.approx(-1e-3, abs=1e-6)


def test_deck_of_a_missing_cell_fails(tmp_path):
    header = spice.corner_header(tmp_path)
    with pytest.raises(two_port.TwoPortError):
        two_port.measure(header, netlist(tmp_path, RESISTOR), "nosuchcell", ("first", "second"), 2.45e9,
                         tmp_path / "run", "y")


# Printed figures


def test_admittance_of_a_print():
    y = two_port.admittance(PRINTED)
    assert y == {"y11": complex(0.01, 2e-4), "y21": complex(-0.01, -1e-4), "y12": complex(-0.01, -1e-4),
                 "y22": complex(0.02, 3e-4)}


@pytest.mark.parametrize("old, new", [
    ("y21_imag = -1.0e-04\n", ""),
    ("y22_real = 0.02", "y22_real = nan"),
    ("y11_real = 0.01", "y11_real = ten"),
])
def test_print_without_a_figure_fails(old, new):
    with pytest.raises(two_port.TwoPortError):
        two_port.admittance(PRINTED.replace(old, new))


def test_gate_of_four_cells_on_one_line():
    # Four cells of 2.5 kOhm and 100 fF: the line is 625 Ohm in series with 400 fF
    result = two_port.gate(gate_text(625.0, 400e-15), 4)
    print(f"four cells: Cg {result['cg_F'] * 1e15:.3f} fF, Rg Cg {result['rg_cg_s'] * 1e9:.4f} ns", flush=True)
    assert result["cg_F"] == pytest.approx(100e-15, rel=1e-9)
    assert result["rg_cg_s"] == pytest.approx(2.5e3 * 100e-15, rel=1e-9)


@pytest.mark.parametrize("text", [
    "zgate_real = 625.0\nzgate_imag = 3979.0\n",
    "zgate_real = 0.0\nzgate_imag = -3979.0\n",
    "zgate_real = -625.0\nzgate_imag = -3979.0\n",
    "zgate_real = 625.0\n",
])
def test_gate_that_is_no_resistor_in_series_with_a_capacitor_fails(text):
    with pytest.raises(two_port.TwoPortError):
        two_port.gate(text, 1)


def test_wells_attached_of_a_print():
    """The two-port counts its wells by the Ron and Coff bench's count, which fails on a well never printed."""
    text = "body1 = 1.0e-05\nnwell1 = 3.299\nbody2 = 0.2\nnwell2 = 3.3\n"
    assert ron_coff.attached(text, [None] * 2, 3.3) == 1
    with pytest.raises(ron_coff.MeasureError):
        ron_coff.attached(text, [None] * 3, 3.3)
