"""rppd array

Straight rppd units of one width and length, joined in series or in parallel
between the ports A and B. Each unit's substrate terminal goes to VSS, and one
kit ptap1 on VSS ties the substrate under the array.

| Port | Net |
| --- | --- |
| A | first end of the array |
| B | last end of the array |
| VSS | substrate terminal of every unit and the substrate tap |

The layout places one kit rppd PCell a unit, upright and side by side, at the
least pitch that the spacing rules of the unit's outer layers allow. Series
units are joined end to end on Metal1, alternately at the top and the bottom,
so that the current runs up one unit and down the next. Parallel units have
one Metal1 bar across their bottom ends (A) and one across their top ends (B).
A, B and VSS are ports on Metal2.
"""

import math
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation

from .. import devices
from ..layout import Canvas, pcell_length, size_name
from ..tech import kit

PORTS = ("A", "B", "VSS")

CONNECTIONS = ("series", "parallel")

# Outer layers of a unit, each with the kit rule of its least space
SPACING_RULES = (
    ("SalBlock", "Sal_b"),
    ("EXTBlock", "EXTB_b"),
    ("pSD", "pSD_b"),
    ("GatPoly", "Gat_b"),
    ("Metal1", "M1_b"),
)

# Side of the square Metal1 to Metal2 landing of a port, in um
LANDING = 0.7

# Space from a unit's head metal to its port landing, in um
LANDING_GAP = 0.1

# Space from the array's outline to the substrate tap's active, in um
TAP_GAP = 1.0


def _decimal(value, what):
    """A size in um as a Decimal, or a ValueError that names it."""
    try:
        number = Decimal(str(value))
    except InvalidOperation:
        raise ValueError(f"unit {what} {value!r} is not a number of um") from None
    if not number.is_finite():
        raise ValueError(f"unit {what} {value!r} is not a number of um")
    return number


@dataclass(frozen=True)
class ResistorArrayParams:
    """Unit width and length in um, the number of units and how they join."""

    width: Decimal
    length: Decimal
    units: int
    connection: str = "series"

    def __post_init__(self):
        object.__setattr__(self, "width", _decimal(self.width, "width"))
        object.__setattr__(self, "length", _decimal(self.length, "length"))
        self.check()

    def check(self):
        """Refuse sizes that the kit or the generator cannot draw."""
        rules = kit()
        if isinstance(self.units, bool) or not isinstance(self.units, int) or self.units < 1:
            raise ValueError(f"an rppd array needs a whole number of units, at least 1, not {self.units!r}")
        if self.connection not in CONNECTIONS:
            raise ValueError(f"connection {self.connection!r} is unknown: use 'series' or 'parallel'")
        for what, value in (("width", self.width), ("length", self.length)):
            if (value * 100) % 1 != 0:
                raise ValueError(f"unit {what} {value} um is not on the 10 nm grid")
        least_width = rules.rule("Rppd_a")
        if self.width < least_width:
            raise ValueError(f"unit width {self.width} um is under the kit's rppd minimum of {least_width} um")
        if self.width > devices.rppd_maximum_width():
            raise ValueError(f"unit width {self.width} um is over the kit's rppd maximum of "
                             f"{devices.rppd_maximum_width()} um")
        least_length = rules.rule("rppd_minL")
        if self.length < least_length:
            raise ValueError(f"unit length {self.length} um is under the kit's rppd minimum of {least_length} um")
        if self.length > devices.rppd_maximum_length():
            raise ValueError(f"unit length {self.length} um is over the kit's rppd maximum of "
                             f"{devices.rppd_maximum_length()} um")

    @property
    def name(self):
        form = "s" if self.connection == "series" else "p"
        return f"resistor_array_{form}{self.units}_w{size_name(self.width)}_l{size_name(self.length)}"


# The sizes that the build writes: an attenuator series arm of about 330 Ohm,
# an attenuator shunt arm of about 74 Ohm and a bias bleed of about 42 kOhm,
# at the kit's typical sheet resistance. The fourth is the parallel form at the
# kit's least rppd width, whose port landings are wider than the unit's heads,
# so that sign-off judges the narrowest drawing on every run.
SIZES = (
    ResistorArrayParams(width=2, length=1, units=2, connection="series"),
    ResistorArrayParams(width=2, length=2, units=4, connection="parallel"),
    ResistorArrayParams(width="0.5", length=10, units=8, connection="series"),
    ResistorArrayParams(width="0.5", length=2, units=4, connection="parallel"),
)


# Netlist


