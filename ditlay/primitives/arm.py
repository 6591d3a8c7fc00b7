"""Stacked arm

N switch cells in series from A to Z, with their gates on one line G through
each cell's Rg, all inside one substrate guard ring on VSS. Ports are A, Z, G,
VDD and VSS.

The cells are stacked upwards. Each cell's drain bus joins the source bus of
the cell above in Metal4 bars across the buses, and the cells' G, VDD and VSS
pads run out on Metal3 to three Metal4 lines on the right of the stack.
"""

import math
from dataclasses import dataclass, field

from .. import devices
from ..layout import Canvas
from . import guard_ring, switch_cell

PORTS = ("A", "Z", "G", "VDD", "VSS")

# Space between stacked cells, which holds the three port runs, in um
CELL_GAP = 6.0

# Width of the Metal4 port lines, in um
LINE_WIDTH = 1.0

# Space from the cells to the substrate ring, in um
RING_MARGIN = 1.5

# Width and space of the Metal4 bars that join a drain bus to the source bus
# above, in um. A bar wider than the kit's 30 um (rule Slt.c) would need slits,
# and one over 10 um a wider space (rule M4.f).
JOIN_WIDTH = 10.0
JOIN_SPACE = 1.0


@dataclass(frozen=True)
class ArmParams:
    """N switch cells of one size in series."""

    cells: int
    cell: switch_cell.SwitchCellParams = field(default_factory=lambda: switch_cell.SwitchCellParams(5, 40))

    def __post_init__(self):
        if isinstance(self.cells, bool) or not isinstance(self.cells, int):
            raise ValueError(f"an arm needs a whole number of cells, not {self.cells!r}")
        if self.cells < 1:
            raise ValueError(f"an arm needs at least one cell, not {self.cells}")

    @property
    def name(self):
        return f"arm_n{self.cells}_{self.cell.name.removeprefix('switch_cell_')}"


# The three sizes that the build writes, all of the 200 um cell
SIZES = tuple(ArmParams(cells, switch_cell.SIZES[1]) for cells in (2, 3, 4))


def instance_name(index):
    """Hdl21 name of the cell at an index from A."""
    return f"cell{index + 1}"


def written_name(index):
    """Name of the cell at an index in the written netlist, where vlsirtools adds an x in front."""
    return f"x{instance_name(index)}"


def netlist(params):
    """The arm as an Hdl21 module, with the switch cell as a submodule."""
    cell = switch_cell.netlist(params.cell)
    links = [f"n{index}" for index in range(1, params.cells)]
    arm = devices.module(params.name, PORTS, links)
    nodes = [arm.A] + [getattr(arm, link) for link in links] + [arm.Z]
    for index in range(params.cells):
        arm.add(cell(S=nodes[index], D=nodes[index + 1], G=arm.G, VDD=arm.VDD, VSS=arm.VSS), name=instance_name(index))
    return arm


def layout(params):
    """The arm as a Canvas with its ports labelled in the top cell."""
    canvas = Canvas(params.name)
    child = canvas.layout.create_cell(params.cell.name)
    with canvas.drawing(child):
        plan = switch_cell.draw(canvas, params.cell)

    # Stack the cells upwards
    x0, y0, x1, y1 = plan.bbox
    pitch = (y1 - y0) + CELL_GAP
    offsets = [index * pitch for index in range(params.cells)]
    for offset in offsets:
        canvas.place(child, 0, offset)
    canvas.wells = [plan.well((written_name(index),)) for index in range(params.cells)]

    # Name each n-well ring net as the flat schematic does. Nothing else in
    # the netlist tells the cells' n-well nets apart, so without a label the
    # extraction names them after Magic's well nodes.
    x_metal, y_metal = plan.well_metal
    for well, offset in zip(canvas.wells, offsets):
        canvas.net_label("Metal1", well.flat_net("nwell"), x_metal, y_metal + offset)

    # Drain of each cell to the source of the cell above, in bars on the buses' top metal
    for lower, upper in zip(offsets, offsets[1:]):
        drain = _shift(plan.drain_bus, lower)
        source = _shift(plan.source_bus, upper)
        for left, right in join_bars(max(drain[0], source[0]), min(drain[2], source[2])):
            canvas.box(switch_cell.BUS_TOP, left, drain[1], right, source[3])

    # Port runs under each cell out to three lines on the right
    lines = {"G": x1 + 2.0, "VSS": x1 + 4.0, "VDD": x1 + 6.0}
    pads = {"G": plan.gate_pad, "VSS": plan.vss_pad, "VDD": plan.vdd_pad}
    depth = {"G": 1.0, "VSS": 2.5, "VDD": 4.0}
    for offset in offsets:
        for port, pad in pads.items():
            px0, py0, px1, _ = _shift(pad, offset)
            level = py0 - depth[port]
            canvas.box("Metal2", px0, level - 0.35, px1, py0 + 0.35)
            canvas.via_stack("Metal2", "Metal3", px0, level - 0.35, px1, level + 0.35)
            canvas.box("Metal3", px0, level - 0.35, lines[port] + LINE_WIDTH / 2, level + 0.35)
            canvas.via_stack("Metal3", "Metal4", lines[port] - LINE_WIDTH / 2, level - 0.35,
                             lines[port] + LINE_WIDTH / 2, level + 0.35)
    bottom = y0 - depth["VDD"] - 0.35

    # Substrate ring around every cell and run
    inner = (x0 - RING_MARGIN, bottom - RING_MARGIN, x1 + RING_MARGIN, offsets[-1] + y1 + RING_MARGIN)
    ring = guard_ring.substrate_ring(canvas, inner)

    # Port lines on Metal4, VSS also tied to the ring
    top = ring.outer[3]
    low = ring.outer[1] - 1.0
    for port, x in lines.items():
        canvas.box("Metal4", x - LINE_WIDTH / 2, low, x + LINE_WIDTH / 2, top)
    vss_level = y0 - depth["VSS"]
    ring_x = (ring.metal_inner[2] + ring.metal_outer[2]) / 2
    canvas.via_stack("Metal1", "Metal3", ring_x - 0.35, vss_level - 0.35, ring_x + 0.35, vss_level + 0.35)

    # Ports
    a_bus = _shift(plan.source_bus, offsets[0])
    z_bus = _shift(plan.drain_bus, offsets[-1])
    canvas.port("Metal2", "A", *switch_cell.label_box(a_bus))
    canvas.port("Metal2", "Z", *switch_cell.label_box(z_bus))
    for port, x in lines.items():
        canvas.port("Metal4", port, x - LINE_WIDTH / 2, low, x + LINE_WIDTH / 2, low + LINE_WIDTH)
    return canvas


def join_bars(left, right):
    """(left, right) of each bar across a span in um, as few as JOIN_WIDTH allows, JOIN_SPACE apart."""
    span = right - left
    count = max(1, math.ceil((span + JOIN_SPACE) / (JOIN_WIDTH + JOIN_SPACE)))
    width = (span - (count - 1) * JOIN_SPACE) / count
    starts = [left + index * (width + JOIN_SPACE) for index in range(count)]
    return [(round(start, 2), round(start + width, 2)) for start in starts]


def _shift(box, offset):
    x0, y0, x1, y1 = box
    return (x0, y0 + offset, x1, y1 + offset)
