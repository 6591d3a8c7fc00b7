"""Common-centroid pair

Two matched thick-oxide devices A and B of one flavour, each split into a
multiple of 4 unit fingers. The units sit in two rows, the lower in the
pattern ABBA ABBA ... and the upper in its complement, so that the centroids
of A and B coincide. One dummy unit ends each row, with its gate, drain and
source on the bulk rail.

The upper row with its tracks is the lower one turned by 180 degrees about
the pair's centre, with A and B exchanged, so A's wiring is B's turned round.
Each row has its drain and source tracks on Metal3 on its outer side and its
two gate tracks on its inner side. Metal2 lines join the tracks of a net
beside the rows: A's on the left, B's on the right and S on both sides.
"""

from dataclasses import dataclass
from decimal import Decimal

from .. import devices
from ..layout import Canvas, pcell_length, size_name
from ..tech import kit
from . import guard_ring

# Kit PCell of each flavour
FLAVOURS = {"nmos": "nmosHV", "pmos": "pmosHV"}

PORTS = {"nmos": ("DA", "DB", "GA", "GB", "S", "VSS"), "pmos": ("DA", "DB", "GA", "GB", "S", "VDD", "VSS")}

# Space between unit actives in a row, in um
UNIT_GAP = 0.6

# Side of the Metal1 pads that take a stripe or a gate up to Metal2, in um
PAD = 0.34

# Gate bar above the active, as in the switch cell: gap, contact inset and height in um
GATE_GAP = 0.40
GATE_INSET = 0.10
GATE_HEIGHT = 0.36

# Metal3 tracks along a row: space from the row, width and pitch in um
TRACK_MARGIN = 1.0
TRACK_WIDTH = 0.6
TRACK_PITCH = 1.2

# Space between the two rows' gate tracks, in um
ROW_GAP = 1.0

# Metal2 lines that join the tracks beside the rows: width and pitch in um
LINE_WIDTH = 0.6
LINE_PITCH = 1.2

# Space from the lines and tracks to the ring inside them, in um
RING_MARGIN = 1.0

# Space from the n-well ring of a pmos pair to its substrate ring, in um
WELL_SPACE = 1.0

# Thick oxide beyond the unit actives and gate bars, in um, past the pmos PCell's own 0.62 um
OXIDE_MARGIN = 0.7

# pSD beyond a pmos row's actives, as the kit's pmosHV PCell draws it, in um
IMPLANT_SIDE = 0.18
IMPLANT_END = 0.40


@dataclass(frozen=True)
class PairParams:
    """One pair: flavour, unit finger width and length in um, and unit fingers of each device."""

    flavour: str
    finger_width: Decimal
    length: Decimal
    fingers: int

    def __post_init__(self):
        for name in ("finger_width", "length"):
            try:
                object.__setattr__(self, name, Decimal(str(getattr(self, name))))
            except ArithmeticError:
                raise ValueError(f"{name} = {getattr(self, name)!r} is not a length in um") from None
        self.check()

    def check(self):
        """Refuse pairs that the kit or the generator cannot draw."""
        if self.flavour not in FLAVOURS:
            raise ValueError(f"flavour {self.flavour!r} is not one of {', '.join(FLAVOURS)}")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 2 \
                or self.fingers % 2:
            raise ValueError(f"each device needs an even number of unit fingers, at least 2, not {self.fingers!r}")
        if self.fingers % 4:
            raise ValueError(f"each device needs a multiple of 4 unit fingers, not {self.fingers}, because the "
                             f"upper row is the lower one turned round and only ABBA rows keep the centroids")
        rules = kit()
        device = FLAVOURS[self.flavour]
        for name, value in (("finger width", self.finger_width), ("length", self.length)):
            if (value * 100) % 1 != 0:
                raise ValueError(f"{name} {value} um is not on the 10 nm grid")
        least, most = rules.rule(f"{device}_minW"), rules.rule(f"{device}_maxW")
        if not least <= self.finger_width <= most:
            raise ValueError(f"finger width {self.finger_width} um is outside the kit's {least} to {most} um")
        if self.length < rules.rule(f"{device}_minL"):
            raise ValueError(f"length {self.length} um is under the kit's {rules.rule(f'{device}_minL')} um")
        if self.length > rules.rule(f"{device}_maxL"):
            raise ValueError(f"length {self.length} um is over the kit's {rules.rule(f'{device}_maxL')} um")

    @property
    def width(self):
        """Total gate width of each device in um."""
        return self.finger_width * self.fingers

    @property
    def name(self):
        return (f"pair_{self.flavour}_w{size_name(self.width)}_f{size_name(self.finger_width)}"
                f"_l{size_name(self.length)}")

    @property
    def pattern(self):
        """Device of each unit of the lower row, left to right: ABBA repeated."""
        return ["A" if index % 4 in (0, 3) else "B" for index in range(self.fingers)]


