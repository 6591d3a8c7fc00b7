"""3.3 V logic cells"""

import math
from dataclasses import dataclass
from decimal import Decimal

from .. import devices
from ..layout import Canvas, pcell_length
from ..tech import kit

FUNCTIONS = ("inv", "nand2", "nor2")
DRIVES = (1, 2, 4)

PORTS = {"inv": ("A", "Y", "VDD", "VSS"), "nand2": ("A", "B", "Y", "VDD", "VSS"),
         "nor2": ("A", "B", "Y", "VDD", "VSS")}

# Inner net between two devices in series
MIDDLE = "middle"

# Finger width of each flavour, in um: the unit device of drive 1
FINGER = {"nmos": Decimal(1), "pmos": Decimal(2)}

# Kit PCell and least-length rule of each flavour
PCELLS = {"nmos": "nmosHV", "pmos": "pmosHV"}

# Grid of the cell width and the row height, in um
GRID = 0.5

# Height of the Metal1 bars that join the output stripes of each row, in um
BAR_HEIGHT = 0.24


def length(flavour):
    """The kit's least gate length of a flavour in um."""
    return kit().rule(f"{PCELLS[flavour]}_minL")


@dataclass(frozen=True)
class Row:
    """Fingers of one flavour in one PCell: the net of each stripe and the input of each gate, left to right."""

    flavour: str
    stripes: tuple
    gates: tuple

    @property
    def rail(self):
        return "VSS" if self.flavour == "nmos" else "VDD"

    def devices(self):
        """(input, drain, source, fingers) of each device, with the source on the rail's side."""
        rank = {self.rail: 0, MIDDLE: 1, "Y": 2}
        found = {}
        for index, gate in enumerate(self.gates):
            source, drain = sorted(self.stripes[index:index + 2], key=rank.__getitem__)
            key = (gate, drain, source)
            found[key] = found.get(key, 0) + 1
        return [(gate, drain, source, fingers) for (gate, drain, source), fingers in found.items()]


def _parallel(flavour, inputs, fingers):
    """Devices from the rail to Y side by side, each of a number of fingers, their gates in turn."""
    rail = "VSS" if flavour == "nmos" else "VDD"
    count = fingers * len(inputs)
    stripes = tuple(rail if index % 2 == 0 else "Y" for index in range(count + 1))
    gates = tuple(inputs[index % len(inputs)] for index in range(count))
    return Row(flavour, stripes, gates)


def _series(flavour, units):
    """A from the rail to the middle net and B from there to Y, in units of four fingers."""
    rail = "VSS" if flavour == "nmos" else "VDD"
    stripes = (rail, MIDDLE, "Y", MIDDLE) * units + (rail,)
    gates = ("A", "B", "B", "A") * units
    return Row(flavour, stripes, gates)


@dataclass(frozen=True)
class LogicParams:
    """One cell: its function and its drive."""

    function: str
    drive: int

    def __post_init__(self):
        if self.function not in FUNCTIONS:
            raise ValueError(f"logic function {self.function!r} is not one of {', '.join(FUNCTIONS)}")
        if isinstance(self.drive, bool) or not isinstance(self.drive, int) or self.drive not in DRIVES:
            raise ValueError(f"drive {self.drive!r} is not one of {', '.join(map(str, DRIVES))}")

    @property
    def name(self):
        return f"logic_{self.function}_x{self.drive}"

    @property
    def ports(self):
        return PORTS[self.function]

    def rows(self):
        """The nmos row and the pmos row."""
        drive = self.drive
        if self.function == "inv":
            return _parallel("nmos", ("A",), drive), _parallel("pmos", ("A",), drive)
        if self.function == "nand2":
            return _series("nmos", drive), _parallel("pmos", ("A", "B"), drive)
        return _parallel("nmos", ("A", "B"), drive), _series("pmos", drive)


