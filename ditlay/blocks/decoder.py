"""Mode decoder

Static 3.3 V logic from the library's logic cells that decodes the two
control bits into the six gate lines of the switch's arms, with an rppd
pull-down on each input so that an open input reads 0 and the switch idles.
"""

from dataclasses import dataclass

from .. import devices
from ..layout import Canvas
from ..primitives import logic, resistor_array

NAME = "decoder"

INPUTS = ("B1", "B0")
OUTPUTS = ("RXSE", "TXSE", "CALSE", "RXSH", "TXSH", "CALSH")
PORTS = INPUTS + OUTPUTS + ("VDD", "VSS")

# Each input's pull-down to VSS: 8 units of 0.5 um by 50 um in series, 204 kOhm
# at the kit's typical sheet resistance, which draws 16 uA from an input at 3.3 V
PULLDOWN = resistor_array.ResistorArrayParams(width="0.5", length=50, units=8, connection="series")

# Output stage for a gate line of the design point's two 700 um cells, each
# 6 kOhm of Rg in series with 1.64 pF of gate. The driver sees at most the two
# Rg in parallel, 3 kOhm. A drive-4 stage, as VDD over its least output
# current, is 1.7 kOhm at tt and 2.4 kOhm at ss_hot. That is not small against
# 3 kOhm, so the driver adds to the gate line's time (doc/decoder.rst, Design).
OUTPUT_DRIVE = 4

# The cell of each stage: (function, drive), inputs in order, output
STAGES = (
    ("input_b1", ("inv", 1), ("B1",), "nb1"),
    ("input_b0", ("inv", 1), ("B0",), "nb0"),
    ("rxse", ("nor2", OUTPUT_DRIVE), ("B1", "nb0"), "RXSE"),
    ("txse", ("nor2", OUTPUT_DRIVE), ("nb1", "B0"), "TXSE"),
    ("calse", ("nor2", OUTPUT_DRIVE), ("nb1", "nb0"), "CALSE"),
    ("rxsh", ("inv", OUTPUT_DRIVE), ("B0",), "RXSH"),
    ("txsh", ("nand2", OUTPUT_DRIVE), ("B1", "nb0"), "TXSH"),
    ("calsh", ("nand2", OUTPUT_DRIVE), ("B1", "B0"), "CALSH"),
)

# Mode of each pair of control bits, and the outputs that are high in it
MODES = {
    (0, 0): ("idle", ("RXSH", "TXSH", "CALSH")),
    (0, 1): ("rx", ("RXSE", "TXSH", "CALSH")),
    (1, 0): ("tx", ("TXSE", "RXSH", "CALSH")),
    (1, 1): ("cal", ("CALSE", "TXSH")),
}


@dataclass(frozen=True)
class DecoderParams:
    """The decoder has one size; its name is the block's."""

    @property
    def name(self):
        return NAME


SIZES = (DecoderParams(),)


def expected(b1, b0):
    """Level of each output in the mode of two control bits, 1 high and 0 low."""
    _, high = MODES[(b1, b0)]
    return {output: int(output in high) for output in OUTPUTS}


# Netlist


def netlist(params=None):
    """The decoder as an Hdl21 module of logic cells and two pull-downs."""
    block = devices.module(NAME, PORTS, ("nb1", "nb0"))
    cells = {}
    for name, (function, drive), inputs, output in STAGES:
        cell_params = logic.LogicParams(function, drive)
        if cell_params.name not in cells:
            cells[cell_params.name] = logic.netlist(cell_params)
        connections = {pin: getattr(block, net) for pin, net in zip(("A", "B"), inputs)}
        connections.update(Y=getattr(block, output), VDD=block.VDD, VSS=block.VSS)
        block.add(cells[cell_params.name](**connections), name=name)
    pulldown = resistor_array.netlist(PULLDOWN)
    for port in INPUTS:
        block.add(pulldown(A=getattr(block, port), B=block.VSS, VSS=block.VSS), name=f"pulldown_{port.lower()}")
    return block


# Layout

# Space from the pull-downs to the cell row, and between the two pull-downs, in um
PULLDOWN_GAP = 3.0
PULLDOWN_SPACE = 2.0

# Metal4 tracks of the inputs and their inverses above the row: first track's
# space from the row, width and pitch in um
TRACK_NETS = ("B1", "B0", "nb1", "nb0")
TRACK_MARGIN = 1.5
TRACK_WIDTH = 0.6
TRACK_PITCH = 1.2

# Output ports on Metal3, above the tracks, in um
OUTPUT_MARGIN = 1.0
OUTPUT_PAD = 0.6

# VSS bar under the pull-downs on Metal2, and its Metal1 run to the row's rail, in um
VSS_DROP = 2.0
VSS_WIDTH = 0.6


