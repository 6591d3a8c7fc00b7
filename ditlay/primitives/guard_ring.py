"""Guard rings

Two rings drawn with klayout.db around an inner box:

- the substrate ring, a closed p+ tap ring on VSS around an arm;
- the n-well ring, which closes an nBuLay box into an isolated p-well and
  carries a closed n+ contact ring for the well's bias.

The kit's isolbox PCell is not used for the n-well ring because it draws the
Recog.diode marker even when its diode_layer parameter is 'nil' (its code tests
the string's truth), and the marker makes the well a device in LVS.
"""

from dataclasses import dataclass

# Default ring widths in um. The n-well ring width is the isolbox PCell's
# narrow choice, the substrate ring width is the least width of the kit's ptap1.
NWELL_RING_WIDTH = 1.05
SUBSTRATE_RING_WIDTH = 0.78


@dataclass(frozen=True)
class RingBoxes:
    """Boxes of a drawn ring in um: inner edge, outer edge and metal ring."""

    inner: tuple
    outer: tuple
    metal_inner: tuple
    metal_outer: tuple


def _grow(box, amount):
    x0, y0, x1, y1 = box
    return (x0 - amount, y0 - amount, x1 + amount, y1 + amount)


def _contact_ring(canvas, inner, outer):
    """A ring of contacts centred in the band between two boxes, with metal over it."""
    size = float(canvas.kit.rule("Cnt_a"))
    space = float(canvas.kit.rule("Cnt_b"))
    endcap = float(canvas.kit.rule("M1_c1"))
    band = (inner[0] - outer[0])
    middle = band / 2
    # One grid step of margin keeps the space after each centre is snapped
    pitch = size + space + 0.005

    # Contacts along each side, corners included once
    centres = set()
    for side in range(4):
        if side in (0, 1):
            start, stop = outer[0] + middle, outer[2] - middle
        else:
            start, stop = outer[1] + middle + pitch, outer[3] - middle - pitch
        count = int((stop - start) // pitch) + 1
        offset = ((stop - start) - (count - 1) * pitch) / 2
        for index in range(count):
            along = start + offset + index * pitch
            if side == 0:
                centres.add((along, outer[1] + middle))
            elif side == 1:
                centres.add((along, outer[3] - middle))
            elif side == 2:
                centres.add((outer[0] + middle, along))
            else:
                centres.add((outer[2] - middle, along))
    for x, y in sorted(centres):
        x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
        canvas.box("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # Metal over the contacts
    half = size / 2 + endcap
    metal_outer = _grow(outer, -(middle - half))
    metal_inner = _grow(inner, -(middle - half))
    canvas.ring("Metal1", metal_inner, metal_outer[2] - metal_inner[2])
    return metal_inner, metal_outer


def nwell_ring(canvas, inner, width=NWELL_RING_WIDTH):
    """N-well ring with nBuLay under its whole area; inner is the ring's inner edge in um."""
    kit = canvas.kit
    outer = _grow(inner, width)

    # Well and isolation
    canvas.ring("NWell", inner, width)
    overlap = float(kit.rule("nmosi_d")) + 0.03
    canvas.box("nBuLay", *_grow(inner, overlap))

    # N+ tap ring inside the well
    inset = float(kit.rule("NW_e"))
    active_inner = _grow(inner, inset)
    active_outer = _grow(outer, -inset)
    canvas.ring("Activ", active_inner, active_outer[2] - active_inner[2])
    metal_inner, metal_outer = _contact_ring(canvas, active_inner, active_outer)
    return RingBoxes(inner, outer, metal_inner, metal_outer)


def substrate_ring(canvas, inner, width=SUBSTRATE_RING_WIDTH):
    """P+ substrate tap ring; inner is the ring's inner active edge in um."""
    kit = canvas.kit
    outer = _grow(inner, width)

    # P+ active and its implant
    canvas.ring("Activ", inner, width)
    enclosure = float(kit.rule("pSD_c1"))
    canvas.ring("pSD", _grow(inner, -enclosure), width + 2 * enclosure)
    metal_inner, metal_outer = _contact_ring(canvas, inner, outer)
    return RingBoxes(inner, outer, metal_inner, metal_outer)

