"""Switch cell

One multi-finger sg13_hv_nmos in its own isolated p-well, with a body tap
inside and three straight rppd resistors that set its DC bias:

| Resistor | From | To | Purpose |
| --- | --- | --- | --- |
| Rg | G | gate | gate follows the channel at RF |
| Rb | body | VSS | body floats at RF, sits at 0 V at DC |
| Rnw | n-well ring | VDD | well junctions reverse biased at DC |

Ports are D, S, G, VDD and VSS. The layout splits the fingers into groups of
at most group_fingers, with a body-tap column on each side of every group, so
that each tap lies within 1.1 um of device active. Magic forms the isolated
p-well only around diffusion (grown 0.13 um, gaps closed up to 0.84 um), so a
tap further away would extract as a net apart from the device bulk.
"""

import math
from dataclasses import dataclass, fields
from decimal import Decimal

from .. import devices, wells
from ..layout import Canvas, pcell_length, size_name
from ..tech import kit
from . import guard_ring

PORTS = ("D", "S", "G", "VDD", "VSS")

# Body-tap active to device active, in um; Magic joins them up to 1.1 um
TAP_GAP = 0.5

# Width of the source and drain buses, in um, and their top metal. Each bus
# runs on Metal2 to Metal4 in parallel. In scratch runs of the bench
# ron_coff_w700 at tt (doc/primitives.rst, Switch cell layout), widening the
# buses from 6 to 9 um took the 700 um cell's Ron from 2.241 to 2.209 Ohm.
BUS_WIDTH = 9.0
BUS_TOP = "Metal4"

# Width of each source and drain stripe's Metal2, in um
STRIPE_WIDTH = 0.5

# Length of the Metal1 to Metal2 vias at the end of each stripe: a share of the
# finger up to a greatest length, and the whole finger up to a least length, in um
VIA_SHARE = 0.45
VIA_LENGTH = 4.5
VIA_LEAST = 1.0

# Space between the three resistor rows below the well, in um
ROW_GAP = 2.0

# Offset of each resistor row's start from the row below, in um
ROW_STEP = 2.0

# Half width of the via pad on each resistor head, in um
HEAD_PAD = 0.35

# Greatest distance from device active to a body tap that the generator allows
TAP_REACH = 1.1


# Tag of each parameter in a cell name, after total and finger width
NAME_TAGS = {"length": "l", "group_fingers": "g", "rg": "rg", "rb": "rb", "rnw": "rnw", "resistor_width": "rw"}


