"""rppd ladder segment"""

from dataclasses import dataclass
from decimal import Decimal

from .. import devices
from ..layout import Canvas, pcell_length, size_name
from . import guard_ring
from .resistor_array import LANDING, LANDING_GAP, ResistorArrayParams, _decimal, unit_pitch

# Space from the units and port landings to the substrate ring's active, in um
RING_GAP = 1.0

# Instance names of the two dummy units
DUMMIES = ("dummy_first", "dummy_last")


def tap_names(units):
    """Ports of the taps from T0 to TN."""
    return tuple(f"T{index}" for index in range(units + 1))


@dataclass(frozen=True)
class LadderParams:
    """Unit width and length in um and the number of units in series."""

    width: Decimal
    length: Decimal
    units: int

    def __post_init__(self):
        object.__setattr__(self, "width", _decimal(self.width, "width"))
        object.__setattr__(self, "length", _decimal(self.length, "length"))
        self.check()

    def check(self):
        """Refuse sizes that the kit or the generator cannot draw; the unit's rules are the rppd array's."""
        if isinstance(self.units, bool) or not isinstance(self.units, int):
            raise ValueError(f"a ladder needs a whole number of units, not {self.units!r}")
        if self.units < 2:
            raise ValueError(f"a ladder needs at least 2 units in series to have an inner tap, not {self.units}")
        ResistorArrayParams(self.width, self.length, self.units)

    @property
    def ports(self):
        return tap_names(self.units) + ("VSS",)

    @property
    def name(self):
        return f"ladder_n{self.units}_w{size_name(self.width)}_l{size_name(self.length)}"


# The three sizes that the build writes. One 1 um by 4 um unit is about
# 1098 Ohm at the kit's typical sheet resistance (ditlay.devices.rppd_resistance).
SIZES = (
    LadderParams(width=1, length=4, units=4),
    LadderParams(width=1, length=4, units=8),
    LadderParams(width=1, length=4, units=16),
)


# Netlist


def netlist(params):
    """The ladder as an Hdl21 module named after its size."""
    cell = devices.module(params.name, params.ports)
    unit = devices.rppd(params.width, params.length)
    taps = [getattr(cell, name) for name in tap_names(params.units)]

    # Units in series from T0 to TN between the two dummies
    cell.add(unit(p=cell.VSS, n=cell.VSS, b=cell.VSS), name=DUMMIES[0])
    for index, (first, second) in enumerate(zip(taps, taps[1:])):
        cell.add(unit(p=first, n=second, b=cell.VSS), name=f"r{index + 1}")
    cell.add(unit(p=cell.VSS, n=cell.VSS, b=cell.VSS), name=DUMMIES[1])
    return cell


# Layout


def layout(params):
    """The ladder as a Canvas with its ports labelled in the top cell."""
    canvas = Canvas(params.name)
    unit = canvas.pcell("rppd", {"w": pcell_length(params.width), "l": pcell_length(params.length)})

    # Dummy, units and dummy side by side at the least pitch
    pitch = unit_pitch(canvas, unit)
    offsets = [index * pitch for index in range(params.units + 2)]
    for x in offsets:
        canvas.place(unit, x, 0)

    # Head metal of each placed unit, bottom and top
    bottom_pad, top_pad = sorted(canvas.shapes_of(unit, "Metal1"), key=lambda box: box.bottom)
    pads = {"bottom": _um_box(bottom_pad), "top": _um_box(top_pad)}

    def head(position, end):
        x0, y0, x1, y1 = pads[end]
        return (x0 + offsets[position], y0, x1 + offsets[position], y1)

    # Series links, alternately at the top and the bottom
    taps = [(head(1, "bottom"), "bottom")]
    for position in range(1, params.units):
        end = "top" if position % 2 == 1 else "bottom"
        first, second = head(position, end), head(position + 1, end)
        link = (first[0], first[1], second[2], first[3])
        canvas.box("Metal1", *link)
        taps.append((link, end))
    last_end = "top" if params.units % 2 == 1 else "bottom"
    taps.append((head(params.units, last_end), last_end))

    # Port landings beyond each tap, up to Metal2
    landings = []
    for name, (metal, end) in zip(tap_names(params.units), taps):
        centre = (metal[0] + metal[2]) / 2
        if end == "bottom":
            low = metal[1] - LANDING_GAP - LANDING
        else:
            low = metal[3] + LANDING_GAP
        landing = (centre - LANDING / 2, low, centre + LANDING / 2, low + LANDING)
        canvas.box("Metal1", landing[0], min(metal[1], landing[1]), landing[2], max(metal[3], landing[3]))
        canvas.via_stack("Metal1", "Metal2", *landing)
        canvas.port("Metal2", name, *landing)
        landings.append(landing)

    # Substrate ring around the units and landings
    outline = canvas.bbox(unit)
    inner = (
        offsets[0] + outline[0] - RING_GAP,
        min(outline[1], *(landing[1] for landing in landings)) - RING_GAP,
        offsets[-1] + outline[2] + RING_GAP,
        max(outline[3], *(landing[3] for landing in landings)) + RING_GAP,
    )
    ring = guard_ring.substrate_ring(canvas, inner)

    # Dummy heads out to the ring's metal
    left = (ring.metal_outer[0] + ring.metal_inner[0]) / 2
    right = (ring.metal_outer[2] + ring.metal_inner[2]) / 2
    for end in ("bottom", "top"):
        first, last = head(0, end), head(params.units + 1, end)
        canvas.box("Metal1", left, first[1], first[2], first[3])
        canvas.box("Metal1", last[0], last[1], right, last[3])

    # VSS port on the bottom side of the ring's metal, at its middle
    middle = (ring.metal_outer[0] + ring.metal_outer[2]) / 2
    half = (ring.metal_inner[1] - ring.metal_outer[1]) / 2
    canvas.port("Metal1", "VSS", middle - half, ring.metal_outer[1], middle + half, ring.metal_inner[1])
    return canvas


def _um_box(box):
    """A klayout.db box in dbu as a tuple in um."""
    return (box.left * 1e-3, box.bottom * 1e-3, box.right * 1e-3, box.top * 1e-3)