# Device widths in um. Each series device is twice as wide, so that the
# worst pull-up and pull-down of each cell match the inverter of its drive.
# Fingers are 1 um for nmos and 2 um for pmos.
#
# | Cell  | nmos A | nmos B | pmos A | pmos B |
# | ----- | ------ | ------ | ------ | ------ |
# | inv   | 1 d    |        | 2 d    |        |
# | nand2 | 2 d    | 2 d    | 2 d    | 2 d    |
# | nor2  | 1 d    | 1 d    | 4 d    | 4 d    |
#
# d is the drive, 1, 2 or 4.
SIZES = tuple(LogicParams(function, drive) for function in FUNCTIONS for drive in DRIVES)


# Netlist


def netlist(params):
    """The cell as an Hdl21 module, the nmos bulk on VSS and the pmos bulk on VDD."""
    signals = (MIDDLE,) if params.function != "inv" else ()
    cell = devices.module(params.name, params.ports, signals)
    for row in params.rows():
        make = devices.nmos_hv if row.flavour == "nmos" else devices.pmos_hv
        bulk = getattr(cell, row.rail)
        for gate, drain, source, fingers in row.devices():
            device = make(FINGER[row.flavour] * fingers, length(row.flavour), fingers)
            connections = {"d": getattr(cell, drain), "g": getattr(cell, gate), "s": getattr(cell, source), "b": bulk}
            cell.add(device(**connections), name=f"m{row.flavour[0]}{gate.lower()}")
    return cell


# Layout


class Rules:
    """Rule values of the kit in um, as floats."""

    def __init__(self, canvas):
        self.kit = canvas.kit

    def __getattr__(self, name):
        return float(self.kit.rule(name))


def _up(value, step=0.005):
    """A value rounded up to a step."""
    return round(math.ceil(round(value / step, 6)) * step, 6)


def _down(value, step=0.005):
    """A value rounded down to a step."""
    return round(math.floor(round(value / step, 6)) * step, 6)


def _device(canvas, row):
    """The PCell of a row and its shapes in um of the PCell."""
    fingers = len(row.gates)
    cell = canvas.pcell(PCELLS[row.flavour], {"w": pcell_length(FINGER[row.flavour] * fingers),
                                              "l": pcell_length(length(row.flavour)), "ng": str(fingers)})
    active = canvas.shapes_of(cell, "Activ")
    gates = canvas.shapes_of(cell, "GatPoly")
    stripes = canvas.shapes_of(cell, "Metal1")
    if len(active) != 1 or len(gates) != fingers or len(stripes) != fingers + 1:
        raise RuntimeError(f"the kit's {PCELLS[row.flavour]} PCell drew {len(active)} actives, {len(gates)} gates "
                           f"and {len(stripes)} stripes for {fingers} fingers")
    implant = canvas.shapes_of(cell, "pSD")
    return {
        "cell": cell,
        "active": [value * 1e-3 for value in (active[0].left, active[0].bottom, active[0].right, active[0].top)],
        "gates": [(box.left * 1e-3, box.right * 1e-3) for box in gates],
        "gate_end": (gates[0].top - active[0].top) * 1e-3,
        "stripes": [(box.left * 1e-3, box.right * 1e-3) for box in stripes],
        "implant_end": (implant[0].top - active[0].top) * 1e-3 if implant else 0.0,
    }


