"""3.3 V logic cells: sizes, netlist, function and drawn row"""

import itertools
from decimal import Decimal

import klayout.db as db
import pytest

from ditlay import build, checks, tech
from ditlay.primitives import logic

CELLS = [params.name for params in logic.SIZES]

# Width of each device in um at drive 1
WIDTHS = {
    "inv": {"xmna": ("sg13_hv_nmos", 1), "xmpa": ("sg13_hv_pmos", 2)},
    "nand2": {"xmna": ("sg13_hv_nmos", 2), "xmnb": ("sg13_hv_nmos", 2),
              "xmpa": ("sg13_hv_pmos", 2), "xmpb": ("sg13_hv_pmos", 2)},
    "nor2": {"xmna": ("sg13_hv_nmos", 1), "xmnb": ("sg13_hv_nmos", 1),
             "xmpa": ("sg13_hv_pmos", 4), "xmpb": ("sg13_hv_pmos", 4)},
}

FUNCTIONS = {
    "inv": lambda a, b: 1 - a,
    "nand2": lambda a, b: 1 - (a & b),
    "nor2": lambda a, b: 1 - (a | b),
}

# Least length of each device, read from the kit
LEAST_LENGTH = {"sg13_hv_nmos": "nmosHV_minL", "sg13_hv_pmos": "pmosHV_minL"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """GDS, netlist and drawn figures of every cell, drawn once."""
    folder = tmp_path_factory.mktemp("logic")
    files = {}
    for params in logic.SIZES:
        print(f"drawing {params.name}", flush=True)
        canvas = logic.layout(params)
        gds = canvas.write(folder / f"{params.name}.gds")
        spice = build.write_netlist(logic.netlist(params), folder / f"{params.name}.spice")
        files[params.name] = (params, gds, spice)
    return files


def micrometres(value):
    """An SI-prefixed length such as '0.45u' or '450n' in um."""
    scale = {"u": Decimal(1), "n": Decimal("0.001")}
    return Decimal(value[:-1]) * scale[value[-1]]


def switch_level(cell, inputs):
    """Y of a netlist at one input combination: 1, 0, or None when driven both ways or by neither rail."""
    values = dict(inputs, VDD=1, VSS=0)
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    for device in cell.instances:
        drain, gate, source, _ = device.nodes
        on = values[gate] == (1 if device.model == "sg13_hv_nmos" else 0)
        if on:
            parent[root(drain)] = root(source)
    up = root("Y") == root("VDD")
    down = root("Y") == root("VSS")
    if up == down:
        return None
    return 1 if up else 0


def truth_faults(cell, function):
    """Input combinations at which a netlist's Y differs from the function."""
    names = [port for port in ("A", "B") if port in cell.ports]
    faults = []
    for bits in itertools.product((0, 1), repeat=len(names)):
        inputs = dict(zip(names, bits))
        expected = FUNCTIONS[function](inputs["A"], inputs.get("B", 0))
        found = switch_level(cell, inputs)
        if found != expected:
            faults.append(f"{inputs}: Y = {found}, not {expected}")
    return faults


def top_cell(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(name)


def labels_on(layout, cell, name):
    """Label texts and their points in dbu on one kit layer of the top cell."""
    index = layout.find_layer(*tech.kit().layer(name))
    if index is None:
        return {}
    return {shape.text_string: shape.text_trans.disp for shape in cell.shapes(index).each() if shape.is_text()}


def region_of(layout, cell, name):
    index = layout.find_layer(*tech.kit().layer(name))
    return db.Region(cell.begin_shapes_rec(index)).merged()


# Sizes and refusals


def test_names_of_the_nine_cells():
    print(f"cells: {CELLS}", flush=True)
    assert CELLS == [f"logic_{function}_x{drive}" for function in ("inv", "nand2", "nor2") for drive in (1, 2, 4)]


def test_every_cell_is_built():
    built = [params.name for _, params in build.cells()]
    assert all(name in built for name in CELLS)


@pytest.mark.parametrize("drive", [3, 0, -1, 8, True, 2.0, "2", None])
def test_other_drives_are_refused(drive):
    with pytest.raises(ValueError, match="drive"):
        logic.LogicParams("inv", drive)


@pytest.mark.parametrize("function", ["xor", "nand3", "INV", "", None])
def test_other_functions_are_refused(function):
    with pytest.raises(ValueError, match="logic function"):
        logic.LogicParams(function, 1)


# Netlist


@pytest.mark.parametrize("name", CELLS)
def test_ports_and_prefixed_sizes(drawn, name):
    params, _, spice = drawn[name]
    cell = checks.read_spice(spice)[name]
    print(f"{name}: ports {cell.ports}", flush=True)
    assert tuple(cell.ports) == logic.PORTS[params.function]
    assert checks.unprefixed_sizes(spice) == []


@pytest.mark.parametrize("name", CELLS)
def test_device_widths_and_fingers(drawn, name):
    params, _, spice = drawn[name]
    devices = {item.name: item for item in checks.read_spice(spice)[name].instances}
    expected = WIDTHS[params.function]
    assert sorted(devices) == sorted(expected)
    for device, (model, width) in expected.items():
        item = devices[device]
        finger = logic.FINGER["nmos" if model == "sg13_hv_nmos" else "pmos"]
        print(f"{name}.{device}: {item.model} w={item.params['w']} ng={item.params['ng']}", flush=True)
        assert item.model == model
        assert micrometres(item.params["w"]) == width * params.drive
        assert int(item.params["ng"]) * finger == width * params.drive


@pytest.mark.parametrize("name", CELLS)
def test_lengths_are_the_kit_least(drawn, name):
    _, _, spice = drawn[name]
    rules = tech.kit()
    for item in checks.read_spice(spice)[name].instances:
        least = rules.rule(LEAST_LENGTH[item.model])
        print(f"{name}.{item.name}: l={item.params['l']}, kit's least {least} um", flush=True)
        assert micrometres(item.params["l"]) == least


@pytest.mark.parametrize("name", CELLS)
def test_bulks_on_the_rails(drawn, name):
    _, _, spice = drawn[name]
    for item in checks.read_spice(spice)[name].instances:
        assert item.nodes[3] == ("VSS" if item.model == "sg13_hv_nmos" else "VDD")


@pytest.mark.parametrize("name", CELLS)
def test_function_at_switch_level(drawn, name):
    params, _, spice = drawn[name]
    cell = checks.read_spice(spice)[name]
    faults = truth_faults(cell, params.function)
    print(f"{name}: {len(cell.instances)} devices, faults {faults}", flush=True)
    assert faults == []


def test_switch_level_sees_a_wrong_gate(drawn):
    params, _, spice = drawn["logic_nand2_x1"]
    cell = checks.read_spice(spice)["logic_nand2_x1"]
    for item in cell.instances:
        if item.name == "xmnb":
            item.nodes[1] = "A"
    faults = truth_faults(cell, params.function)
    print(f"nand2 with B's nmos on A: {faults}", flush=True)
    assert faults


def test_switch_level_sees_a_floating_output(drawn):
    params, _, spice = drawn["logic_nor2_x1"]
    cell = checks.read_spice(spice)["logic_nor2_x1"]
    cell.instances = [item for item in cell.instances if item.name != "xmnb"]
    faults = truth_faults(cell, params.function)
    print(f"nor2 without B's nmos: {faults}", flush=True)
    assert faults == ["{'A': 0, 'B': 1}: Y = None, not 0"]


# Layout


def test_one_row_height(drawn):
    heights = {}
    for name, (_, gds, _) in drawn.items():
        layout, cell = top_cell(gds, name)
        box = cell.dbbox()
        print(f"{name}: {box.width():g} by {box.height():g} um from ({box.left:g}, {box.bottom:g})", flush=True)
        assert (box.left, box.bottom) == (0, 0)
        assert box.width() / logic.GRID == round(box.width() / logic.GRID)
        heights[name] = box.height()
    assert len(set(heights.values())) == 1


@pytest.mark.parametrize("name", CELLS)
def test_rails_reach_both_edges(drawn, name):
    _, gds, _ = drawn[name]
    layout, cell = top_cell(gds, name)
    bounds = cell.bbox()
    metal = region_of(layout, cell, "Metal1")
    labels = labels_on(layout, cell, "Metal1.pin")
    for rail, edge in (("VSS", bounds.bottom), ("VDD", bounds.top)):
        assert rail in labels, f"no {rail} label on Metal1"
        shapes = [polygon for polygon in metal.each() if polygon.inside(labels[rail])]
        assert len(shapes) == 1
        box = shapes[0].bbox()
        print(f"{name}: {rail} rail's metal from {box.left} to {box.right} dbu of {bounds.left} to {bounds.right}",
              flush=True)
        assert (box.left, box.right) == (bounds.left, bounds.right)
        assert edge in (box.bottom, box.top)


@pytest.mark.parametrize("name", CELLS)
def test_ports_are_labelled(drawn, name):
    _, gds, spice = drawn[name]
    assert checks.port_faults(spice, gds, name) == []
    assert checks.text_label_faults(gds, name) == []


@pytest.mark.parametrize("name", CELLS)
def test_inputs_and_output_on_metal2_between_the_rails(drawn, name):
    params, gds, _ = drawn[name]
    layout, cell = top_cell(gds, name)
    pins = labels_on(layout, cell, "Metal2.pin")
    rails = labels_on(layout, cell, "Metal1.pin")
    signals = [port for port in params.ports if port not in ("VDD", "VSS")]
    print(f"{name}: Metal2 pins {sorted(pins)}", flush=True)
    assert sorted(pins) == sorted(signals)
    pin_boxes = [shape.box for shape in cell.shapes(layout.find_layer(*tech.kit().layer("Metal1.pin"))).each()
                 if shape.is_box()]
    rail = {name: [box for box in pin_boxes if box.contains(rails[name])][0] for name in ("VSS", "VDD")}
    for port in signals:
        print(f"{name}: {port} at ({pins[port].x}, {pins[port].y}) dbu, between the rails at {rail['VSS'].top} "
              f"and {rail['VDD'].bottom} dbu", flush=True)
        assert rail["VSS"].top < pins[port].y < rail["VDD"].bottom


@pytest.mark.parametrize("name", CELLS)
def test_thick_oxide_over_every_gate(drawn, name):
    _, gds, _ = drawn[name]
    layout, cell = top_cell(gds, name)
    gates = region_of(layout, cell, "GatPoly") & region_of(layout, cell, "Activ")
    bare = gates - region_of(layout, cell, "ThickGateOx")
    print(f"{name}: {gates.count()} gates, {bare.count()} outside the thick oxide", flush=True)
    assert gates.count() > 0
    assert bare.is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_shapes_clear_of_the_side_edges(drawn, name):
    _, gds, _ = drawn[name]
    faults = checks.edge_faults(gds, name, tech.kit())
    print(f"{name}: edge faults {faults}", flush=True)
    assert faults == []
