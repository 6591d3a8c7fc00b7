"""Kit devices for the netlist generators

Hdl21 calls of the kit's subcircuits, with every size built from hdl21.prefix
values so that the written netlist reads w='200u' and never a bare number,
which the kit's subcircuits would take as metres.
"""

import math
import re
from decimal import Decimal

import hdl21 as h
from hdl21.prefix import MICRO, Prefixed
from hdl21.primitives import MosFamily, MosType, MosVth
from ihp_hdl21.pdk_data import IhpCapParams, IhpMosHvParams, IhpResParams
from ihp_hdl21.primitives.prim_dicts import caps, ress, xtors

from .tech import KitError, kit

NMOS_HV = xtors[("HV_NMOS", MosType.NMOS, MosVth.STD, MosFamily.IO)]
RPPD = ress["rppd"]
CMIM = caps["cap_cmim"]


def micro(value):
    """A length in um as an SI-prefixed Hdl21 value."""
    return Prefixed(number=Decimal(str(value)), prefix=MICRO)


def nmos_hv(width, length, fingers):
    """sg13_hv_nmos of a total width and a length in um."""
    return NMOS_HV(IhpMosHvParams(w=micro(width), l=micro(length), ng=fingers))


def rppd(width, length):
    """Straight rppd resistor of a width and length in um."""
    return RPPD(IhpResParams(w=micro(width), l=micro(length)))


def cmim(width, length):
    """cap_cmim of a plate width and length in um; its first node is the top plate."""
    return CMIM(IhpCapParams(w=micro(width), l=micro(length)))


def rppd_length(resistance, width):
    """Body length in um of a straight rppd of a value in Ohm, from the kit's typical values.

    The kit's model takes the sheet resistance over an effective width
    w + lwd + xw and adds one head resistance rz / w at each end.
    """
    rules = kit().rules
    sheet = float(rules["rppdG2_rspec"])
    head = float(rules["rppd_rzspec"]) / (float(width) * 1e-6)
    widening = float(kit().rule("rppdG2_lwd")) + rppd_card_widening()
    body = resistance - 2 * head
    if body <= 0:
        raise ValueError(f"{resistance} Ohm is below the two heads of a {width} um rppd")
    length = body * (float(width) + widening) / sheet
    # Round up to 10 nm, the PCell's length grid
    return Decimal(math.ceil(length * 100 - 1e-9)) / 100


def rppd_card_widening():
    """xw of the kit's res_rppd model card in um, which r3_cmc adds to the subcircuit's weff."""
    library = kit().ngspice / "models" / "resistors_mod.lib"
    text = library.read_text()
    start = text.lower().find(".model res_rppd")
    match = re.search(r"^\+\s*xw\s*=\s*([0-9.eE+-]+)", text[start:], re.M) if start >= 0 else None
    if match is None:
        raise KitError(f"no xw on the res_rppd card of {library}")
    return float(match.group(1))


def module(name, ports, signals=()):
    """An empty Hdl21 module with named ports and inner signals."""
    result = h.Module(name=name)
    for port in ports:
        result.add(h.Port(name=port))
    for signal in signals:
        result.add(h.Signal(name=signal))
    return result