def _levels(rules, nmos, pmos):
    """Heights in um of every part of the row, the same for every cell."""
    contact = rules.Cnt_a
    tap = contact + 2 * rules.Cnt_c
    pad = rules.V1_a + 2 * rules.V1_c1
    line = rules.V1_a + 2 * rules.Mn_c1
    level = {"pad": pad, "line": line}

    # Substrate tap under the VSS rail, inside the thick oxide
    level["vss_tap"] = (rules.TGO_a, rules.TGO_a + tap)
    level["vss_implant"] = level["vss_tap"][1] + rules.pSD_c1
    level["vss_rail"] = level["vss_tap"][1] - rules.Cnt_c + rules.M1_c1

    # nmos clear of the tap's implant, its gate ends and the rail
    nmos_bottom = max(level["vss_implant"] + rules.pSD_j1, level["vss_tap"][1] + nmos["gate_end"] + rules.Gat_d,
                      level["vss_rail"] + rules.M1_b)
    level["nmos"] = (_up(nmos_bottom), _up(nmos_bottom) + float(FINGER["nmos"]))

    # Output bar, four gate tracks and the pmos output bar. Each flavour has
    # its own A and B tracks, because the nmos and pmos gates lie at
    # different pitches and their poly would meet on a shared track.
    level["nmos_bar"] = (level["nmos"][1] + rules.M1_b, level["nmos"][1] + rules.M1_b + BAR_HEIGHT)
    pitch = _up(max(line + rules.Mn_b, pad + rules.M1_b, contact + 2 * rules.Cnt_d + rules.Gat_b))
    first = level["nmos_bar"][1] + rules.M1_b + pad / 2
    for index, track in enumerate(("nmos_A", "nmos_B", "pmos_B", "pmos_A")):
        level[track] = first + index * pitch
    bar = level["pmos_A"] + pad / 2 + rules.M1_b
    level["pmos_bar"] = (bar, bar + BAR_HEIGHT)

    # pmos in the n-well, far enough from the nmos for both well rules
    pmos_bottom = _up(max(level["pmos_bar"][1] + rules.M1_b, level["nmos"][1] + rules.NW_d1 + rules.NW_c1))
    level["pmos"] = (pmos_bottom, pmos_bottom + float(FINGER["pmos"]))
    level["well"] = pmos_bottom - rules.NW_c1

    # N-well tap under the VDD rail, clear of the pmos implant and gate ends
    bottom = level["pmos"][1] + max(pmos["implant_end"] + rules.pSD_d1, pmos["gate_end"] + rules.Gat_d, rules.Act_b)
    level["vdd_tap"] = (_up(bottom), _up(bottom) + tap)
    level["vdd_rail"] = level["vdd_tap"][0] + rules.Cnt_c - rules.M1_c1
    level["height"] = _up(level["vdd_tap"][1] + rules.NW_e1, GRID)
    return level


