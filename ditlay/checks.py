"""Own checks on written netlists and layouts

Small proofs that the generators keep their promises:

- every device size in a netlist carries an SI prefix;
- the ports of a netlist's subcircuit equal the port labels of its layout;
- every body tap of a switch cell lies within reach of device active;
- a row cell keeps its shapes clear of its side edges, so that cells abut;
- after extraction, the MOS bulk and Rb of a switch cell share one net.

Each check raises CheckError when its input is missing or cannot be read, and
returns a list of faults, which is empty when the check holds.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


class CheckError(RuntimeError):
    """An input that a check cannot read."""


# SPICE reading


@dataclass
class Instance:
    """One subcircuit call: name, nodes, subcircuit and parameters."""

    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    elements: list = field(default_factory=list)


# Kit subcircuits that the netlists call, with their node counts
KIT_DEVICES = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rppd": 3, "cap_cmim": 2}

_PARAM = re.compile(r"^([A-Za-z_][\w]*)=('[^']*'|\"[^\"]*\"|\S+)$")


def _logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_spice(path):
    """Subcircuits of a SPICE file, by name; an unreadable line is an error."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"netlist missing: {path}")
    circuits, current = {}, None
    for number, line in _logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise CheckError(f"{path}:{number}: unexpected .subckt")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise CheckError(f"{path}:{number}: .ends outside a subcircuit")
            circuits[current.name] = current
            current = None
        elif keyword.startswith("x"):
            if current is None:
                raise CheckError(f"{path}:{number}: instance outside a subcircuit")
            current.instances.append(_instance(path, number, words))
        elif keyword[0] in "rc" and current is not None and len(words) == 4:
            current.elements.append(tuple(words))
        elif keyword in (".end",):
            continue
        else:
            raise CheckError(f"{path}:{number}: line not understood: {line[:60]}")
    if current is not None:
        raise CheckError(f"{path}: subcircuit {current.name} has no .ends")
    if not circuits:
        raise CheckError(f"{path}: no subcircuit")
    return circuits


def _instance(path, number, words):
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            match = _PARAM.match(word)
            if not match:
                raise CheckError(f"{path}:{number}: parameter not understood: {word}")
            params[match.group(1).lower()] = match.group(2).strip("'\"")
    if len(positional) < 2:
        raise CheckError(f"{path}:{number}: instance with no subcircuit")
    return Instance(words[0], positional[:-1], positional[-1], params)


# Sizes with SI prefixes

_PREFIXED = re.compile(r"^[0-9]+(\.[0-9]+)?(e[+-]?[0-9]+)?[afpnum]$")


def unprefixed_sizes(path):
    """Faults: each w or l of a kit device written without an SI prefix."""
    faults = []
    for circuit in read_spice(path).values():
        for instance in circuit.instances:
            if instance.model not in KIT_DEVICES:
                continue
            for key in ("w", "l"):
                value = instance.params.get(key)
                if value is None:
                    faults.append(f"{circuit.name}.{instance.name}: no {key}")
                elif not _PREFIXED.match(value):
                    faults.append(f"{circuit.name}.{instance.name}: {key}={value} has no SI prefix")
    return faults


# Ports against labels


def read_gds(gds, cell_name=None):
    """The layout of a GDS file, and the named cell when one is asked for; anything missing is an error."""
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"layout missing: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"layout not readable: {gds}: {error}") from error
    if not list(layout.top_cells()):
        raise CheckError(f"layout holds no cell: {gds}")
    if cell_name is None:
        return layout, None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{gds}: no cell {cell_name}")
    return layout, cell


def findings_of_files(paths, check_file, errors, out=print):
    """Findings of check_file on every path, a line each printed, and the texts of the files it could not read."""
    findings, unread = [], []
    for path in paths:
        try:
            for finding in check_file(path):
                findings.append(finding)
                out(finding.line())
        except errors as error:
            unread.append(str(error))
            out(f"file {path}: FAIL: {error}")
    return findings, unread


# GDS datatypes of the kit's pin and text purposes
PIN_PURPOSE = 2
TEXT_PURPOSE = 25


def _labels(layout, cell, datatype):
    """(layer, text, x, y) of every label on one purpose of the cell itself, in dbu."""
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != datatype:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                position = shape.text_trans.disp
                labels.add((info.layer, shape.text_string, position.x, position.y))
    return labels


def layout_labels(gds, cell_name):
    """Texts on the pin layers of the named top cell, without its subcells."""
    layout, cell = read_gds(gds, cell_name)
    return {text for _, text, _, _ in _labels(layout, cell, PIN_PURPOSE)}


def text_label_faults(gds, cell_name):
    """Faults: port labels of the top cell with no equal label on the text purpose of their metal.

    The kit's KLayout LVS deck takes net names from the text purpose only, so
    each port carries its label on both purposes at one place.
    """
    layout, cell = read_gds(gds, cell_name)
    pins = _labels(layout, cell, PIN_PURPOSE)
    if not pins:
        raise CheckError(f"{gds}: cell {cell_name} has no port label")
    texts = _labels(layout, cell, TEXT_PURPOSE)
    return [f"port {text} on layer {layer} has no text label at ({x * layout.dbu:g}, {y * layout.dbu:g}) um"
            for layer, text, x, y in sorted(pins - texts, key=lambda label: (label[1], label[0]))]


