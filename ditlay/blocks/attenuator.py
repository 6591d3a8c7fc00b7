"""Cal attenuator

A resistive pi pad between IN and OUT, matched to the port impedance at both
ends, with its two shunt arms to VSS. Each arm is one rppd array, and its value
comes from the pi-pad formula for the loss that you give.
"""

from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation

from .. import devices
from ..layout import Canvas, size_name
from ..primitives import guard_ring, resistor_array
from ..tech import kit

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
        longest = (kit().quantity("rppd_maxL") / Decimal("1e-6")).normalize()
        if length > longest:
            raise ValueError(f"{where}, whose {unit:.1f} Ohm unit needs a {length} um body on a {WIDTH} um rppd, "
                             f"over the kit's rppd maximum length of {longest:f} um")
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


# One size at 19 dB, until the design point chooses the loss
SIZES = (AttenuatorParams(19),)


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

# Space between neighbouring arrays, in um
ARRAY_GAP = 1.0

# Width of the IN and OUT bars on Metal3, in um
BAR_WIDTH = 2.0

# Space from the drawing to the substrate ring's inner edge, in um
RING_MARGIN = 1.0

# Side of the Metal1 to Metal2 landing of a VSS strap on the ring, in um
RING_LANDING = 0.7


def layout(params):
    """The pad as a Canvas: the three arrays side by side inside one substrate ring."""
    canvas = Canvas(params.name)
    shunt_child = resistor_array.layout(params.shunt)
    series_child = resistor_array.layout(params.series)
    shunt_cell = canvas.include(shunt_child)
    series_cell = canvas.include(series_child)
    shunt_box, series_box = shunt_child.bbox(), series_child.bbox()
    shunt_ports, series_ports = _pin_boxes(shunt_child), _pin_boxes(series_child)

    # Arrays side by side, the output shunt flipped so that its A meets the series arm's B
    shunt_in_x = -shunt_box[0]
    series_x = shunt_in_x + shunt_box[2] + ARRAY_GAP - series_box[0]
    shunt_out_x = series_x + series_box[2] + ARRAY_GAP - shunt_box[0]
    shunt_out_y = series_ports["B"][1] + shunt_ports["A"][3]
    canvas.place(shunt_cell, shunt_in_x, 0)
    canvas.place(series_cell, series_x, 0)
    canvas.place(shunt_cell, shunt_out_x, shunt_out_y, mirror=True)

    shunt_in = {port: _shift(box, shunt_in_x, 0) for port, box in shunt_ports.items()}
    series = {port: _shift(box, series_x, 0) for port, box in series_ports.items()}
    shunt_out = {port: _flip(box, shunt_out_x, shunt_out_y) for port, box in shunt_ports.items()}
    outline = (0.0, min(shunt_box[1], series_box[1], shunt_out_y - shunt_box[3]),
               shunt_out_x + shunt_box[2], max(shunt_box[3], series_box[3], shunt_out_y - shunt_box[1]))

    # RF landings up to Metal3, each bar running outwards from its landings
    in_bar = (series["A"][3] - BAR_WIDTH, series["A"][3])
    out_bar = (series["B"][1], series["B"][1] + BAR_WIDTH)
    for landing in (shunt_in["A"], series["A"], series["B"], shunt_out["A"]):
        canvas.via_stack("Metal2", "Metal3", *landing)

    # Substrate ring around the arrays and the bars' inner parts
    inner = (outline[0] - RING_MARGIN, min(outline[1], in_bar[0]) - RING_MARGIN,
             outline[2] + RING_MARGIN, max(outline[3], out_bar[1]) + RING_MARGIN)
    ring = guard_ring.substrate_ring(canvas, inner)

    # IN and OUT bars across the ring, with a port square beyond it
    in_end = ring.outer[0] - BAR_WIDTH
    out_end = ring.outer[2] + BAR_WIDTH
    canvas.box("Metal3", in_end, in_bar[0], series["A"][2], in_bar[1])
    canvas.box("Metal3", series["B"][0], out_bar[0], out_end, out_bar[1])
    canvas.port("Metal3", "IN", in_end, in_bar[0], in_end + BAR_WIDTH, in_bar[1])
    canvas.port("Metal3", "OUT", out_end - BAR_WIDTH, out_bar[0], out_end, out_bar[1])

    # VSS landings straight up or down to the ring on Metal2
    bottom = (ring.metal_outer[1] + ring.metal_inner[1]) / 2
    top = (ring.metal_outer[3] + ring.metal_inner[3]) / 2
    for box in (shunt_in["B"], shunt_in["VSS"], series["VSS"], shunt_out["B"], shunt_out["VSS"]):
        middle = (box[1] + box[3]) / 2
        level = bottom if middle < (outline[1] + outline[3]) / 2 else top
        canvas.box("Metal2", box[0], min(box[1], level), box[2], max(box[3], level))
        canvas.via_stack("Metal1", "Metal2", box[0], level - RING_LANDING / 2, box[2], level + RING_LANDING / 2)

    # VSS port on the ring's bottom side, at its middle
    middle = (ring.metal_outer[0] + ring.metal_outer[2]) / 2
    half = (ring.metal_inner[1] - ring.metal_outer[1]) / 2
    canvas.port("Metal1", "VSS", middle - half, ring.metal_outer[1], middle + half, ring.metal_inner[1])
    return canvas


def _pin_boxes(canvas):
    """Box in um of each labelled Metal2 port of an array's top cell, by name."""
    ports = {}
    index = canvas.index("Metal2.pin")
    shapes = list(canvas.top.shapes(index).each())
    boxes = [shape.box for shape in shapes if shape.is_box()]
    for shape in shapes:
        if shape.is_text():
            point = shape.text_trans.disp
            for box in boxes:
                if box.contains(point):
                    ports[shape.text_string] = (box.left * 1e-3, box.bottom * 1e-3, box.right * 1e-3, box.top * 1e-3)
    missing = set(resistor_array.PORTS) - set(ports)
    if missing:
        raise RuntimeError(f"{canvas.name} labels no {', '.join(sorted(missing))} on Metal2")
    return ports


def _shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def _flip(box, dx, dy):
    """A box of a cell placed mirrored about its x axis at (dx, dy)."""
    return (box[0] + dx, dy - box[3], box[2] + dx, dy - box[1])