def _ohms(name, value):
    """A resistor value as a positive float in Ohm, or a ValueError that names it."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {value!r} is not a value in Ohm") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} = {value!r} is not a positive value in Ohm")
    return number


@dataclass(frozen=True)
class SwitchCellParams:
    """One switch cell: device size in um and resistor values in Ohm."""

    finger_width: Decimal
    fingers: int
    length: Decimal = Decimal("0.45")
    group_fingers: int = 20
    rg: float = 12e3
    rb: float = 12e3
    rnw: float = 50e3
    resistor_width: Decimal = Decimal("0.5")

    def __post_init__(self):
        object.__setattr__(self, "finger_width", Decimal(str(self.finger_width)))
        object.__setattr__(self, "length", Decimal(str(self.length)))
        object.__setattr__(self, "resistor_width", Decimal(str(self.resistor_width)))
        for name in ("rg", "rb", "rnw"):
            object.__setattr__(self, name, _ohms(name, getattr(self, name)))
        self.check()

    def check(self):
        """Refuse sizes that the kit or the generator cannot draw."""
        rules = kit()
        for name in ("fingers", "group_fingers"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int):
                raise ValueError(f"{name} must be a whole number, not {value!r}")
        if self.fingers < 1:
            raise ValueError(f"a switch cell needs at least one finger, not {self.fingers}")
        if self.group_fingers < 1:
            raise ValueError(f"group_fingers must be at least 1, not {self.group_fingers}")

        # Each group is one kit PCell, which holds at most nmosHV_maxNG fingers
        most_fingers = rules.rule("nmosHV_maxNG")
        if self.group_fingers > most_fingers:
            raise ValueError(f"group_fingers {self.group_fingers} is over the kit's {most_fingers} fingers "
                             f"of one device (nmosHV_maxNG)")
        for name, value in (("finger width", self.finger_width), ("length", self.length),
                            ("rppd width", self.resistor_width)):
            if (value * 100) % 1 != 0:
                raise ValueError(f"{name} {value} um is not on the 10 nm grid")
        least = rules.rule("nmosHV_minW")
        most = rules.rule("nmosHV_maxW")
        if not least <= self.finger_width <= most:
            raise ValueError(f"finger width {self.finger_width} um is outside the kit's {least} to {most} um")
        if self.length < rules.rule("nmosHV_minL"):
            raise ValueError(f"length {self.length} um is under the kit's {rules.rule('nmosHV_minL')} um")
        if self.length > rules.rule("nmosHV_maxL"):
            raise ValueError(f"length {self.length} um is over the kit's {rules.rule('nmosHV_maxL')} um")
        if self.resistor_width < rules.rule("Rppd_a"):
            raise ValueError(f"rppd width {self.resistor_width} um is under the kit's {rules.rule('Rppd_a')} um")
        if self.resistor_width > devices.rppd_maximum_width():
            raise ValueError(f"rppd width {self.resistor_width} um is over the kit's {devices.rppd_maximum_width()} um")

        # Resistor bodies within the kit's rppd lengths
        for name, value in (("Rg", self.rg), ("Rb", self.rb), ("Rnw", self.rnw)):
            try:
                devices.rppd_length(value, self.resistor_width)
            except ValueError as error:
                raise ValueError(f"{name}: {error}") from None

    @property
    def width(self):
        """Total gate width in um."""
        return self.finger_width * self.fingers

    @property
    def name(self):
        """Total and finger width, then every other parameter that differs from its default.

        Each part has its own tag and an exact value, so two different
        parameter sets never share a name.
        """
        parts = [f"w{size_name(self.width)}", f"f{size_name(self.finger_width)}"]
        defaults = {field.name: field.default for field in fields(self)}
        for name, tag in NAME_TAGS.items():
            value = getattr(self, name)
            if value != defaults[name]:
                exact = Decimal(repr(value)) if isinstance(value, float) else Decimal(value)
                parts.append(tag + size_name(exact))
        return "switch_cell_" + "_".join(parts)

    @property
    def groups(self):
        """Fingers of each group, as even as they divide."""
        count = math.ceil(self.fingers / self.group_fingers)
        base, extra = divmod(self.fingers, count)
        return [base + (1 if index < extra else 0) for index in range(count)]

    def resistor_lengths(self):
        """Body lengths of Rg, Rb and Rnw in um."""
        return {
            "rg": devices.rppd_length(self.rg, self.resistor_width),
            "rb": devices.rppd_length(self.rb, self.resistor_width),
            "rnw": devices.rppd_length(self.rnw, self.resistor_width),
        }


# The sizes that the build writes: the three of the design, then the kit's
# narrowest finger at one finger, three fingers and two groups, so that sign-off
# judges the narrowest drawing on every run
SIZES = (
    SwitchCellParams(finger_width=5, fingers=8),
    SwitchCellParams(finger_width=5, fingers=40),
    SwitchCellParams(finger_width=10, fingers=70),
    SwitchCellParams(finger_width="0.3", fingers=1),
    SwitchCellParams(finger_width="0.3", fingers=3),
    SwitchCellParams(finger_width="0.3", fingers=21),
)


# Netlist


def netlist(params):
    """The cell as an Hdl21 module named after its size."""
    cell = devices.module(params.name, PORTS, ("gate", "body", "nwell"))
    lengths = params.resistor_lengths()
    width = params.resistor_width

    cell.add(devices.nmos_hv(params.width, params.length, params.fingers)(
        d=cell.D, g=cell.gate, s=cell.S, b=cell.body), name="m")
    cell.add(devices.rppd(width, lengths["rg"])(p=cell.G, n=cell.gate, b=cell.VSS), name="rg")
    cell.add(devices.rppd(width, lengths["rb"])(p=cell.body, n=cell.VSS, b=cell.VSS), name="rb")
    cell.add(devices.rppd(width, lengths["rnw"])(p=cell.nwell, n=cell.VDD, b=cell.VSS), name="rnw")
    return cell


# Layout


@dataclass
class CellPlan:
    """Where the drawn cell's nets can be reached, in um of the cell."""

    source_bus: tuple
    drain_bus: tuple
    gate_pad: tuple
    vdd_pad: tuple
    vss_pad: tuple
    well_inner: tuple
    well_outer: tuple
    well_metal: tuple
    bbox: tuple

    def well(self, path):
        """The cell's isolated well, for an instance path such as ('x1',)."""
        x0, y0, x1, y1 = self.well_outer
        return wells.Well(path, round(x1 - x0, 3), round(y1 - y0, 3))


