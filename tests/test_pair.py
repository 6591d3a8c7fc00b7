"""Common-centroid pair: sizes, netlist and drawn centroids"""

from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

from ditlay import build, checks, ringcheck, tech
from ditlay.primitives import pair

ROOT = Path(__file__).resolve().parents[1]
PAIRS = [params.name for params in pair.SIZES]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """GDS and netlist of every pair size, drawn once."""
    folder = tmp_path_factory.mktemp("pairs")
    files = {}
    for params in pair.SIZES:
        print(f"drawing {params.name}", flush=True)
        gds = pair.layout(params).write(folder / f"{params.name}.gds")
        spice = build.write_netlist(pair.netlist(params), folder / f"{params.name}.spice")
        files[params.name] = (params, gds, spice)
    return files


def gate_classes(gds, name):
    """Centres in um of the drawn gates of A, of B and of the dummies, by the net of each gate."""
    layout = db.Layout()
    layout.read(str(gds))
    shapes = ringcheck.CellShapes(layout, layout.cell(name))
    nets = {port: shapes.labels.get(port, set()) for port in ("GA", "GB", "VSS", "VDD")}
    classes = {"A": [], "B": [], "dummy": [], "other": []}
    for gate in shapes.gates.each():
        net = shapes.net_of("poly", gate)
        centre = gate.bbox().center()
        point = (centre.x * layout.dbu, centre.y * layout.dbu)
        if net in nets["GA"]:
            classes["A"].append(point)
        elif net in nets["GB"]:
            classes["B"].append(point)
        elif net in nets["VSS"] or net in nets["VDD"]:
            classes["dummy"].append(point)
        else:
            classes["other"].append(point)
    return classes


# Sizes and names


def test_names_carry_flavour_and_size():
    assert PAIRS == ["pair_nmos_w4_f1_l0p45", "pair_nmos_w8_f2_l1", "pair_nmos_w32_f4_l1",
                     "pair_pmos_w4_f1_l0p4", "pair_pmos_w8_f2_l1", "pair_pmos_w32_f4_l1"]
    assert len(set(PAIRS)) == len(PAIRS)


@pytest.mark.parametrize("fingers", [1, 3, 0, -4, 4.0, True])
def test_odd_or_no_whole_finger_count_is_refused(fingers):
    with pytest.raises(ValueError, match="even number of unit fingers"):
        pair.PairParams("nmos", 1, 1, fingers)


@pytest.mark.parametrize("fingers", [2, 6, 10])
def test_even_count_off_the_abba_rows_is_refused(fingers):
    with pytest.raises(ValueError, match="multiple of 4"):
        pair.PairParams("nmos", 1, 1, fingers)


@pytest.mark.parametrize("flavour, width", [("nmos", "0.29"), ("pmos", "0.29"), ("nmos", "10.01")])
def test_finger_width_outside_the_kit_is_refused(flavour, width):
    with pytest.raises(ValueError, match="outside the kit's"):
        pair.PairParams(flavour, width, 1, 4)


@pytest.mark.parametrize("flavour, length", [("nmos", "0.44"), ("pmos", "0.39")])
def test_length_under_the_kit_minimum_is_refused(flavour, length):
    with pytest.raises(ValueError, match="under the kit's"):
        pair.PairParams(flavour, 1, length, 4)


@pytest.mark.parametrize("flavour, length", [("nmos", "0.45"), ("pmos", "0.4")])
def test_least_length_is_accepted(flavour, length):
    assert pair.PairParams(flavour, 1, length, 4).length == Decimal(length)


@pytest.mark.parametrize("value", ["1.005", "one"])
def test_size_off_the_grid_or_no_number_is_refused(value):
    with pytest.raises(ValueError):
        pair.PairParams("nmos", value, 1, 4)


@pytest.mark.parametrize("flavour", ["nmos", "pmos"])
def test_length_off_the_10nm_grid_is_refused(flavour):
    with pytest.raises(ValueError, match="length 0.455 um is not on the 10 nm grid"):
        pair.PairParams(flavour, 1, "0.455", 4)


@pytest.mark.parametrize("flavour", ["nmos", "pmos"])
@pytest.mark.parametrize("offset", ["-0.01", "0"])
def test_length_up_to_the_kit_maximum_is_taken(flavour, offset):
    length = tech.kit().rule(f"{pair.FLAVOURS[flavour]}_maxL") + Decimal(offset)
    print(f"{flavour} pair of length {length} um", flush=True)
    assert pair.PairParams(flavour, 1, length, 4).length == length


