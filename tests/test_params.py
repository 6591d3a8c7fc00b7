"""Generators refuse sizes they cannot draw"""

from decimal import Decimal

import pytest

from ditlay import devices
from ditlay.primitives import arm, resistor_array, switch_cell


def test_finger_width_off_the_10nm_grid_is_refused():
    with pytest.raises(ValueError, match="10 nm grid"):
        switch_cell.SwitchCellParams(finger_width="5.005", fingers=8)


def test_finger_width_on_the_grid_is_taken():
    params = switch_cell.SwitchCellParams(finger_width="5.01", fingers=8)
    assert params.width == params.finger_width * 8


def test_finger_width_under_the_kit_minimum_is_refused():
    with pytest.raises(ValueError, match="outside the kit"):
        switch_cell.SwitchCellParams(finger_width="0.29", fingers=8)


def test_finger_width_at_the_kit_minimum_is_taken():
    switch_cell.SwitchCellParams(finger_width="0.3", fingers=8)


def test_finger_width_over_the_kit_maximum_is_refused():
    with pytest.raises(ValueError, match="outside the kit"):
        switch_cell.SwitchCellParams(finger_width="10.01", fingers=8)


def test_no_fingers_is_refused():
    with pytest.raises(ValueError, match="at least one finger"):
        switch_cell.SwitchCellParams(finger_width=5, fingers=0)


def test_length_under_the_kit_minimum_is_refused():
    with pytest.raises(ValueError, match="length"):
        switch_cell.SwitchCellParams(finger_width=5, fingers=8, length="0.44")


@pytest.mark.parametrize("cells", [0, -1])
def test_arm_of_fewer_than_one_cell_is_refused(cells):
    with pytest.raises(ValueError, match="at least one cell"):
        arm.ArmParams(cells)


def test_arm_of_one_cell_is_taken():
    assert arm.ArmParams(1).name == "arm_n1_w200"


def test_fingers_split_into_even_groups():
    params = switch_cell.SwitchCellParams(finger_width=10, fingers=70, group_fingers=20)
    print(f"groups of {params.name}: {params.groups}")
    assert params.groups == [18, 18, 17, 17]
    assert sum(params.groups) == 70


def test_cell_names_carry_their_size():
    assert switch_cell.SwitchCellParams(5, 40).name == "switch_cell_w200"
    assert switch_cell.SwitchCellParams("2.5", 3).name == "switch_cell_w7p5"
    assert arm.ArmParams(3).name == "arm_n3_w200"


# Short rppd bodies, which the kit's PCell cannot draw

@pytest.mark.parametrize("resistor, ohms, width", [
    ("rg", 380, "0.5"), ("rg", 150, "0.5"), ("rb", 36, "2"), ("rnw", 150, "0.5")])
def test_switch_cell_resistor_under_the_kit_minimum_length_is_refused(resistor, ohms, width):
    with pytest.raises(ValueError, match="under the kit's rppd minimum length"):
        switch_cell.SwitchCellParams(5, 8, resistor_width=width, **{resistor: ohms})


@pytest.mark.parametrize("width", ["0.5", "2"])
def test_resistor_one_grid_step_under_the_minimum_length_is_refused(width):
    least = devices.rppd_resistance(width, devices.rppd_minimum_length() - Decimal("0.01"))
    print(f"{least:.2f} Ohm on a {width} um rppd, one grid step under the least length", flush=True)
    with pytest.raises(ValueError, match="under the kit's rppd minimum length"):
        switch_cell.SwitchCellParams(5, 8, resistor_width=width, rg=least)


@pytest.mark.parametrize("width", ["0.5", "2"])
def test_resistor_at_the_minimum_length_is_taken(width):
    least = devices.rppd_resistance(width, devices.rppd_minimum_length())
    params = switch_cell.SwitchCellParams(5, 8, resistor_width=width, rg=least)
    print(f"{least:.2f} Ohm on a {width} um rppd takes {params.resistor_lengths()['rg']} um")
    assert params.resistor_lengths()["rg"] == devices.rppd_minimum_length()


def test_rppd_resistance_inverts_rppd_length():
    for ohms in (400.0, 12e3, 50e3):
        length = devices.rppd_length(ohms, "0.5")
        print(f"{ohms:.0f} Ohm: {length} um gives {devices.rppd_resistance('0.5', length):.1f} Ohm")
        assert ohms <= devices.rppd_resistance("0.5", length) < ohms + devices.rppd_resistance("0.5", "0.01") \
            - devices.rppd_resistance("0.5", "0")


def test_resistor_array_unit_under_the_minimum_length_is_refused():
    with pytest.raises(ValueError, match="rppd minimum"):
        resistor_array.ResistorArrayParams(width=2, length="0.49", units=2)
