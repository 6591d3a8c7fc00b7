"""DC block

A cap_cmim capacitor of equal square MIM plates in parallel, between port A on
the top plates and port B on the bottom plates. The capacitance is given in pF.

One plate may hold at most the kit's largest cmim value (cmim_maxC, 8 pF) and
the largest MIM area of one device (rule MIM.g, Mim_g = 5625 um²), so a larger
request is split into more plates. The plate side follows from the kit's
capacitance per area and per edge length, as the kit's ngspice model of
cap_cmim adds them.

The plates stand in a grid of kit cmim PCells. Their bottom plates (Metal5)
are joined on Metal5 across the gaps and their top plates (TopMetal1) by
TopMetal1 straps. Port A is a TopMetal1 tab above the top-left plate and
port B a Metal5 tab below the bottom-left plate.

| Port | Plate | Layer |
| --- | --- | --- |
| A | top | TopMetal1 |
| B | bottom | Metal5 |
"""

import functools
import math
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation, ROUND_FLOOR

from .. import devices
from ..layout import Canvas
from ..tech import kit

PORTS = ("A", "B")

# Plate sides are cut down to this grid, in um
PLATE_GRID = Decimal("0.01")

# Space between neighbouring MIM plates, in um
PLATE_GAP = 3.0

# Width of the TopMetal1 straps and of the two port tabs, in um
STRAP_WIDTH = 10.0

# Length of each port tab beyond its plate's Metal5, in um
TAB_LENGTH = 3.0

@dataclass(frozen=True)
class MimRules:
    """The kit's cmim figures in pF and um."""

    per_area: float
    per_edge: float
    largest_plate: Decimal
    smallest_plate: Decimal
    largest_area: Decimal
    least_area: Decimal
    least_side: Decimal

    @classmethod
    def from_kit(cls):
        # The kit's cap_cmim model (cmim_core in libs.tech/ngspice/models/capacitors_mod.lib)
        # adds the same two figures, as CJ per um² and CJSW per um of edge.
        # F/m² equals pF/um², and F/m times 1e6 is pF/um.
        # The cmim PCell shows cmim_maxC as its Cmax parameter but does not enforce it.
        return cls(
            per_area=float(kit().quantity("cmim_caspec")),
            per_edge=float(kit().quantity("cmim_cpspec") * Decimal("1e6")),
            largest_plate=kit().quantity("cmim_maxC") * Decimal("1e12"),
            smallest_plate=kit().quantity("cmim_minC") * Decimal("1e12"),
            largest_area=kit().rule("Mim_g"),
            least_area=kit().rule("Mim_f"),
            least_side=kit().quantity("cmim_minLW") * Decimal("1e6"),
        )

    def plate(self, side):
        """Capacitance in pF of one square plate of a side in um."""
        side = float(side)
        return self.per_area * side * side + self.per_edge * 4 * side

    def side(self, capacitance):
        """Side in um of the square plate of a capacitance in pF, cut down to the plate grid."""
        area, edge = self.per_area, 4 * self.per_edge
        exact = (-edge + math.sqrt(edge * edge + 4 * area * float(capacitance))) / (2 * area)
        return Decimal(str(exact)).quantize(PLATE_GRID, rounding=ROUND_FLOOR)

    def too_large(self, side):
        """Reasons why one plate of a side in um is over a kit limit."""
        faults = []
        value = Decimal(str(self.plate(side)))
        if side * side > self.largest_area:
            faults.append(f"plate area {side * side} um² is over the kit's {self.largest_area} um² (MIM.g)")
        if value > self.largest_plate:
            faults.append(f"plate of {value:.4f} pF is over the kit's {self.largest_plate} pF for one cmim")
        return faults

    def faults(self, side):
        """Reasons why one plate of a side in um breaks a kit limit; empty when it fits."""
        faults = self.too_large(side)
        value = Decimal(str(self.plate(side)))
        if side < self.least_side:
            faults.append(f"plate side {side} um is under the kit's {self.least_side} um (MIM.a)")
        if side * side < self.least_area:
            faults.append(f"plate area {side * side} um² is under the kit's {self.least_area} um² (MIM.f)")
        if value < self.smallest_plate:
            faults.append(f"plate of {value:.6f} pF is under the kit's {self.smallest_plate} pF for one cmim")
        return faults

    def count(self, capacitance, plates=None):
        """Number of plates for a capacitance in pF: the given count, or the least that fits."""
        if plates is None:
            plates = max(1, math.ceil(capacitance / self.largest_plate))
            while self.too_large(self.side(capacitance / plates)):
                plates += 1
        faults = self.faults(self.side(capacitance / plates))
        if faults:
            raise ValueError(f"{capacitance} pF on {plates} plates: " + "; ".join(faults))
        return plates


@functools.lru_cache(maxsize=None)
def top_metal_width(side):
    """Width in um of the TopMetal1 that the kit's cmim PCell draws on a square plate of a side in um.

    The PCell sizes its TopMetal1 by the via columns that fit the plate, at
    a via space of its own that is not among the kit's rules, so draw it
    once instead of predicting it.
    """
    canvas = Canvas("cmim_top_metal")
    plate = canvas.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"})
    return min(box.width() for box in canvas.shapes_of(plate, "TopMetal1")) * 1e-3