def layout(params):
    """The cell as a Canvas with its ports labelled in the top cell."""
    canvas = Canvas(params.name)
    plan = draw(canvas, params)
    well = plan.well(())
    canvas.wells = [well]
    canvas.net_label("Metal1", well.flat_net("nwell"), *plan.well_metal)
    canvas.port("Metal2", "S", *label_box(plan.source_bus))
    canvas.port("Metal2", "D", *label_box(plan.drain_bus))
    canvas.port("Metal2", "G", *plan.gate_pad)
    canvas.port("Metal2", "VDD", *plan.vdd_pad)
    canvas.port("Metal2", "VSS", *plan.vss_pad)
    return canvas


def label_box(bus):
    """A pin at the middle of a bus, square where the bus is longer than it is tall."""
    x0, y0, x1, y1 = bus
    middle = (x0 + x1) / 2
    half = min(y1 - y0, x1 - x0) / 2
    return (middle - half, y0, middle + half, y1)


def draw(canvas, params):
    """Draw the cell into the canvas's target cell and return where its nets are."""
    rules = canvas.kit
    finger = float(params.finger_width)
    tap_width = float(rules.rule("ptap1_minLW"))
    tap_height = max(finger, tap_width)

    # A tap column taller than the finger hangs below the device, so that its
    # Metal1 keeps clear of the gate bar's Metal1 above the fingers.
    tap_bottom = finger - tap_height

    # Finger groups between tap columns
    taps, gates, stripes = [], [], []
    x = 0.0
    taps.append(x)
    canvas.place_tap("body", x, tap_bottom, tap_width, tap_height, well="pwell")
    for fingers in params.groups:
        x += tap_width + TAP_GAP
        group_width = params.finger_width * fingers
        device = canvas.pcell("nmosHV", {
            "w": pcell_length(group_width), "l": pcell_length(params.length), "ng": str(fingers)})
        canvas.place(device, x, 0)
        active = canvas.shapes_of(device, "Activ")[0]
        for box in canvas.shapes_of(device, "GatPoly"):
            gates.append((x + box.left * 1e-3, x + box.right * 1e-3))
        for index, box in enumerate(canvas.shapes_of(device, "Metal1")):
            stripes.append((x + box.center().x * 1e-3, index % 2 == 0))
        x += active.width() * 1e-3 + TAP_GAP
        taps.append(x)
        canvas.place_tap("body", x, tap_bottom, tap_width, tap_height, well="pwell")
    right = x + tap_width

    # Source and drain stripes: the device's own Metal1 over the finger, and
    # Metal2 from the finger's end that faces the stripe's bus. No source and
    # drain metal run side by side above Metal1, because that wiring
    # capacitance adds to the off cell's.
    via_length = _via_length(params.finger_width)
    stripe_half = float(_pad_width(rules, via_length)) / 2
    via_length = float(via_length)
    half = STRIPE_WIDTH / 2
    source_top = -1.2
    drain_bottom = finger + 1.2
    for centre, is_source in stripes:
        if is_source:
            via = (centre - stripe_half, 0, centre + stripe_half, via_length)
            canvas.box("Metal2", centre - half, source_top, centre + half, via_length)
        else:
            via = (centre - stripe_half, finger - via_length, centre + stripe_half, finger)
            canvas.box("Metal2", centre - half, finger - via_length, centre + half, drain_bottom)
        canvas.via_stack("Metal1", "Metal2", *via)
    sources = [centre for centre, is_source in stripes if is_source]
    drains = [centre for centre, is_source in stripes if not is_source]
    source_bus = (min(sources) - half, source_top - BUS_WIDTH, max(sources) + half, source_top)
    drain_bus = (min(drains) - half, drain_bottom, max(drains) + half, drain_bottom + BUS_WIDTH)
    if len(drains) == 1:
        # An arm joins this bus to the source bus of the cell above, so it spans the source too
        drain_bus = (min(drains + sources) - half, drain_bottom, max(drains + sources) + half, drain_bottom + BUS_WIDTH)
    canvas.via_stack("Metal2", BUS_TOP, *source_bus)
    canvas.via_stack("Metal2", BUS_TOP, *drain_bus)

    # Gate strap: poly bar with contacts over each finger, Metal1 bar over it
    contact = float(rules.rule("Cnt_a"))
    bar_bottom = finger + 0.40
    bar_top = bar_bottom + contact + 2 * 0.10
    for left, right_edge in gates:
        canvas.box("GatPoly", left, finger, right_edge, bar_top)
        middle = (left + right_edge) / 2
        canvas.box("Cont", middle - contact / 2, bar_bottom + 0.10, middle + contact / 2, bar_bottom + 0.10 + contact)
    for start in range(len(params.groups)):
        group_gates = gates[sum(params.groups[:start]):sum(params.groups[:start + 1])]
        canvas.box("GatPoly", group_gates[0][0], bar_bottom, group_gates[-1][1], bar_top)
    gate_bar = (-1.6, bar_bottom + 0.05, gates[-1][1], bar_top - 0.05)
    canvas.box("Metal1", *gate_bar)

    # Body bar joining the tap columns below the device
    body_bar = (0.0, -0.75, right + 1.6, -0.45)
    canvas.box("Metal1", *body_bar)
    for left in taps:
        canvas.box("Metal1", left + 0.14, -0.75, left + tap_width - 0.14, 0.3)

    # Pads that take the gate and body up to Metal3
    gate_pad = (-1.6, bar_bottom - 0.2, -0.9, bar_bottom + 0.5)
    canvas.box("Metal1", *gate_pad)
    canvas.via_stack("Metal1", "Metal3", *gate_pad)
    body_pad = (right + 0.9, -1.05, right + 1.6, -0.35)
    canvas.box("Metal1", *body_pad)
    canvas.via_stack("Metal1", "Metal3", *body_pad)

    # Thick oxide over the whole well, then the n-well ring
    core = (-1.6, -0.75, right + 1.6, max(bar_top, finger))
    canvas.box("ThickGateOx", core[0] - 0.4, core[1] - 0.4, core[2] + 0.4, core[3] + 0.4)
    inner = (core[0] - 0.8, core[1] - 0.8, core[2] + 0.8, core[3] + 0.8)
    ring = guard_ring.nwell_ring(canvas, inner)

    # Resistor rows below the well
    lengths = {name: float(value) for name, value in params.resistor_lengths().items()}
    width = float(params.resistor_width)
    pitch = width + ROW_GAP
    top_row = min(ring.outer[1], source_bus[1]) - 2.0
    rows = {"rb": top_row, "rg": top_row - pitch, "rnw": top_row - 2 * pitch}
    starts = _row_starts(rules, ring.metal_outer[0] + 0.8, lengths)
    ends = {}
    for name in ("rb", "rg", "rnw"):
        resistor = canvas.pcell("rppd", {"w": f"{width}u", "l": f"{lengths[name]}u"})
        canvas.place(resistor, starts[name], rows[name], rotation=270)
        ends[name] = _resistor_ends(canvas, starts[name], rows[name], lengths[name], width)

    # Gate down the left side to Rg
    gate_x = ring.outer[0] - 1.5
    gate_y = (gate_pad[1] + gate_pad[3]) / 2
    canvas.box("Metal3", gate_x - 0.3, gate_y - 0.3, gate_pad[2], gate_y + 0.3)
    left_end = ends["rg"][0]
    canvas.box("Metal3", gate_x - 0.3, left_end[1] - 0.3, gate_x + 0.3, gate_y + 0.3)
    canvas.box("Metal3", gate_x - 0.3, left_end[1] - 0.3, left_end[0] + 0.35, left_end[1] + 0.3)
    canvas.via_stack("Metal1", "Metal3", left_end[0] - 0.35, left_end[1] - 0.35, left_end[0] + 0.35, left_end[1] + 0.35)

    # Body down to Rb
    body_x = (body_pad[0] + body_pad[2]) / 2
    left_end = ends["rb"][0]
    canvas.box("Metal3", body_x - 0.35, left_end[1] - 0.3, body_x + 0.35, body_pad[3])
    canvas.box("Metal3", left_end[0] - 0.35, left_end[1] - 0.3, body_x + 0.35, left_end[1] + 0.3)
    canvas.via_stack("Metal1", "Metal3", left_end[0] - 0.35, left_end[1] - 0.35, left_end[0] + 0.35, left_end[1] + 0.35)

    # N-well ring down to Rnw on Metal2
    left_end = ends["rnw"][0]
    ring_bottom = ring.metal_outer[1]
    canvas.box("Metal2", left_end[0] - 0.35, left_end[1] - 0.35, left_end[0] + 0.35, ring.metal_inner[1])
    canvas.via_stack("Metal1", "Metal2", left_end[0] - 0.35, ring_bottom, left_end[0] + 0.35, ring.metal_inner[1])
    canvas.via_stack("Metal1", "Metal2", left_end[0] - 0.35, left_end[1] - 0.35, left_end[0] + 0.35, left_end[1] + 0.35)

    # Substrate tap on VSS at the end of Rb
    vss_end = ends["rb"][1]
    canvas.place_tap("VSS", vss_end[0] + 0.8, vss_end[1] - tap_width / 2, tap_width, tap_width)
    canvas.box("Metal1", vss_end[0] - 0.2, vss_end[1] - 0.3, vss_end[0] + 0.8 + tap_width - 0.14, vss_end[1] + 0.3)

    # Outer ends down to port pads at the bottom edge on Metal2
    bottom = rows["rnw"] - 2.0
    pads = {}
    for name, end in (("rg", ends["rg"][1]), ("rb", ends["rb"][1]), ("rnw", ends["rnw"][1])):
        x_end, y_end = end
        canvas.via_stack("Metal1", "Metal2", x_end - 0.35, y_end - 0.35, x_end + 0.35, y_end + 0.35)
        canvas.box("Metal2", x_end - 0.35, bottom, x_end + 0.35, y_end + 0.35)
        pads[name] = (x_end - 0.35, bottom, x_end + 0.35, bottom + 0.7)

    return CellPlan(
        source_bus=source_bus,
        drain_bus=drain_bus,
        gate_pad=pads["rg"],
        vdd_pad=pads["rnw"],
        vss_pad=pads["rb"],
        well_inner=ring.inner,
        well_outer=ring.outer,
        well_metal=((ring.metal_inner[0] + ring.metal_inner[2]) / 2, (ring.metal_inner[1] + ring.metal_outer[1]) / 2),
        bbox=canvas.bbox(),
    )