def port_faults(spice, gds, cell_name):
    """Faults: ports of the netlist's subcircuit that differ from the layout's labels."""
    circuits = read_spice(spice)
    if cell_name not in circuits:
        raise CheckError(f"{spice}: no subcircuit {cell_name}")
    ports = set(circuits[cell_name].ports)
    labels = layout_labels(gds, cell_name)
    faults = [f"port {name} has no label in the layout" for name in sorted(ports - labels)]
    faults += [f"label {name} is no port of the netlist" for name in sorted(labels - ports)]
    return faults


# Body taps within reach


def tap_distances(gds, cell_name, kit):
    """Distance in um from each body-tap diffusion to the nearest device active.

    Body taps are p+ diffusions inside nBuLay. Device active is diffusion
    under gate poly, grown to the whole diffusion it belongs to.
    """
    layout, cell = read_gds(gds, cell_name)

    def region(name):
        layer, datatype = kit.layer(name)
        index = layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index)).merged()

    active, implant, poly, buried = region("Activ"), region("pSD"), region("GatPoly"), region("nBuLay")
    devices = active.interacting(poly & active)
    taps = (active & implant & buried).merged()
    if devices.is_empty():
        raise CheckError(f"{cell_name}: no device active found")
    if taps.is_empty():
        raise CheckError(f"{cell_name}: no body tap found")
    distances = []
    for tap in taps.each():
        nearest = min(_distance(tap, device) for device in devices.each())
        distances.append(nearest * layout.dbu)
    return distances


def _distance(first, second):
    """Least distance between two polygons in dbu, zero where they touch."""
    if db.Region(first).interacting(db.Region(second)).count():
        return 0
    pairs = db.Region(first).separation_check(db.Region(second), 10 ** 9, False, db.Metrics.Euclidian)
    return min(pair.distance() for pair in pairs.each())


def tap_reach_faults(distances, reach):
    """Faults: each tap further than reach um from device active."""
    if not distances:
        raise CheckError("no tap distances to judge")
    return [f"tap {index} lies {value:.3f} um from device active, over {reach} um"
            for index, value in enumerate(distances) if value > reach + 1e-9]


# Side edges of a row cell

# Space rule of each layer that a row cell keeps half of clear of its side
# edges. Rails, wells, implants and thick oxide run to the edges and merge
# with the next cell's, so they have no entry.
EDGE_SPACES = {"Activ": "Act_b", "GatPoly": "Gat_b", "Cont": "Cnt_b", "Metal1": "M1_b", "Via1": "V1_b",
               "Metal2": "Mn_b"}


def edge_faults(gds, cell_name, kit, rails=("VDD", "VSS")):
    """Faults: shapes within half their layer's space rule of the cell's left or right edge.

    The edges are those of the cell's bounding box. The Metal1 pin boxes
    that carry a rail's label in the top cell are the rails, which may run
    to the edges.
    """
    layout, cell = read_gds(gds, cell_name)
    bounds = cell.bbox()
    if bounds.empty():
        raise CheckError(f"{gds}: cell {cell_name} holds no shape")

    # Rail boxes under their labels
    rail_boxes = db.Region()
    pin = layout.find_layer(*kit.layer("Metal1.pin"))
    if pin is not None:
        boxes = [shape.box for shape in cell.shapes(pin).each() if shape.is_box()]
        for shape in cell.shapes(pin).each():
            if shape.is_text() and shape.text_string in rails:
                point = shape.text_trans.disp
                for box in boxes:
                    if box.contains(point):
                        rail_boxes.insert(box)

    faults = []
    for name, rule in EDGE_SPACES.items():
        index = layout.find_layer(*kit.layer(name))
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if name == "Metal1":
            region -= rail_boxes
        margin = round(float(kit.rule(rule)) / 2 / layout.dbu)
        for side, band in (("left", db.Box(bounds.left, bounds.bottom, bounds.left + margin, bounds.top)),
                           ("right", db.Box(bounds.right - margin, bounds.bottom, bounds.right, bounds.top))):
            for polygon in (region & db.Region(band)).each():
                box = polygon.bbox()
                faults.append(f"{name} within {margin * layout.dbu:g} um of the {side} edge at "
                              f"({box.left * layout.dbu:g}, {box.bottom * layout.dbu:g}) um")
    return faults


# Bulk and Rb after extraction


def wire_nets(subcircuit):
    """A function from each node to its net, where wire resistors join the pieces of one net.

    With parasitics "rc", Magic splits a net into pieces joined by plain
    resistors, while every device, an rppd too, is a subcircuit call.
    """
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for element in subcircuit.elements:
        if element[0][0].lower() == "r":
            first, second = root(element[1]), root(element[2])
            if first != second:
                parent[max(first, second)] = min(first, second)
    return root


def bulk_faults(spice, cell_name, resistor_end="VSS"):
    """Faults: the switch cell's MOS bulks are not one net reaching an rppd whose other end is VSS."""
    circuits = read_spice(spice)
    if cell_name not in circuits:
        raise CheckError(f"{spice}: no subcircuit {cell_name}")
    instances = circuits[cell_name].instances
    net = wire_nets(circuits[cell_name])
    bulks = {net(instance.nodes[3]) for instance in instances if instance.model == "sg13_hv_nmos"}
    if not bulks:
        raise CheckError(f"{cell_name}: no sg13_hv_nmos in the extracted netlist")
    if len(bulks) > 1:
        return [f"the MOS bulk is split over nets {sorted(bulks)}"]
    bulk = bulks.pop()
    for instance in instances:
        if instance.model == "rppd" and {net(node) for node in instance.nodes[:2]} == {bulk, net(resistor_end)}:
            return []
    return [f"no rppd joins the bulk net {bulk} to {resistor_end}"]
