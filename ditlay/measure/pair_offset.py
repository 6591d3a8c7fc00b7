"""Offset of a common-centroid pair

The bench biases both devices of a pair as diodes at one drain current,
CURRENT_DENSITY times W/L, with the common source and the bulk on their rails,
and prints:

| Figure | What it is |
| --- | --- |
| offset_mV | V(GA) - V(GB) |
| vgs_V | gate to source voltage of A |
| id_over_gm_V | Id / gm of A, from a second run at 1 % more current |
| current_uA | drain current of each device |

The Pelgrom hand calculation reads the kit's mismatch parameters of the
flavour from the model files and gives the offset's sigma at one bias.
"""

import math
import re
import sys
from pathlib import Path

from .. import spice
from . import print_figures, signoff_arguments, signoff_parser
from ..primitives import pair
from ..tech import kit

# Drain current of each device per square of its W/L, in A
CURRENT_DENSITY = 1e-6

# Relative current step of the Id/gm run
STEP = 0.01

# Kit file of the thick-oxide mismatch parameters, and the kit's name of each flavour
MISMATCH_FILE = "sg13g2_moshv_mismatch.lib"
MODEL_NAMES = {"nmos": "sg13g2_hv_nmos", "pmos": "sg13g2_hv_pmos"}


class OffsetError(RuntimeError):
    """An offset run or a hand calculation that cannot be made."""


def sizes():
    """Pair parameters of every pair that the build writes, by cell name."""
    return {params.name: params for params in pair.SIZES}


def current(params):
    """Drain current of each device in A."""
    return CURRENT_DENSITY * float(params.width / params.length)


# Deck


def deck(params, header, netlist, vdd):
    """Both devices as diodes at one current, then A again at 1 % more."""
    bias = current(params)
    lines = [
        f"* Offset of {params.name}",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
    ]
    if params.flavour == "nmos":
        lines += [
            f"ia 0 da dc {bias!r}",
            f"ib 0 db dc {bias!r}",
            f"xdut da db da db 0 0 {params.name}",
        ]
        vgs = "v(da)"
    else:
        lines += [
            f"vvdd vdd 0 dc {vdd}",
            f"ia da 0 dc {bias!r}",
            f"ib db 0 dc {bias!r}",
            f"xdut da db da db vdd vdd 0 {params.name}",
        ]
        vgs = "v(vdd) - v(da)"
    # Tighten the solver: ngspice's default tolerance on a node near 1 V is
    # about 1 mV, and the offset is a difference of two such nodes.
    lines += [
        ".options reltol=1e-6 vntol=1e-10",
        ".control",
        "set numdgt=10",
        "op",
        "let offset_mv = (v(da) - v(db)) * 1000",
        f"let vgs_v = {vgs}",
        "print offset_mv vgs_v",
        f"alter ia dc = {bias * (1 + STEP)!r}",
        "op",
        f"let vgs_step_v = {vgs}",
        "print vgs_step_v",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def figures(text, params):
    """The bench's figures from one run's output; a missing or garbled figure is an error.

    ngspice prints vector names in lower case.
    """
    try:
        offset = spice.printed(text, "offset_mv")
        vgs = spice.printed(text, "vgs_v")
        stepped = spice.printed(text, "vgs_step_v")
    except spice.SpiceError as error:
        raise OffsetError(str(error)) from None
    for name, value in (("offset_mV", offset), ("vgs_V", vgs), ("vgs_step_V", stepped)):
        if not math.isfinite(value):
            raise OffsetError(f"{name} = {value} is no voltage")
    if not 0 < vgs < 10:
        raise OffsetError(f"vgs_V = {vgs} is not a diode's gate voltage")
    if stepped <= vgs:
        raise OffsetError(f"the gate voltage fell from {vgs} to {stepped} V at more current")
    return {"offset_mV": offset, "vgs_V": vgs, "id_over_gm_V": (stepped - vgs) / math.log1p(STEP),
            "current_uA": current(params) * 1e6}


# Pelgrom hand calculation


def mismatch_parameters(flavour):
    """The kit's delvto, factuo, dl and dw mismatch parameters of a flavour, from its model file."""
    if flavour not in MODEL_NAMES:
        raise OffsetError(f"flavour {flavour!r} has no mismatch parameters")
    path = kit().ngspice / "models" / MISMATCH_FILE
    if not path.is_file():
        raise OffsetError(f"the kit's mismatch file is missing: {path}")
    text = path.read_text()
    result = {}
    for name in ("delvto", "factuo", "dl", "dw"):
        key = f"{MODEL_NAMES[flavour]}_{name}_mm"
        match = re.search(rf"^\.param\s+{key}\s*=\s*(\S+)\s*$", text, re.M)
        if match is None:
            raise OffsetError(f"{path.name} holds no {key}")
        try:
            result[name] = float(match.group(1))
        except ValueError:
            raise OffsetError(f"{path.name}: {key} = {match.group(1)} is no number") from None
    return result


def pelgrom_sigma(params, id_over_gm, instances=1):
    """Sigma of the offset in mV of two diodes at a given Id/gm in V.

    Each device's threshold varies by delvto / sqrt(W L) and its current
    factor by factuo / sqrt(W L), with W and L in um as the kit's cards take
    them. The length of each of the device's instances varies by dl and its
    width by dw, which move the current factor by dl / L and dw / W. The
    offset of two devices is sqrt(2) times one device's gate voltage sigma.
    """
    if not (math.isfinite(id_over_gm) and id_over_gm > 0):
        raise OffsetError(f"Id/gm = {id_over_gm} V is no bias")
    if instances < 1:
        raise OffsetError(f"a device has at least one instance, not {instances}")
    mismatch = mismatch_parameters(params.flavour)
    width, length = float(params.width), float(params.length)
    area = width * length
    threshold = mismatch["delvto"] / math.sqrt(area)
    factor = math.sqrt(mismatch["factuo"] ** 2 / area
                       + (mismatch["dl"] * 1e6 / length) ** 2 / instances
                       + (mismatch["dw"] * 1e6 * instances / width) ** 2 / instances)
    return math.sqrt(2) * math.hypot(threshold, id_over_gm * factor) * 1000


def main(argv=None):
    """python -m ditlay.measure.pair_offset CELL: one run, from signoff's environment or the options."""
    parser = signoff_parser("python -m ditlay.measure.pair_offset")
    parser.add_argument("cell")
    arguments = signoff_arguments(parser, argv)
    known = sizes()
    if arguments.cell not in known:
        print(f"pair_offset: FAIL: {arguments.cell} is not a pair that the build writes", file=sys.stderr)
        return 1
    params = known[arguments.cell]
    print(f"measuring {params.name} at {current(params) * 1e6:.3g} uA a device", flush=True)
    try:
        output = spice.run(deck(params, arguments.header, arguments.netlist, arguments.vdd), arguments.folder,
                           "offset")
        result = figures(output, params)
        result["pelgrom_mV"] = pelgrom_sigma(params, result["id_over_gm_V"], params.fingers)
    except (spice.SpiceError, OffsetError) as error:
        print(f"pair_offset: FAIL: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