# The three sizes of each flavour. The largest nmos pair is sized as the input
# pair of the next release's comparator (doc/primitives.rst, Common-centroid pair).
SIZES = (
    PairParams("nmos", 1, "0.45", 4),
    PairParams("nmos", 2, 1, 4),
    PairParams("nmos", 4, 1, 8),
    PairParams("pmos", 1, "0.4", 4),
    PairParams("pmos", 2, 1, 4),
    PairParams("pmos", 4, 1, 8),
)


# Netlist


def netlist(params):
    """The pair as an Hdl21 module: A from DA to S with gate GA, B from DB to S with gate GB."""
    cell = devices.module(params.name, PORTS[params.flavour])
    if params.flavour == "nmos":
        device, bulk = devices.nmos_hv, cell.VSS
    else:
        device, bulk = devices.pmos_hv, cell.VDD
    unit = device(params.width, params.length, params.fingers)
    cell.add(unit(d=cell.DA, g=cell.GA, s=cell.S, b=bulk), name="ma")
    cell.add(unit(d=cell.DB, g=cell.GB, s=cell.S, b=bulk), name="mb")
    return cell


# Layout


class Frame:
    """Coordinates of one row: as drawn, or turned by 180 degrees about a centre."""

    def __init__(self, turned, centre=(0.0, 0.0)):
        self.turned = turned
        self.centre = centre

    def point(self, x, y):
        if not self.turned:
            return x, y
        return 2 * self.centre[0] - x, 2 * self.centre[1] - y

    def box(self, x0, y0, x1, y1):
        (a, b), (c, d) = self.point(x0, y0), self.point(x1, y1)
        return (min(a, c), min(b, d), max(a, c), max(b, d))