def layout(params=None):
    """The decoder as a Canvas: the logic cells in one row, the pull-downs on its left."""
    canvas = Canvas(NAME)
    cells = {}
    pins = {}
    x = 0.0
    height = None

    # Logic cells side by side
    for name, (function, drive), inputs, output in STAGES:
        cell_params = logic.LogicParams(function, drive)
        if cell_params.name not in cells:
            child = logic.layout(cell_params)
            cells[cell_params.name] = (canvas.include(child), _pin_boxes(child), child.bbox())
        cell, boxes, bbox = cells[cell_params.name]
        canvas.place(cell, x - bbox[0], 0)
        height = bbox[3] - bbox[1]
        for pin, net in zip(("A", "B")[:len(inputs)] + ("Y",), inputs + (output,)):
            x0, y0, x1, y1 = boxes[pin]
            pins.setdefault(net, []).append((x - bbox[0] + x0, y0, x - bbox[0] + x1, y1))
        x += bbox[2] - bbox[0]
    right = x

    # Tracks above the row, and every pin up to its track or output port on Metal3
    tracks = {net: height + TRACK_MARGIN + index * TRACK_PITCH for index, net in enumerate(TRACK_NETS)}
    output_top = tracks[TRACK_NETS[-1]] + TRACK_WIDTH + OUTPUT_MARGIN + OUTPUT_PAD
    for net, boxes in pins.items():
        for box in boxes:
            canvas.via_stack("Metal2", "Metal3", *box)
            top = tracks[net] + TRACK_WIDTH if net in tracks else output_top
            canvas.box("Metal3", box[0], box[1], box[2], top)
            if net in tracks:
                canvas.via_stack("Metal3", "Metal4", box[0], tracks[net], box[2], tracks[net] + TRACK_WIDTH)
            else:
                canvas.port("Metal3", net, box[0], output_top - OUTPUT_PAD, box[2], output_top)

    # Pull-downs on the left, each input's landing up to its track
    child = resistor_array.layout(PULLDOWN)
    array = canvas.include(child)
    bbox = child.bbox()
    ports = _pin_boxes(child)
    edge = -PULLDOWN_GAP
    vss_boxes = []
    for port in ("B0", "B1"):
        dx = edge - bbox[2]
        dy = -VSS_DROP - (ports["A"][3] - ports["A"][1]) - ports["A"][1] - 1.0
        canvas.place(array, dx, dy)
        a = _shift(ports["A"], dx, dy)
        canvas.via_stack("Metal2", "Metal3", *a)
        canvas.box("Metal3", a[0], a[1], a[2], tracks[port] + TRACK_WIDTH)
        canvas.via_stack("Metal3", "Metal4", a[0], tracks[port], a[2], tracks[port] + TRACK_WIDTH)
        pins[port].append(a)
        vss_boxes += [_shift(ports["B"], dx, dy), _shift(ports["VSS"], dx, dy)]
        canvas.port("Metal4", port, a[0], tracks[port], a[2], tracks[port] + TRACK_WIDTH)
        edge = dx + bbox[0] - PULLDOWN_SPACE

    # Tracks from the leftmost to the rightmost of their pins
    for net, y in tracks.items():
        canvas.box("Metal4", min(box[0] for box in pins[net]), y, max(box[2] for box in pins[net]), y + TRACK_WIDTH)

    # Pull-down ends and taps to the row's VSS rail
    bar = min(box[1] for box in vss_boxes) - VSS_DROP
    for box in vss_boxes:
        canvas.box("Metal2", box[0], bar, box[2], box[3])
    canvas.box("Metal2", min(box[0] for box in vss_boxes), bar, -1.0, bar + VSS_WIDTH)
    canvas.via_stack("Metal1", "Metal2", -1.6, bar, -1.0, bar + VSS_WIDTH)
    rail = _pin_boxes(logic.layout(logic.LogicParams("inv", 1)))["VSS"]
    canvas.box("Metal1", -1.6, bar, -1.0, rail[3])
    canvas.box("Metal1", -1.6, rail[1], 0.0, rail[3])

    # Supply ports on the rails at the row's right end
    for port in ("VDD", "VSS"):
        box = _pin_boxes(logic.layout(logic.LogicParams("inv", 1)))[port]
        canvas.port("Metal1", port, right - 1.0, box[1], right, box[3])
    return canvas


def _pin_boxes(canvas):
    """Box in um of each labelled port of a canvas's top cell, by name."""
    ports = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        shapes = list(canvas.top.shapes(canvas.index(metal + ".pin")).each())
        boxes = [shape.box for shape in shapes if shape.is_box()]
        for shape in shapes:
            if not shape.is_text():
                continue
            point = shape.text_trans.disp
            for box in boxes:
                if box.contains(point):
                    ports[shape.text_string] = (box.left * 1e-3, box.bottom * 1e-3, box.right * 1e-3, box.top * 1e-3)
    return ports


def _shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
