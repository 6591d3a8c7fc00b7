"""Cal attenuator

A resistive pi pad between IN and OUT, matched to the port impedance at both
ends, with its two shunt arms to VSS. Each arm is one rppd array, and its value
comes from the pi-pad formula for the loss that you give.
"""

from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation

import klayout.db as db

from .. import design, devices
from ..layout import Canvas, size_name, um
from ..primitives import guard_ring, resistor_array

PORTS = ("IN", "OUT", "VSS")

# Port impedance in Ohm unless you give one
IMPEDANCE = Decimal(50)

# Width of every rppd unit in um
WIDTH = Decimal(2)

# Two parallel units in each shunt arm, because one 2 um unit is at least
# 99.6 Ohm and the shunt arm of a 50 Ohm pad is under 100 Ohm from 10 dB up
SHUNT_UNITS = 2
SERIES_UNITS = 1

# Length grid of the kit's rppd PCell in um
LENGTH_STEP = Decimal("0.01")


def _decimal(value, what):
    """A number as a Decimal, or a ValueError that names it."""
    try:
        number = Decimal(str(value))
    except InvalidOperation:
        raise ValueError(f"{what} {value!r} is not a number") from None
    if not number.is_finite():
        raise ValueError(f"{what} {value!r} is not a number")
    return number


def pad_values(loss_db, impedance):
    """Shunt and series values in Ohm of a matched pi pad, from the pi-pad formula."""
    ratio = 10 ** (float(loss_db) / 20)
    shunt = float(impedance) * (ratio + 1) / (ratio - 1)
    series = float(impedance) * (ratio ** 2 - 1) / (2 * ratio)
    return shunt, series


def unit_length(value):
    """Length in um of a 2 um rppd unit of a value in Ohm, on the 10 nm grid.

    devices.rppd_length rounds up, which leaves a unit near 100 Ohm up to 1.3 %
    high. Take the nearer of the two grid lengths instead, which keeps every
    unit within 0.65 %. A value under that of the least length is refused,
    although rounding up would reach the least length, because the unit would
    then be up to 1.3 % high.
    """
    least = devices.rppd_minimum_length()
    least_value = devices.rppd_resistance(WIDTH, least)
    if value < least_value:
        raise ValueError(f"a {value:.2f} Ohm unit is under {least_value:.2f} Ohm, the value of a {WIDTH} um rppd "
                         f"at the kit's rppd minimum length of {least} um")
    longer = devices.rppd_length(value, WIDTH)
    shorter = longer - LENGTH_STEP
    if shorter < least:
        return longer
    if abs(devices.rppd_resistance(WIDTH, shorter) - value) < abs(devices.rppd_resistance(WIDTH, longer) - value):
        return shorter
    return longer


@dataclass(frozen=True)
class AttenuatorParams:
    """Loss in dB and port impedance in Ohm; the arms follow from them."""

    loss_db: Decimal
    impedance: Decimal = IMPEDANCE
    shunt: resistor_array.ResistorArrayParams = field(init=False, repr=False, compare=False)
    series: resistor_array.ResistorArrayParams = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        object.__setattr__(self, "loss_db", _decimal(self.loss_db, "loss"))
        object.__setattr__(self, "impedance", _decimal(self.impedance, "impedance"))
        if self.loss_db <= 0:
            raise ValueError(f"a loss of {self.loss_db} dB makes no attenuator: give a loss above 0 dB")
        if self.impedance <= 0:
            raise ValueError(f"a port impedance of {self.impedance} Ohm is refused: give one above 0 Ohm")
        shunt, series = self.values
        object.__setattr__(self, "shunt", self._arm("shunt", shunt, SHUNT_UNITS, "parallel"))
        object.__setattr__(self, "series", self._arm("series", series, SERIES_UNITS, "series"))

    def _arm(self, role, value, units, connection):
        """The rppd array of one arm, or a ValueError when its unit is outside the kit's lengths."""
        unit = value * units if connection == "parallel" else value / units
        where = f"at {self.loss_db} dB and {self.impedance} Ohm the pad needs a {role} arm of {value:.2f} Ohm"
        try:
            length = unit_length(unit)
        except ValueError as error:
            raise ValueError(f"{where}, and {error}") from None
        return resistor_array.ResistorArrayParams(width=WIDTH, length=length, units=units, connection=connection)

    @property
    def values(self):
        """Shunt and series values in Ohm from the pi-pad formula."""
        return pad_values(self.loss_db, self.impedance)

    @property
    def drawn_values(self):
        """Shunt and series values in Ohm of the drawn arms, at the kit's typical sheet resistance."""
        return tuple(arm_ohms(arm) for arm in (self.shunt, self.series))

    @property
    def name(self):
        name = f"attenuator_l{size_name(self.loss_db)}"
        if self.impedance != IMPEDANCE:
            name += f"_z{size_name(self.impedance)}"
        return name