def layout(params):
    """The pair as a Canvas with its ports labelled in the top cell."""
    canvas = Canvas(params.name)
    device = canvas.pcell(FLAVOURS[params.flavour], {
        "w": pcell_length(params.finger_width), "l": pcell_length(params.length), "ng": "1"})
    shape = _unit_shape(canvas, device, params)
    count = params.fingers + 2
    pitch = shape["active"][2] + UNIT_GAP
    left, right = 0.0, (count - 1) * pitch + shape["active"][2]

    # Tracks of one row, by class: X is the row's own first device, Y the other
    finger = float(params.finger_width)
    gate_top = finger + GATE_GAP + GATE_HEIGHT
    below = {name: -TRACK_MARGIN - index * TRACK_PITCH for index, name in enumerate(("DX", "DY", "S"))}
    above = {name: gate_top + TRACK_MARGIN + index * TRACK_PITCH for index, name in enumerate(("GX", "GY"))}
    tracks = {name: (y - TRACK_WIDTH, y) for name, y in below.items()}
    tracks.update({name: (y, y + TRACK_WIDTH) for name, y in above.items()})
    span = (left - 3 * LINE_PITCH - LINE_WIDTH / 2, right + 3 * LINE_PITCH + LINE_WIDTH / 2)

    # Lower row as drawn, upper row turned about the pair's centre
    row_top = tracks["GY"][1]
    centre = ((left + right) / 2, row_top + ROW_GAP / 2)
    frames = [Frame(False), Frame(True, centre)]
    nets = [{"X": "A", "Y": "B"}, {"X": "B", "Y": "A"}]
    units = []
    for frame, classes in zip(frames, nets):
        units += _draw_row(canvas, params, device, shape, frame, classes, pitch, tracks, span)

    # Lines that join each net's tracks beside the rows
    lines = {}
    for net, side, place in (("GA", -1, 1), ("DA", -1, 2), ("S", -1, 3), ("GB", 1, 1), ("DB", 1, 2), ("S", 1, 3)):
        x = left - place * LINE_PITCH if side < 0 else right + place * LINE_PITCH
        ends = [_track_box(frame, tracks[name], span) for frame, classes in zip(frames, nets)
                for name in tracks if _net(name, classes) == net]
        bottom = min(box[1] for box in ends)
        top = max(box[3] for box in ends)
        line = (x - LINE_WIDTH / 2, bottom, x + LINE_WIDTH / 2, top)
        canvas.box("Metal2", *line)
        for box in ends:
            canvas.via_stack("Metal2", "Metal3", line[0], box[1], line[2], box[3])
        lines.setdefault(net, line)

    # Thick oxide over both rows
    for frame in frames:
        canvas.box("ThickGateOx", *frame.box(left - OXIDE_MARGIN, -OXIDE_MARGIN,
                                             right + OXIDE_MARGIN, gate_top + OXIDE_MARGIN))

    # Rings: the bulk ring around the rows, and for pmos a substrate ring around that
    outline = (span[0], tracks["S"][0], span[1], 2 * centre[1] - tracks["S"][0])
    inner = guard_ring._grow(outline, RING_MARGIN)
    if params.flavour == "nmos":
        bulk = guard_ring.substrate_ring(canvas, inner)
        canvas.port("Metal1", "VSS", *_ring_pad(bulk))
        rail = "VSS"
    else:
        bulk = guard_ring.nwell_ring(canvas, inner, isolated=False)
        substrate = guard_ring.substrate_ring(canvas, guard_ring._grow(bulk.outer, WELL_SPACE))
        canvas.port("Metal1", "VDD", *_ring_pad(bulk))
        canvas.port("Metal1", "VSS", *_ring_pad(substrate))
        rail = "VDD"

    # Dummies to the bulk ring on Metal1
    for unit in units:
        if unit["device"] != "dummy":
            continue
        x0, y0, x1, y1 = unit["tie"]
        if (x0 + x1) / 2 < centre[0]:
            canvas.box("Metal1", bulk.metal_inner[0] - 0.1, y0, x1, y1)
        else:
            canvas.box("Metal1", x0, y0, bulk.metal_inner[2] + 0.1, y1)

    # Ports on the lines
    for net, line in lines.items():
        middle = (line[1] + line[3]) / 2
        canvas.port("Metal2", net, line[0], middle - LINE_WIDTH / 2, line[2], middle + LINE_WIDTH / 2)

    canvas.pair = {"units": units, "rail": rail, "centre": centre}
    return canvas


def _unit_shape(canvas, device, params):
    """Active, source and drain stripes and gate of one unit PCell, in um of the PCell."""
    active = canvas.shapes_of(device, "Activ")
    stripes = canvas.shapes_of(device, "Metal1")
    gate = canvas.shapes_of(device, "GatPoly")
    if len(stripes) != 2 or len(gate) != 1:
        raise RuntimeError(f"the kit's {FLAVOURS[params.flavour]} PCell drew {len(stripes)} stripes "
                           f"and {len(gate)} gates for one finger")
    left = min(box.left for box in active) * 1e-3
    right = max(box.right for box in active) * 1e-3
    centre = [(box.left + box.right) / 2 * 1e-3 for box in stripes]
    return {"active": (left, 0.0, right, float(params.finger_width)), "source": centre[0], "drain": centre[1],
            "gate": (gate[0].left * 1e-3, gate[0].right * 1e-3)}


