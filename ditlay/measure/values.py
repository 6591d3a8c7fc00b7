"""Values of a sign-off run

signoff leaves every row's value at every corner in spec/values.csv, beside
report.json, which keeps only each row's worst value. The own checks of the
switch read the corners from there.
"""

import csv
import math
from pathlib import Path

VALUES = Path("build/signoff/trcal_switch/spec/values.csv")


class ValuesError(RuntimeError):
    """Values that a check cannot read."""


def read_values(path):
    """{row: {corner: value}} of a values.csv; a missing file or a garbled value is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"no values file: {path}")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValuesError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValuesError(f"{path}: {record['row']} at {record['where']} = {record['value']!r} "
                                  f"is no number") from None
            if not math.isfinite(value):
                raise ValuesError(f"{path}: {record['row']} at {record['where']} = {value} is no figure")

            # signoff writes a row's worst corner twice; a corner of two values is an error
            corner = f"{record['where']} ({record.get('netlist') or 'netlist not named'})"
            known = rows.setdefault(record["row"], {})
            if corner in known and known[corner] != value:
                raise ValuesError(f"{path}: {record['row']} at {corner} is both {known[corner]} and {value}")
            known[corner] = value
    return rows