def _tap(canvas, rules, x0, x1, y0, y1):
    """Tap active with a row of contacts along its middle."""
    canvas.box("Activ", x0, y0, x1, y1)
    size = rules.Cnt_a
    pitch = size + rules.Cnt_b
    start, stop = x0 + rules.Cnt_c, x1 - rules.Cnt_c
    count = int((stop - start + rules.Cnt_b) // pitch)
    offset = _down((stop - start - count * pitch + rules.Cnt_b) / 2)
    middle = (y0 + y1) / 2
    for index in range(count):
        left = start + offset + index * pitch
        canvas.box("Cont", left, middle - size / 2, left + size, middle + size / 2)


def layout(params):
    """The cell as a Canvas with its ports labelled in the top cell."""
    canvas = Canvas(params.name)
    rules = Rules(canvas)
    rows = params.rows()
    shapes = {row.flavour: _device(canvas, row) for row in rows}
    level = _levels(rules, shapes["nmos"], shapes["pmos"])
    pad, line = level["pad"], level["line"]
    pad_width = _up(rules.M1_d / pad, 0.01)
    contact = rules.Cnt_a

    # Devices at the left, each gate taken up or down to its track. The rows
    # start NW_c1 from the edge, because a lone cell's n-well ends there.
    left = rules.NW_c1
    pads = []
    for row in rows:
        shape = shapes[row.flavour]
        bottom, top = level[row.flavour]
        canvas.place(shape["cell"], left, bottom)
        for (gate_left, gate_right), name in zip(shape["gates"], row.gates):
            x = left + (gate_left + gate_right) / 2
            y = level[f"{row.flavour}_{name}"]
            reach = contact / 2 + rules.Cnt_d
            if row.flavour == "nmos":
                canvas.box("GatPoly", left + gate_left, top, left + gate_right, y + reach)
            else:
                canvas.box("GatPoly", left + gate_left, y - reach, left + gate_right, bottom)
            canvas.box("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
            box = (x - pad_width / 2, y - pad / 2, x + pad_width / 2, y + pad / 2)
            canvas.via_stack("Metal1", "Metal2", *box)
            pads.append((row.flavour, name, box))

    # A joined at the left of every gate, B at the right of its own. A's join
    # crosses the B tracks left of every B gate and B's join spans only the
    # inner tracks, so the two never cross.
    edge = _up(rules.Mn_b / 2)
    joins = {"A": (edge, level["nmos_A"] - line / 2, edge + line, level["pmos_A"] + line / 2)}
    if "B" in params.ports:
        right = max(box[2] for _, name, box in pads if name == "B")
        joins["B"] = (right - line, level["nmos_B"] - line / 2, right, level["pmos_B"] + line / 2)
    ends = []
    for flavour in ("nmos", "pmos"):
        for name, join in joins.items():
            boxes = [box for row, gate, box in pads if row == flavour and gate == name] + [join]
            y = level[f"{flavour}_{name}"]
            track = (min(box[0] for box in boxes), y - line / 2, max(box[2] for box in boxes), y + line / 2)
            canvas.box("Metal2", *track)
            ends.append(track[2])

    # Y column at the right, on Metal1 and Metal2, from one output bar to the other
    column_left = max(max(ends) + rules.Mn_b, max(box[2] for _, _, box in pads) + rules.M1_b)
    column = (column_left, level["nmos_bar"][0], column_left + line, level["pmos_bar"][1])
    canvas.via_stack("Metal1", "Metal2", *column)

    # Stripes to the rails, the output bars and the middle net
    for row in rows:
        shape = shapes[row.flavour]
        bottom, top = level[row.flavour]
        outputs, middles = [], []
        for (stripe_left, stripe_right), net in zip(shape["stripes"], row.stripes):
            x0, x1 = left + stripe_left, left + stripe_right
            if net == "VSS":
                canvas.box("Metal1", x0, 0, x1, bottom)
            elif net == "VDD":
                canvas.box("Metal1", x0, top, x1, level["height"])
            elif net == "Y" and row.flavour == "nmos":
                canvas.box("Metal1", x0, top, x1, level["nmos_bar"][1])
                outputs.append(x0)
            elif net == "Y":
                canvas.box("Metal1", x0, level["pmos_bar"][0], x1, bottom)
                outputs.append(x0)
            else:
                middles.append((x0 + x1) / 2)
        bar = level[f"{row.flavour}_bar"]
        canvas.box("Metal1", min(outputs), bar[0], column[2], bar[1])

        # Middle stripes joined on Metal2 over the row
        if middles:
            y = (bottom + top) / 2
            for x in middles:
                canvas.via_stack("Metal1", "Metal2", x - pad_width / 2, y - pad / 2, x + pad_width / 2, y + pad / 2)
            canvas.box("Metal2", min(middles) - pad_width / 2, y - line / 2, max(middles) + pad_width / 2, y + line / 2)

    # Cell width on the grid
    actives = {flavour: left + shapes[flavour]["active"][2] for flavour in shapes}
    width = _up(max(column[2] + edge, actives["nmos"] + rules.TGO_a, actives["pmos"] + rules.NW_c1), GRID)
    height = level["height"]

    # Substrate tap and n-well tap, as far from the side edges as the thick
    # oxide and the n-well of a lone cell need
    _tap(canvas, rules, rules.TGO_a, width - rules.TGO_a, *level["vss_tap"])
    canvas.tie_substrate("VSS")
    canvas.box("pSD", 0, 0, width, level["vss_implant"])
    _tap(canvas, rules, rules.NW_e1, width - rules.NW_e1, *level["vdd_tap"])

    # Well and thick oxide to the cell edges, so that they merge with the next cell's
    canvas.box("NWell", 0, level["well"], width, height)
    canvas.box("ThickGateOx", 0, 0, width, height)

    # Ports
    canvas.port("Metal1", "VSS", 0, 0, width, level["vss_rail"])
    canvas.port("Metal1", "VDD", 0, level["vdd_rail"], width, height)
    for name, join in joins.items():
        canvas.port("Metal2", name, *join)
    canvas.port("Metal2", "Y", *column)

    canvas.logic = {"width": width, "height": height, "pins": {**joins, "Y": column}}
    return canvas