def arm_ohms(arm):
    """Typical value in Ohm of an rppd array."""
    unit = devices.rppd_resistance(arm.width, arm.length)
    return unit * arm.units if arm.connection == "series" else unit / arm.units


# One size, the design point's loss, which the switch uses
SIZES = (AttenuatorParams(design.read().attenuator_db),)


# Netlist


def netlist(params):
    """The pad as an Hdl21 module: shunt arm at IN, series arm, shunt arm at OUT."""
    block = devices.module(params.name, PORTS)
    shunt = resistor_array.netlist(params.shunt)
    series = resistor_array.netlist(params.series)
    block.add(shunt(A=block.IN, B=block.VSS, VSS=block.VSS), name="shunt_in")
    block.add(series(A=block.IN, B=block.OUT, VSS=block.VSS), name="series")
    block.add(shunt(A=block.OUT, B=block.VSS, VSS=block.VSS), name="shunt_out")
    return block


# Layout

# Turn and mirror of each array: the shunts with A on top, the output shunt
# also mirrored left to right so that its tap lies on its outer side, and the
# series arm lying with A on the left
ORIENTATIONS = (("shunt_in", "shunt", 0, True), ("series", "series", 270, False), ("shunt_out", "shunt", 180, False))

# Space between neighbouring arrays, in um
ARRAY_GAP = 1.0

# Width of the IN, OUT and VSS bars, in um
BAR_WIDTH = 2.0

# Space from the drawing to the substrate ring's inner edge, in um
RING_MARGIN = 1.0


