"""Own checks on their own cases"""

from pathlib import Path

import klayout.db as db
import pytest

from ditlay import checks, tech

CASES = Path(__file__).resolve().parent / "cases"


# SI prefixes

def test_bare_size_is_a_fault():
    faults = checks.unprefixed_sizes(CASES / "netlist_bare_size.spice")
    print(faults)
    assert faults == ["bare_size.xr: l=2.3e-05 has no SI prefix"]


def test_garbled_netlist_fails():
    with pytest.raises(checks.CheckError, match="not understood"):
        checks.read_spice(CASES / "netlist_garbled.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="missing"):
        checks.read_spice(tmp_path / "absent.spice")


def test_netlist_without_ends_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt open A B\nxr A B B rppd w=0.5u l=2u\n")
    with pytest.raises(checks.CheckError, match="no .ends"):
        checks.read_spice(path)


# Bulk and Rb

def test_joined_bulk_passes():
    assert checks.bulk_faults(CASES / "extracted_joined.spice", "joined") == []


def test_split_bulk_is_a_fault():
    faults = checks.bulk_faults(CASES / "extracted_split_bulk.spice", "split")
    print(faults)
    assert faults and "split" in faults[0]


def test_rb_to_another_net_is_a_fault():
    faults = checks.bulk_faults(CASES / "extracted_rb_to_vdd.spice", "wrong_end")
    print(faults)
    assert faults == ["no rppd joins the bulk net body to VSS"]


def test_bulk_in_wire_pieces_is_one_net():
    faults = checks.bulk_faults(CASES / "extracted_rc_pieces.spice", "pieces")
    print(f"bulk pieces joined by wire resistors: {faults}", flush=True)
    assert faults == []


def test_bulk_piece_joined_only_by_a_capacitance_is_split():
    faults = checks.bulk_faults(CASES / "extracted_rc_cut_piece.spice", "cut")
    print(f"bulk piece joined by a capacitance: {faults}", flush=True)
    assert faults and "split" in faults[0]


def test_bulk_check_of_an_absent_cell_fails():
    with pytest.raises(checks.CheckError, match="no subcircuit"):
        checks.bulk_faults(CASES / "extracted_joined.spice", "absent")


# Tap reach

def test_tap_at_the_reach_passes():
    assert checks.tap_reach_faults([0.5, 1.1], 1.1) == []


def test_tap_just_past_the_reach_is_a_fault():
    assert len(checks.tap_reach_faults([0.5, 1.11], 1.1)) == 1


def test_far_tap_is_found_in_either_order():
    first = checks.tap_reach_faults([1.2, 0.5], 1.1)
    second = checks.tap_reach_faults([0.5, 1.2], 1.1)
    print(first, second)
    assert len(first) == len(second) == 1
    assert "1.200" in first[0] and "1.200" in second[0]


def test_no_taps_to_judge_fails():
    with pytest.raises(checks.CheckError):
        checks.tap_reach_faults([], 1.1)


def _tap_case(path, device_offsets):
    """A cell with one body tap at x = 0 and a device at each offset in um, in the given order."""
    kit = tech.kit()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")

    def box(name, x0, y0, x1, y1):
        cell.shapes(layout.layer(*kit.layer(name))).insert(db.DBox(x0, y0, x1, y1))

    box("nBuLay", -20, -5, 20, 10)
    box("Activ", 0, 0, 0.78, 5)
    box("pSD", -0.03, -0.03, 0.81, 5.03)
    for offset in device_offsets:
        box("Activ", 0.78 + offset, 0, 0.78 + offset + 2, 5)
        box("GatPoly", 0.78 + offset + 0.5, -0.2, 0.78 + offset + 0.95, 5.2)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("offsets", [(0.6, 2.0), (2.0, 0.6)])
def test_tap_distance_is_to_the_nearest_device(tmp_path, offsets):
    gds = _tap_case(tmp_path / "case.gds", offsets)
    distances = checks.tap_distances(gds, "case", tech.kit())
    print(f"devices at {offsets} um: tap distance {distances}")
    assert distances == [pytest.approx(0.6)]


def test_tap_distance_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(checks.CheckError, match="missing"):
        checks.tap_distances(tmp_path / "absent.gds", "case", tech.kit())


def test_tap_distance_without_taps_fails(tmp_path):
    gds = _tap_case(tmp_path / "case.gds", (0.6,))
    layout = db.Layout()
    layout.read(str(gds))
    layout.clear_layer(layout.find_layer(*tech.kit().layer("pSD")))
    layout.write(str(gds))
    with pytest.raises(checks.CheckError, match="no body tap"):
        checks.tap_distances(gds, "case", tech.kit())


# Ports against labels

def _label_case(path, labels):
    kit = tech.kit()
    layout = db.Layout()
    cell = layout.create_cell("case")
    pin = layout.layer(*kit.layer("Metal2.pin"))
    for index, label in enumerate(labels):
        cell.shapes(pin).insert(db.Text(label, db.Trans(index * 1000, 0)))
    layout.write(str(path))
    return path


def _port_netlist(path):
    path.write_text(".subckt case D S G\nxr D S G rppd w=0.5u l=2u\n.ends\n")
    return path


def test_matching_labels_pass(tmp_path):
    faults = checks.port_faults(_port_netlist(tmp_path / "case.spice"),
                                _label_case(tmp_path / "case.gds", ["D", "S", "G"]), "case")
    assert faults == []


def test_missing_label_is_a_fault(tmp_path):
    faults = checks.port_faults(_port_netlist(tmp_path / "case.spice"),
                                _label_case(tmp_path / "case.gds", ["D", "S"]), "case")
    assert faults == ["port G has no label in the layout"]


def test_extra_label_is_a_fault(tmp_path):
    faults = checks.port_faults(_port_netlist(tmp_path / "case.spice"),
                                _label_case(tmp_path / "case.gds", ["D", "S", "G", "B"]), "case")
    assert faults == ["label B is no port of the netlist"]


def test_unreadable_layout_fails(tmp_path):
    garbled = tmp_path / "case.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(checks.CheckError, match="not readable"):
        checks.layout_labels(garbled, "case")


# Port labels on the text purpose

def _labelled(tmp_path, labels):
    """A one-cell GDS with (layer, datatype, text, x, y) labels, in dbu."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("labelled")
    for layer, datatype, text, x, y in labels:
        cell.shapes(layout.layer(layer, datatype)).insert(db.Text(text, db.Trans(x, y)))
    path = tmp_path / "labelled.gds"
    layout.write(str(path))
    return path


def test_port_with_both_labels_passes(tmp_path):
    gds = _labelled(tmp_path, [(10, 2, "A", 100, 200), (10, 25, "A", 100, 200), (8, 25, "inner", 0, 0)])
    assert checks.text_label_faults(gds, "labelled") == []


def test_port_without_text_label_is_a_fault(tmp_path):
    gds = _labelled(tmp_path, [(10, 2, "A", 100, 200), (10, 2, "B", 0, 0), (10, 25, "B", 0, 0)])
    faults = checks.text_label_faults(gds, "labelled")
    print(faults)
    assert faults == ["port A on layer 10 has no text label at (0.1, 0.2) um"]


@pytest.mark.parametrize("layer, x", [(8, 100), (10, 105)], ids=["other metal", "other place"])
def test_text_label_elsewhere_is_a_fault(tmp_path, layer, x):
    gds = _labelled(tmp_path, [(10, 2, "A", 100, 200), (layer, 25, "A", x, 200)])
    assert len(checks.text_label_faults(gds, "labelled")) == 1


def test_cell_without_port_labels_is_a_fault(tmp_path):
    gds = _labelled(tmp_path, [(10, 25, "A", 100, 200)])
    with pytest.raises(checks.CheckError, match="no port label"):
        checks.text_label_faults(gds, "labelled")


def test_text_labels_of_a_missing_layout_fail(tmp_path):
    with pytest.raises(checks.CheckError, match="missing"):
        checks.text_label_faults(tmp_path / "absent.gds", "labelled")


# Side edges of a row cell

def _edge_case(tmp_path, shapes, labels=()):
    """A 10 um wide cell of thick oxide with (layer, x0, x1) boxes from y = 1 to 2 um and (text, x, y) rail labels."""
    kit = tech.kit()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("edges")

    def box(name, x0, y0, x1, y1):
        cell.shapes(layout.layer(*kit.layer(name))).insert(db.DBox(x0, y0, x1, y1))

    box("ThickGateOx", 0, 0, 10, 5)
    for name, x0, x1 in shapes:
        box(name, x0, 1, x1, 2)
    for text, x, y in labels:
        cell.shapes(layout.layer(*kit.layer("Metal1.pin"))).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))
    path = tmp_path / "edges.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("layer", sorted(checks.EDGE_SPACES))
def test_shape_at_half_the_space_from_each_edge_passes(tmp_path, layer):
    half = float(tech.kit().rule(checks.EDGE_SPACES[layer])) / 2
    gds = _edge_case(tmp_path, [(layer, half, 1), (layer, 9, 10 - half)])
    faults = checks.edge_faults(gds, "edges", tech.kit())
    print(f"{layer} at {half:g} um from both edges: {faults}", flush=True)
    assert faults == []


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("layer", sorted(checks.EDGE_SPACES))
def test_shape_just_past_half_the_space_is_a_fault(tmp_path, layer, side):
    half = float(tech.kit().rule(checks.EDGE_SPACES[layer])) / 2 - 0.005
    shapes = [(layer, half, 1), (layer, 9, 9.5)] if side == "left" else [(layer, 0.5, 1), (layer, 9, 10 - half)]
    faults = checks.edge_faults(_edge_case(tmp_path, shapes), "edges", tech.kit())
    print(f"{layer} 5 nm inside the {side} margin: {faults}", flush=True)
    assert len(faults) == 1 and f"of the {side} edge" in faults[0] and faults[0].startswith(layer)


def test_labelled_rail_may_reach_the_edges(tmp_path):
    kit = tech.kit()
    gds = _edge_case(tmp_path, [("Metal1", 0, 10), ("Metal1.pin", 0, 10)], [("VSS", 5, 1.5)])
    assert checks.edge_faults(gds, "edges", kit) == []


@pytest.mark.parametrize("labels", [(), (("IN", 5, 1.5),), (("VSS", 5, 3),)],
                         ids=["no label", "other label", "label off the pin"])
def test_metal_to_the_edges_without_a_rail_label_is_a_fault(tmp_path, labels):
    gds = _edge_case(tmp_path, [("Metal1", 0, 10), ("Metal1.pin", 0, 10)], labels)
    faults = checks.edge_faults(gds, "edges", tech.kit())
    print(f"unlabelled rail: {faults}", flush=True)
    assert len(faults) == 2


def test_edges_of_a_missing_layout_fail(tmp_path):
    with pytest.raises(checks.CheckError, match="missing"):
        checks.edge_faults(tmp_path / "absent.gds", "edges", tech.kit())


def test_edges_of_an_empty_cell_fail(tmp_path):
    layout = db.Layout()
    layout.create_cell("edges")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(checks.CheckError, match="holds no shape"):
        checks.edge_faults(tmp_path / "empty.gds", "edges", tech.kit())
