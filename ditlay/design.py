"""Design point of the switch

Reads design/trcal_switch.toml, which the sizing study writes and the
switch's generators read, and refuses a missing or garbled entry.
"""

import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from .primitives import resistor_array, switch_cell

# The committed design point
PATH = Path(__file__).resolve().parents[1] / "design" / "trcal_switch.toml"

# Each table of the file with its keys and their types
SCHEMA = {
    "series": {"finger_width": (int, float), "fingers": (int,)},
    "cal_series": {"finger_width": (int, float), "fingers": (int,)},
    "shunt": {"finger_width": (int, float), "fingers": (int,)},
    "bias": {"rg": (int, float), "rb": (int, float), "rnw": (int, float)},
    "cal": {"dc_block_pf": (int, float), "attenuator_db": (int, float)},
    "bleed": {"width": (int, float), "length": (int, float), "units": (int,)},
}


class DesignError(ValueError):
    """A design point that is missing, garbled or that a generator refuses."""


@dataclass(frozen=True)
class DesignPoint:
    """Every size of the switch."""

    stack: int
    series: switch_cell.SwitchCellParams
    cal_series: switch_cell.SwitchCellParams
    shunt: switch_cell.SwitchCellParams
    dc_block_pf: Decimal
    attenuator_db: Decimal
    bleed: resistor_array.ResistorArrayParams


def _number(table, name, kinds, where):
    if name not in table:
        raise DesignError(f"{where} has no {name}")
    value = table[name]
    if isinstance(value, bool) or not isinstance(value, kinds):
        raise DesignError(f"{where}.{name} = {value!r} is not a {' or '.join(kind.__name__ for kind in kinds)}")
    if value <= 0:
        raise DesignError(f"{where}.{name} = {value!r} is not positive")
    return value


def read(path=PATH):
    """The design point of a file; a missing file, table or value, or a refused size, is an error."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design point missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    unknown = set(data) - set(SCHEMA) - {"stack"}
    if unknown:
        raise DesignError(f"{path}: unknown entries {sorted(unknown)}")
    stack = _number(data, "stack", (int,), path.name)
    values = {}
    for table, keys in SCHEMA.items():
        if not isinstance(data.get(table), dict):
            raise DesignError(f"{path.name} has no table [{table}]")
        extra = set(data[table]) - set(keys)
        if extra:
            raise DesignError(f"[{table}] has unknown keys {sorted(extra)}")
        values[table] = {key: _number(data[table], key, kinds, table) for key, kinds in keys.items()}
    try:
        bias = values["bias"]
        cells = {name: switch_cell.SwitchCellParams(
            str(values[name]["finger_width"]), values[name]["fingers"], rg=bias["rg"], rb=bias["rb"], rnw=bias["rnw"])
            for name in ("series", "cal_series", "shunt")}
        bleed = resistor_array.ResistorArrayParams(str(values["bleed"]["width"]), str(values["bleed"]["length"]),
                                                   values["bleed"]["units"], "series")
    except ValueError as error:
        raise DesignError(f"{path.name}: {error}") from None
    return DesignPoint(stack=stack, dc_block_pf=Decimal(str(values["cal"]["dc_block_pf"])),
                       attenuator_db=Decimal(str(values["cal"]["attenuator_db"])), bleed=bleed, **cells)
