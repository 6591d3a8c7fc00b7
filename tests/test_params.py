"""Generators refuse sizes they cannot draw"""

from decimal import Decimal

import pytest

from ditlay.primitives import arm, switch_cell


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


def test_finger_width_a_step_under_the_narrowest_built_is_refused():
    least = min(params.finger_width for params in switch_cell.SIZES)
    under = least - Decimal("0.01")
    print(f"narrowest built finger {least} um, trying {under} um", flush=True)
    with pytest.raises(ValueError, match=f"finger width {under} um"):
        switch_cell.SwitchCellParams(finger_width=under, fingers=1)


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