def layout(params):
    """The pad as a Canvas: the three arrays side by side inside one substrate ring."""
    canvas = Canvas(params.name)
    children = {"shunt": resistor_array.layout(params.shunt), "series": resistor_array.layout(params.series)}
    cells = {kind: canvas.include(child) for kind, child in children.items()}
    ends = {kind: _ends(child) for kind, child in children.items()}

    # RF bars from the top of the shunts' A landings up
    _, _, rotation, mirror = ORIENTATIONS[0]
    landing = _um(db.Trans(rotation // 90, mirror, 0, 0) * ends["shunt"]["A"][0])
    bars = (landing[3], landing[3] + BAR_WIDTH)

    # Arrays side by side, the series arm's ends level with the bars
    placed, outlines = {}, []
    left = 0.0
    for role, kind, rotation, mirror in ORIENTATIONS:
        turn = db.Trans(rotation // 90, mirror, 0, 0)
        box = turn * children[kind].top.bbox()
        y = 0.0
        if role == "series":
            head = turn * ends[kind]["A"][1]
            y = (bars[0] + bars[1]) / 2 - um(head.bottom + head.top) / 2
        instance = canvas.place(cells[kind], left - um(box.left), y, rotation, mirror)
        placed[role] = {port: [_um(instance.trans * item) for item in items] for port, items in ends[kind].items()}
        outlines.append(_um(instance.trans * children[kind].top.bbox()))
        left = outlines[-1][2] + ARRAY_GAP
    outline = (min(box[0] for box in outlines), min(box[1] for box in outlines),
               max(box[2] for box in outlines), max(max(box[3] for box in outlines), bars[1]))

    # RF pads: each shunt's A head widened up to the bar and joined to the
    # series arm's end, with vias up to Metal3. Keep the vias clear of the
    # arrays' landings and let the current bypass them, because each landing
    # holds one via, which Magic extracts at 9 Ohm.
    pads = {}
    for net, shunt_role, end in (("IN", "shunt_in", "A"), ("OUT", "shunt_out", "B")):
        landing, head = placed[shunt_role]["A"]
        series_landing, series_head = placed["series"][end]
        canvas.box("Metal1", head[0], head[1], head[2], bars[1])
        canvas.box("Metal1", min(head[0], series_head[0]), bars[0], max(head[2], series_head[2]), bars[1])
        if series_landing[0] > head[2]:
            pads[net] = (head[0], bars[0], series_landing[0], bars[1])
        else:
            pads[net] = (series_landing[2], bars[0], head[2], bars[1])
        canvas.via_stack("Metal1", "Metal3", *pads[net])

    # Substrate ring, with room for the VSS bar below the arrays
    inner = (outline[0] - RING_MARGIN, outline[1] - BAR_WIDTH, outline[2] + RING_MARGIN, outline[3] + RING_MARGIN)
    ring = guard_ring.substrate_ring(canvas, inner)

    # IN and OUT bars on Metal3 across the ring, with a port square beyond it
    in_end = ring.outer[0] - BAR_WIDTH
    out_end = ring.outer[2] + BAR_WIDTH
    canvas.box("Metal3", in_end, bars[0], pads["IN"][2], bars[1])
    canvas.box("Metal3", pads["OUT"][0], bars[0], out_end, bars[1])
    canvas.port("Metal3", "IN", in_end, bars[0], in_end + BAR_WIDTH, bars[1])
    canvas.port("Metal3", "OUT", out_end - BAR_WIDTH, bars[0], out_end, bars[1])

    # VSS bar on Metal1 and Metal2 across the ring's bottom side, under the
    # shunts' B ends. The ring's own Metal1 is only 0.26 um wide, so the
    # shunts' current returns through this bar.
    vss = (ring.metal_outer[0], ring.metal_inner[1], ring.metal_outer[2], outline[1])
    canvas.via_stack("Metal1", "Metal2", *vss)
    centre = (vss[0] + vss[2]) / 2
    canvas.port("Metal2", "VSS", centre - BAR_WIDTH / 2, vss[1], centre + BAR_WIDTH / 2, vss[3])

    # Shunt ends and taps straight up or down to the ring on Metal1
    middle = (outline[1] + outline[3]) / 2
    top = (ring.metal_outer[3] + ring.metal_inner[3]) / 2
    for role, port in (("shunt_in", "B"), ("shunt_in", "VSS"), ("series", "VSS"), ("shunt_out", "B"),
                       ("shunt_out", "VSS")):
        _, metal = placed[role][port]
        if (metal[1] + metal[3]) / 2 < middle:
            canvas.box("Metal1", metal[0], vss[1], metal[2], metal[3])
        else:
            canvas.box("Metal1", metal[0], metal[1], metal[2], top)
    return canvas


def _ends(canvas):
    """Landing and head metal of each port of an array, as klayout.db boxes in dbu, by name.

    The landing is the Metal2 port box, and the head metal is the merged
    Metal1 under it: the unit heads and their strap, or the substrate tap.
    """
    index = canvas.index("Metal2.pin")
    shapes = list(canvas.top.shapes(index).each())
    boxes = [shape.box for shape in shapes if shape.is_box()]
    metals = canvas.shapes_of(canvas.top, "Metal1")
    ends = {}
    for shape in shapes:
        if not shape.is_text():
            continue
        point = shape.text_trans.disp
        landing = next((box for box in boxes if box.contains(point)), None)
        metal = next((box for box in metals if box.contains(point)), None)
        if landing is not None and metal is not None:
            ends[shape.text_string] = (landing, metal)
    missing = set(resistor_array.PORTS) - set(ends)
    if missing:
        raise RuntimeError(f"{canvas.name} has no landing over head metal for {', '.join(sorted(missing))}")
    return ends


def _um(box):
    """A klayout.db box in dbu as a tuple in um."""
    return (um(box.left), um(box.bottom), um(box.right), um(box.top))