def top_metal_fault(name, side, width):
    """Why a plate's TopMetal1 of a width in um breaks rule TM1.a, or None when it does not."""
    least = kit().rule("TM1_a")
    if width >= float(least):
        return None
    return (f"{name}: the kit's cmim PCell draws TopMetal1 {width:.2f} um wide "
            f"on a {side} um plate, under the kit's {least} um (TM1.a)")


def _capacitance(value):
    """A capacitance in pF as a positive finite Decimal, or a clear error."""
    if isinstance(value, bool) or value is None:
        raise ValueError(f"capacitance must be a number of pF, not {value!r}")
    try:
        number = Decimal(str(value).strip())
    except InvalidOperation:
        raise ValueError(f"capacitance must be a number of pF, not {value!r}") from None
    if not number.is_finite():
        raise ValueError(f"capacitance must be a finite number of pF, not {value!r}")
    if number <= 0:
        raise ValueError(f"capacitance must be above 0 pF, not {value!r}")
    return number


@dataclass(frozen=True)
class DcBlockParams:
    """A DC block of a capacitance in pF, and a plate count that is found when not given."""

    capacitance: Decimal
    plates: int | None = None

    def __post_init__(self):
        object.__setattr__(self, "capacitance", _capacitance(self.capacitance))
        if self.plates is not None:
            if isinstance(self.plates, bool) or not isinstance(self.plates, int) or self.plates < 1:
                raise ValueError(f"plates must be a whole number of at least 1, not {self.plates!r}")
        MimRules.from_kit().count(self.capacitance, self.plates)

        # The PCell's TopMetal1 on a plate of one via column
        fault = top_metal_fault(self.name, self.side, top_metal_width(self.side))
        if fault:
            raise ValueError(fault)

    @property
    def count(self):
        """Number of plates."""
        return MimRules.from_kit().count(self.capacitance, self.plates)

    @property
    def side(self):
        """Side of each square plate in um."""
        return MimRules.from_kit().side(self.capacitance / self.count)

    @property
    def drawn(self):
        """Capacitance in pF of all the plates as drawn, from the kit's area and edge figures."""
        return self.count * MimRules.from_kit().plate(self.side)

    @property
    def name(self):
        whole, _, fraction = f"{self.capacitance.normalize():f}".partition(".")
        size = f"{whole}p{fraction}"
        return f"dc_block_c{size}" if self.plates is None else f"dc_block_c{size}_x{self.plates}"


# The three sizes that the build writes
SIZES = (DcBlockParams(2), DcBlockParams(6), DcBlockParams(15))


# Netlist


def netlist(params):
    """The block as an Hdl21 module of one cap_cmim a plate, top plate on A."""
    block = devices.module(params.name, PORTS)
    for index in range(params.count):
        block.add(devices.cmim(params.side, params.side)(p=block.A, n=block.B), name=f"c{index + 1}")
    return block


# Layout


def grid(count):
    """(column, row) of each plate, filling rows from the bottom left."""
    columns = math.ceil(math.sqrt(count))
    return [(index % columns, index // columns) for index in range(count)]


def layout(params):
    """The block as a Canvas with ports A and B labelled in the top cell."""
    canvas = Canvas(params.name)
    side = float(params.side)

    # Metal5 border around each MIM, as the PCell draws it
    border = float(canvas.kit.rule("Mim_c"))
    plate = canvas.pcell("cmim", {"w": f"{params.side}u", "l": f"{params.side}u"})

    # Plates in a grid
    pitch = side + PLATE_GAP
    places = grid(params.count)
    for column, row in places:
        canvas.place(plate, column * pitch, row * pitch)

    # Top plate metal of one placed plate, as the PCell draws it
    top = canvas.shapes_of(plate, "TopMetal1")[0]
    inset = top.left * 1e-3

    # The kit's cmim PCell draws TopMetal1 under rule TM1.a on plates of one via column, so refuse them
    fault = top_metal_fault(params.name, params.side, top.width() * 1e-3)
    if fault:
        raise ValueError(fault)

    # Neighbours joined on Metal5 and TopMetal1
    taken = set(places)
    middle = side / 2
    half = min(STRAP_WIDTH, side - 2 * inset) / 2
    for column, row in places:
        x, y = column * pitch, row * pitch
        if (column + 1, row) in taken:
            canvas.box("Metal5", x + side, y - border, x + pitch, y + side + border)
            canvas.box("TopMetal1", x + side - inset, y + middle - half, x + pitch + inset, y + middle + half)
        if (column, row + 1) in taken:
            canvas.box("Metal5", x - border, y + side, x + side + border, y + pitch)
            canvas.box("TopMetal1", x + middle - half, y + side - inset, x + middle + half, y + pitch + inset)

    # Port A above the top-left plate, port B below the bottom-left plate
    last_row = max(row for column, row in places if column == 0)
    a_base = last_row * pitch + side
    canvas.box("TopMetal1", middle - half, a_base - inset, middle + half, a_base + border)
    canvas.port("TopMetal1", "A", middle - half, a_base + border, middle + half, a_base + border + TAB_LENGTH)
    canvas.port("Metal5", "B", middle - half, -border - TAB_LENGTH, middle + half, -border)
    return canvas