def _net(track, classes):
    """Net of a track of a row whose classes X and Y are the devices given."""
    if track == "S":
        return "S"
    return track[0] + classes[track[1]]


def _track_box(frame, track, span):
    return frame.box(span[0], track[0], span[1], track[1])


def _ring_pad(ring):
    """A port box on the middle of a ring's lower metal side."""
    x0, y0, x1, _ = ring.metal_outer
    middle = (x0 + x1) / 2
    top = ring.metal_inner[1]
    return (middle - (top - y0) / 2, y0, middle + (top - y0) / 2, top)


def _draw_row(canvas, params, device, shape, frame, classes, pitch, tracks, span):
    """One row of units with its tracks; returns where each unit is."""
    finger = float(params.finger_width)
    pattern = ["dummy"] + [classes["X"] if name == "A" else classes["Y"] for name in params.pattern] + ["dummy"]
    gate_bottom = finger + GATE_GAP
    contact = float(canvas.kit.rule("Cnt_a"))
    contact_centre = gate_bottom + GATE_INSET + contact / 2
    half = PAD / 2
    units = []

    # Tracks along the row
    for track in tracks.values():
        canvas.box("Metal3", *_track_box(frame, track, span))

    # Implant over a pmos row, whose units lie closer than pSD's space
    active = shape["active"]
    last = (len(pattern) - 1) * pitch
    if params.flavour == "pmos":
        canvas.box("pSD", *frame.box(active[0] - IMPLANT_SIDE, -IMPLANT_END,
                                     last + active[2] + IMPLANT_SIDE, finger + IMPLANT_END))

    for index, name in enumerate(pattern):
        x = index * pitch
        origin = frame.point(x, 0.0)
        canvas.place(device, *origin, rotation=180 if frame.turned else 0)

        # Gate bar and contact above the active
        gate_left, gate_right = x + shape["gate"][0], x + shape["gate"][1]
        gate_x = (gate_left + gate_right) / 2
        canvas.box("GatPoly", *frame.box(gate_left, finger, gate_right, gate_bottom + GATE_HEIGHT))
        canvas.box("Cont", *frame.box(gate_x - contact / 2, contact_centre - contact / 2,
                                      gate_x + contact / 2, contact_centre + contact / 2))
        gate_pad = (gate_x - half, contact_centre - half, gate_x + half, contact_centre + half)
        source_x, drain_x = x + shape["source"], x + shape["drain"]

        if name == "dummy":
            # Gate, drain and source joined on Metal1 above the active
            tie = (source_x - half, finger, drain_x + half, gate_pad[3])
            canvas.box("Metal1", *frame.box(*tie))
            canvas.box("Metal1", *frame.box(*gate_pad))
            strap = frame.box(source_x - half, gate_pad[1], drain_x + half, gate_pad[3])
            units.append({"device": "dummy", "gate": frame.point(gate_x, finger / 2), "tie": strap})
            continue

        # Gate up to its track
        gate_track = tracks["GX" if name == classes["X"] else "GY"]
        canvas.via_stack("Metal1", "Metal2", *frame.box(*gate_pad))
        canvas.box("Metal2", *frame.box(gate_x - half, gate_pad[1], gate_x + half, gate_track[1]))
        canvas.via_stack("Metal2", "Metal3", *frame.box(gate_x - half, gate_track[0], gate_x + half, gate_track[1]))

        # Source and drain down to theirs
        drain_track = tracks["DX" if name == classes["X"] else "DY"]
        for stripe_x, track in ((source_x, tracks["S"]), (drain_x, drain_track)):
            canvas.via_stack("Metal1", "Metal2", *frame.box(stripe_x - half, 0.0, stripe_x + half, PAD))
            canvas.box("Metal2", *frame.box(stripe_x - half, track[0], stripe_x + half, PAD))
            canvas.via_stack("Metal2", "Metal3", *frame.box(stripe_x - half, track[0], stripe_x + half, track[1]))
        units.append({"device": name, "gate": frame.point(gate_x, finger / 2)})
    return units