def _via_length(finger_width):
    """Length in um of the vias at a stripe's end, on the 10 nm grid."""
    share = (finger_width * Decimal(str(VIA_SHARE)) * 100).to_integral_value(rounding="ROUND_FLOOR") / 100
    return max(min(share, Decimal(str(VIA_LENGTH))), min(finger_width, Decimal(str(VIA_LEAST))))


def _pad_width(rules, length):
    """Width in um of the Metal1 pad of a length in um that takes a stripe up to Metal2.

    The pad holds a via with its endcaps. Where it is a whole finger of under
    0.32 um, it is widened to the least Metal1 area, on the 10 nm grid so that
    its half width stays on the drawing grid.
    """
    via = rules.rule("V1_a") + 2 * rules.rule("V1_c1")
    for_area = (rules.rule("M1_d") / length * 100).to_integral_value(rounding="ROUND_CEILING") / 100
    return max(via, for_area)


def _row_starts(rules, first, lengths):
    """Left end in um of each resistor body, Rnw's row at first.

    The outer ends of Rg and Rb drop to their port pads on Metal2 across the
    rows below. Each row starts ROW_STEP right of the row below, and further
    right where its outer head would land within a via pad and the Metal2
    space of an outer head below.
    """
    # Each drop is wider than Mn_e_w, so two drops keep the wide-line space of rule Mn.e
    clearance = 2 * HEAD_PAD + float(rules.rule("Mn_e"))
    starts = {"rnw": first}
    below = ["rnw"]
    for name in ("rg", "rb"):
        start = starts[below[-1]] + ROW_STEP
        heads = sorted(starts[lower] + lengths[lower] for lower in below)
        for head in heads:
            if abs(start + lengths[name] - head) < clearance:
                # Never left of the step, where rounding puts the head just inside the clearance
                start = max(start, head + clearance - lengths[name])
        starts[name] = start
        below.append(name)
    return starts


def _resistor_ends(canvas, x, y, length, width):
    """Centres of the two contact heads of an rppd placed at (x, y) turned by 270 degrees."""
    head = 0.28
    return ((x - head, y - width / 2), (x + length + head, y - width / 2))