@pytest.mark.parametrize("flavour", ["nmos", "pmos"])
def test_length_over_the_kit_maximum_is_refused(flavour):
    longest = tech.kit().rule(f"{pair.FLAVOURS[flavour]}_maxL")
    over = longest + Decimal("0.01")
    with pytest.raises(ValueError, match=f"length {over} um is over the kit's {longest} um"):
        pair.PairParams(flavour, 1, over, 4)


def test_unknown_flavour_is_refused():
    with pytest.raises(ValueError, match="flavour"):
        pair.PairParams("npn", 1, 1, 4)


@pytest.mark.parametrize("fingers", [4, 8, 12, 16])
def test_each_row_holds_half_of_each_device(fingers):
    pattern = pair.PairParams("nmos", 1, 1, fingers).pattern
    print(f"{fingers} fingers: lower row {''.join(pattern)}", flush=True)
    assert pattern.count("A") == pattern.count("B") == fingers // 2


# Netlist


@pytest.mark.parametrize("name", PAIRS)
def test_netlist_ports_devices_and_prefixed_sizes(drawn, name):
    params, _, spice = drawn[name]
    circuits = checks.read_spice(spice)
    cell = circuits[name]
    print(f"{name}: ports {cell.ports}, devices {[(item.name, item.nodes) for item in cell.instances]}", flush=True)
    assert tuple(cell.ports) == pair.PORTS[params.flavour]
    assert checks.unprefixed_sizes(spice) == []
    bulk = "VSS" if params.flavour == "nmos" else "VDD"
    model = f"sg13_hv_{params.flavour}"
    devices = {item.name: item for item in cell.instances}
    assert devices["xma"].nodes == ["DA", "GA", "S", bulk]
    assert devices["xmb"].nodes == ["DB", "GB", "S", bulk]
    for item in devices.values():
        assert item.model == model
        assert item.params["ng"] == str(params.fingers)


# Layout


@pytest.mark.parametrize("name", PAIRS)
def test_ports_are_labelled(drawn, name):
    _, gds, spice = drawn[name]
    assert checks.port_faults(spice, gds, name) == []


@pytest.mark.parametrize("name", PAIRS)
def test_centroids_of_a_and_b_coincide(drawn, name):
    params, gds, _ = drawn[name]
    classes = gate_classes(gds, name)
    counts = {key: len(value) for key, value in classes.items()}
    print(f"{name}: gates {counts}", flush=True)
    assert counts == {"A": params.fingers, "B": params.fingers, "dummy": 4, "other": 0}
    for axis in (0, 1):
        a = sum(point[axis] for point in classes["A"]) / params.fingers
        b = sum(point[axis] for point in classes["B"]) / params.fingers
        print(f"{name}: centroid {'xy'[axis]} of A {a:.4f} um, of B {b:.4f} um", flush=True)
        assert abs(a - b) < 0.005


def test_centroid_check_sees_a_swapped_unit(drawn):
    # The same measure with the leftmost A and B units exchanged must miss by far more than 5 nm
    params, gds, _ = drawn["pair_nmos_w8_f2_l1"]
    classes = gate_classes(gds, params.name)
    first_a = min(classes["A"])
    first_b = min(classes["B"])
    swapped = {"A": [first_b] + [point for point in classes["A"] if point != first_a],
               "B": [first_a] + [point for point in classes["B"] if point != first_b]}
    misses = []
    for axis in (0, 1):
        a = sum(point[axis] for point in swapped["A"]) / params.fingers
        b = sum(point[axis] for point in swapped["B"]) / params.fingers
        misses.append(abs(a - b))
    print(f"swapped units: centroids of A and B apart by {misses} um in x and y", flush=True)
    assert max(misses) > 0.1


@pytest.mark.parametrize("name", PAIRS)
def test_dummies_end_each_row(drawn, name):
    params, gds, _ = drawn[name]
    classes = gate_classes(gds, name)
    rows = {}
    for key in ("A", "B", "dummy"):
        for x, y in classes[key]:
            rows.setdefault(round(y, 3), []).append((x, key))
    print(f"{name}: rows at {sorted(rows)} um", flush=True)
    assert len(rows) == 2
    for units in rows.values():
        units.sort()
        assert units[0][1] == units[-1][1] == "dummy"
        assert [key for _, key in units[1:-1]].count("dummy") == 0
        assert len(units) == params.fingers + 2