def netlist(params):
    """The array as an Hdl21 module named after its size."""
    links = [f"n{index}" for index in range(1, params.units)] if params.connection == "series" else []
    cell = devices.module(params.name, PORTS, links)
    unit = devices.rppd(params.width, params.length)

    # Ends of each unit: a chain in series, A and B in parallel
    if params.connection == "series":
        nodes = [cell.A] + [getattr(cell, link) for link in links] + [cell.B]
        pairs = list(zip(nodes, nodes[1:]))
    else:
        pairs = [(cell.A, cell.B)] * params.units
    for index, (first, second) in enumerate(pairs):
        cell.add(unit(p=first, n=second, b=cell.VSS), name=f"r{index + 1}")
    return cell


# Layout


def layout(params):
    """The array as a Canvas with its ports labelled in the top cell."""
    canvas = Canvas(params.name)
    rules = canvas.kit
    unit = canvas.pcell("rppd", {"w": pcell_length(params.width), "l": pcell_length(params.length)})

    # Units side by side at the least pitch
    pitch = unit_pitch(canvas, unit)
    offsets = [index * pitch for index in range(params.units)]
    for x in offsets:
        canvas.place(unit, x, 0)

    # Head metal of each unit, bottom and top
    bottom_pad, top_pad = sorted(canvas.shapes_of(unit, "Metal1"), key=lambda box: box.bottom)
    bottom = _um_box(bottom_pad)
    top = _um_box(top_pad)

    def head(index, end):
        x0, y0, x1, y1 = bottom if end == "bottom" else top
        return (x0 + offsets[index], y0, x1 + offsets[index], y1)

    # Straps: end to end in series, two bars in parallel
    if params.connection == "series":
        for index in range(params.units - 1):
            end = "top" if index % 2 == 0 else "bottom"
            first, second = head(index, end), head(index + 1, end)
            canvas.box("Metal1", first[0], first[1], second[2], first[3])
        last_end = "top" if params.units % 2 == 1 else "bottom"
        ends = {"A": (0, "bottom"), "B": (params.units - 1, last_end)}
    else:
        for end in ("bottom", "top"):
            first, last = head(0, end), head(params.units - 1, end)
            canvas.box("Metal1", first[0], first[1], last[2], first[3])
        ends = {"A": (0, "bottom"), "B": (0, "top")}

    # Port landings beyond the heads, up to Metal2
    landings = {}
    for port, (index, end) in ends.items():
        pad = head(index, end)
        centre = (pad[0] + pad[2]) / 2
        if end == "bottom":
            landing = (centre - LANDING / 2, pad[1] - LANDING_GAP - LANDING, centre + LANDING / 2, pad[1] - LANDING_GAP)
        else:
            landing = (centre - LANDING / 2, pad[3] + LANDING_GAP, centre + LANDING / 2, pad[3] + LANDING_GAP + LANDING)

        # Head metal out to the landing. Draw it as wide as the wider of the
        # two, because on a unit narrower than the landing head-wide metal
        # leaves a notch under the Metal1 space (rule M1.b).
        canvas.box("Metal1", min(pad[0], landing[0]), min(pad[1], landing[1]),
                   max(pad[2], landing[2]), max(pad[3], landing[3]))
        canvas.via_stack("Metal1", "Metal2", *landing)
        canvas.port("Metal2", port, *landing)
        landings[port] = landing

    # Substrate tap on VSS left of the array, level with the A landing
    tap_side = float(rules.rule("ptap1_minLW"))
    outline_left = canvas.bbox(unit)[0]
    tap_x = outline_left - TAP_GAP - tap_side
    tap_y = landings["A"][1]
    tap = canvas.place_tap("VSS", tap_x, tap_y, tap_side, tap_side)
    tap_metal = _um_box(canvas.shapes_of(tap, "Metal1")[0])
    vss = (tap_x + tap_metal[0], tap_y + tap_metal[1], tap_x + tap_metal[2], tap_y + tap_metal[3])
    canvas.via_stack("Metal1", "Metal2", *vss)
    canvas.port("Metal2", "VSS", *vss)
    return canvas


def unit_pitch(canvas, unit):
    """Least pitch in um of side-by-side units, on the 10 nm grid.

    Each outer layer of the unit, taken with its own least space, gives one
    bound; the pitch is the greatest.
    """
    rules = canvas.kit
    pitch = 0.0
    for layer, rule in SPACING_RULES:
        boxes = canvas.shapes_of(unit, layer)
        if not boxes:
            raise RuntimeError(f"the kit's rppd PCell drew no {layer}")
        extent = (max(box.right for box in boxes) - min(box.left for box in boxes)) * 1e-3
        pitch = max(pitch, extent + float(rules.rule(rule)))
    return math.ceil(round(pitch * 100, 6)) / 100


def _um_box(box):
    """A klayout.db box in dbu as a tuple in um."""
    return (box.left * 1e-3, box.bottom * 1e-3, box.right * 1e-3, box.top * 1e-3)
