"""rppd ladder segment: refusals, netlist and layout"""

from decimal import Decimal

import klayout.db as db
import pytest

from ditlay import build, checks, tech
from ditlay.primitives import ladder
from ditlay.primitives.ladder import LadderParams

LADDERS = [params.name for params in ladder.SIZES]


def written(params, folder):
    """The ladder's netlist written into a folder and read back."""
    path = build.write_netlist(ladder.netlist(params), folder / f"{params.name}.spice")
    return path, checks.read_spice(path)[params.name]


# Refusals


def test_one_unit_is_refused():
    with pytest.raises(ValueError, match="at least 2 units"):
        LadderParams(width=1, length=4, units=1)


def test_no_unit_is_refused():
    with pytest.raises(ValueError, match="at least 2 units"):
        LadderParams(width=1, length=4, units=0)


def test_two_units_are_taken():
    assert LadderParams(width=1, length=4, units=2).name == "ladder_n2_w1_l4"


@pytest.mark.parametrize("units", [2.5, "4", True])
def test_units_that_are_no_whole_number_are_refused(units):
    with pytest.raises(ValueError, match="whole number"):
        LadderParams(width=1, length=4, units=units)


def test_width_under_the_kit_minimum_is_refused():
    least = tech.kit().rule("Rppd_a")
    print(f"kit's least rppd width {least} um", flush=True)
    with pytest.raises(ValueError, match=f"width {least - Decimal('0.01')} um is under the kit's rppd minimum"):
        LadderParams(width=least - Decimal("0.01"), length=4, units=4)


def test_width_at_the_kit_minimum_is_taken():
    LadderParams(width=tech.kit().rule("Rppd_a"), length=4, units=4)


def test_length_under_the_kit_minimum_is_refused():
    least = tech.kit().rule("rppd_minL")
    print(f"kit's least rppd length {least} um", flush=True)
    with pytest.raises(ValueError, match=f"length {least - Decimal('0.01')} um is under the kit's rppd minimum"):
        LadderParams(width=1, length=least - Decimal("0.01"), units=4)


def test_length_at_the_kit_minimum_is_taken():
    LadderParams(width=1, length=tech.kit().rule("rppd_minL"), units=4)


@pytest.mark.parametrize("width, length", [("1.005", 4), (1, "4.005")])
def test_size_off_the_10nm_grid_is_refused(width, length):
    with pytest.raises(ValueError, match="not on the 10 nm grid"):
        LadderParams(width=width, length=length, units=4)


@pytest.mark.parametrize("width", ["wide", "nan", None])
def test_width_that_is_no_number_is_refused(width):
    with pytest.raises(ValueError, match="not a number"):
        LadderParams(width=width, length=4, units=4)


def test_names_carry_units_and_size():
    print(f"sizes: {LADDERS}", flush=True)
    assert LADDERS == ["ladder_n4_w1_l4", "ladder_n8_w1_l4", "ladder_n16_w1_l4"]
    assert LadderParams(width="0.5", length="10.5", units=3).name == "ladder_n3_w0p5_l10p5"


def test_every_size_is_built():
    built = [params.name for _, params in build.cells()]
    assert all(name in built for name in LADDERS)


# Netlist


@pytest.mark.parametrize("params", ladder.SIZES, ids=LADDERS)
def test_netlist_ports_and_sizes(tmp_path, params):
    path, cell = written(params, tmp_path)
    print(f"{params.name}: ports {cell.ports}", flush=True)
    assert cell.ports == [f"T{index}" for index in range(params.units + 1)] + ["VSS"]
    assert checks.unprefixed_sizes(path) == []
    assert len(cell.instances) == params.units + 2
    for instance in cell.instances:
        assert instance.model == "rppd"
        assert instance.params["w"] == f"{params.width.normalize():f}u"
        assert instance.params["l"] == f"{params.length.normalize():f}u"
        assert instance.nodes[2] == "VSS"


@pytest.mark.parametrize("params", ladder.SIZES, ids=LADDERS)
def test_netlist_taps_in_order(tmp_path, params):
    _, cell = written(params, tmp_path)
    units = [instance for instance in cell.instances if not instance.name.startswith("xdummy")]
    chain = [instance.nodes[:2] for instance in units]
    print(f"{params.name}: units {chain}", flush=True)
    assert [instance.name for instance in units] == [f"xr{index}" for index in range(1, params.units + 1)]
    assert chain == [[f"T{index}", f"T{index + 1}"] for index in range(params.units)]


@pytest.mark.parametrize("params", ladder.SIZES, ids=LADDERS)
def test_netlist_dummies_on_vss(tmp_path, params):
    _, cell = written(params, tmp_path)
    dummies = {instance.name: instance.nodes for instance in cell.instances if instance.name.startswith("xdummy")}
    print(f"{params.name}: dummies {dummies}", flush=True)
    assert dummies == {"xdummy_first": ["VSS"] * 3, "xdummy_last": ["VSS"] * 3}
    assert cell.instances[0].name == "xdummy_first"
    assert cell.instances[-1].name == "xdummy_last"


# Layout


@pytest.mark.parametrize("params", ladder.SIZES, ids=LADDERS)
def test_layout_ports_are_labelled(tmp_path, params):
    gds = ladder.layout(params).write(tmp_path / f"{params.name}.gds")
    netlist, _ = written(params, tmp_path)
    print(f"comparing the ports of {netlist.name} with the labels of {gds.name}", flush=True)
    assert checks.port_faults(netlist, gds, params.name) == []
    assert checks.text_label_faults(gds, params.name) == []


@pytest.mark.parametrize("params", ladder.SIZES, ids=LADDERS)
def test_layout_places_the_units_and_dummies_in_one_row(tmp_path, params):
    gds = ladder.layout(params).write(tmp_path / f"{params.name}.gds")
    layout = db.Layout()
    layout.read(str(gds))
    placed = [instance for instance in layout.cell(params.name).each_inst()
              if instance.cell.name.split("$")[0] == "rppd"]
    positions = sorted((instance.trans.disp.x, instance.trans.disp.y) for instance in placed)
    steps = {second[0] - first[0] for first, second in zip(positions, positions[1:])}
    print(f"{params.name}: {len(placed)} rppd, pitches {steps} dbu", flush=True)
    assert len(placed) == params.units + 2
    assert len({instance.cell_index for instance in placed}) == 1
    assert {(instance.trans.rot, instance.trans.is_mirror()) for instance in placed} == {(0, False)}
    assert {y for _, y in positions} == {0}
    assert len(steps) == 1
