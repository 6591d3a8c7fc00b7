"""Worst insertion loss and least P1dB over the corners"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .values import VALUES, ValuesError, read_values

LIMITS = Path("signoff/trcal_switch.limits.toml")

# Rows summarised, and the bound of each that its worst corner is held to:
# the greatest value is the worst against a max, the least against a min
ROWS = (("il_ant_rx", "max"), ("il_tx_ant", "max"), ("p1db_tx_ant", "min"))

WORDS = {"max": "worst", "min": "least"}


class SummaryError(ValuesError):
    """Limits or values that the summary cannot read."""


@dataclass(frozen=True)
class Limit:
    """The bound of one row in the limits file."""

    bound: str  # "max" or "min"
    value: float
    unit: str


@dataclass(frozen=True)
class Verdict:
    """A row's worst value over the corners against its limit."""

    row: str
    corner: str
    value: float
    netlist: str
    limit: Limit

    @property
    def met(self):
        if self.limit.bound == "max":
            return self.value <= self.limit.value
        return self.value >= self.limit.value

    def words(self):
        return (f"{self.row}: {WORDS[self.limit.bound]} {self.value:.6g} {self.limit.unit} at {self.corner} "
                f"({self.netlist}), {self.limit.bound} {self.limit.value:g} {self.limit.unit}: "
                f"{'met' if self.met else 'NOT MET'}")


def read_limits(path, rows=ROWS):
    """The corner names of a limits file, in its order, and {row: Limit} of the rows summarised."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"no limits file: {path}")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise SummaryError(f"{path} is no TOML: {error}") from None

    corners = []
    for entry in data.get("corner", []):
        name = entry.get("name") if isinstance(entry, dict) else None
        if not isinstance(name, str) or not name:
            raise SummaryError(f"{path}: a [[corner]] has no name")
        if name in corners:
            raise SummaryError(f"{path}: corner {name} is named twice")
        corners.append(name)
    if not corners:
        raise SummaryError(f"{path} names no [[corner]]")

    specs = {}
    for entry in data.get("spec", []):
        name = entry.get("name") if isinstance(entry, dict) else None
        if name in specs:
            raise SummaryError(f"{path}: spec {name} is named twice")
        specs[name] = entry

    limits = {}
    for row, bound in rows:
        if row not in specs:
            raise SummaryError(f"{path} has no [[spec]] {row}")
        value = specs[row].get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SummaryError(f"{path}: spec {row} has no {bound} figure, it holds {bound} = {value!r}")
        limits[row] = Limit(bound, float(value), str(specs[row].get("unit", "")))
    return corners, limits


def split_key(key):
    """(corner, netlist) of a key of read_values, "CORNER (NETLIST)"."""
    corner, separator, netlist = key.rpartition(" (")
    if not separator or not netlist.endswith(")") or not corner:
        raise SummaryError(f"value key {key!r} is not CORNER (NETLIST)")
    return corner, netlist[:-1]


def summarise(values, corners, limits):
    """Lines of the summary, {row: Verdict} of the rows it could judge, and the failures in words.

    values is read_values' {row: {"CORNER (NETLIST)": value}}; corners the names
    of the limits file and limits its {row: Limit}, in the order to print.
    """
    lines, verdicts, failures = [], {}, []
    for row, limit in limits.items():
        if row not in values:
            failures.append(f"no row {row} in the values")
            lines.append(f"{row}: no row in the values")
            continue

        # Every entry of the row: the listed corners in the limits file's order, then the others in the file's
        found = {}  # corner: {netlist: value}
        extra = 0
        for key, value in values[row].items():
            corner, netlist = split_key(key)
            found.setdefault(corner, {})[netlist] = value
        for corner in corners:
            for netlist, value in sorted(found.get(corner, {}).items()):
                lines.append(f"{row} at {corner} ({netlist}): {value:.6g} {limit.unit}")
        for corner in [corner for corner in found if corner not in corners]:
            for netlist, value in sorted(found[corner].items()):
                extra += 1
                lines.append(f"{row} at {corner} ({netlist}): {value:.6g} {limit.unit}: "
                             f"no corner of the limits file, left out of the {WORDS[limit.bound]}")

        netlists = sorted({netlist for held in found.values() for netlist in held})
        lines.append(f"{row}: values of the {' and '.join(netlists)} netlist{'s' if len(netlists) > 1 else ''}"
                     + (f", and {extra} entr{'ies' if extra > 1 else 'y'} of no listed corner" if extra else ""))

        missing = [corner for corner in corners if corner not in found]
        doubled = [corner for corner in corners if len(found.get(corner, {})) > 1]
        for corner in missing:
            failures.append(f"{row} holds no value at corner {corner}")
        for corner in doubled:
            failures.append(f"{row} holds corner {corner} from two netlists, {' and '.join(sorted(found[corner]))}")
        if missing or doubled:
            lines.append(f"{row}: no {WORDS[limit.bound]} value: "
                         + "; ".join([f"corner {corner} missing" for corner in missing]
                                     + [f"corner {corner} from two netlists" for corner in doubled]))
            continue

        # The first corner of the list wins a tie, whatever the order of the file
        pick = max if limit.bound == "max" else min
        corner = pick(corners, key=lambda name: next(iter(found[name].values())))
        (netlist, value), = found[corner].items()
        verdict = Verdict(row, corner, value, netlist, limit)
        verdicts[row] = verdict
        lines.append(verdict.words())
        if not verdict.met:
            failures.append(f"{row} {WORDS[limit.bound]} {value:.6g} {limit.unit} at {corner}, "
                            f"{'over its max' if limit.bound == 'max' else 'under its min'} "
                            f"{limit.value:g} {limit.unit}")
    return lines, verdicts, failures


def main(argv=None):
    """python -m ditlay.measure.corner_summary [VALUES] [--limits LIMITS]: exits 1 unless every row is met."""
    parser = argparse.ArgumentParser(prog="python -m ditlay.measure.corner_summary",
                                     description="Worst insertion loss and least P1dB over the corners")
    parser.add_argument("values", nargs="?", type=Path, default=VALUES,
                        help=f"values.csv of a sign-off run (default {VALUES})")
    parser.add_argument("--limits", type=Path, default=LIMITS,
                        help=f"limits file that names the corners and the rows' limits (default {LIMITS})")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        corners, limits = read_limits(arguments.limits)
        values = read_values(arguments.values)
        lines, verdicts, failures = summarise(values, corners, limits)
    except ValuesError as error:
        print(f"corner summary: FAIL: {error}")
        return 1
    print(f"corners of {arguments.limits}: {', '.join(corners)}")
    print(f"values of {arguments.values}")
    print("\n".join(lines))
    if failures:
        print(f"corner summary: FAIL: {'; '.join(failures)}")
        return 1
    print("corner summary: PASS: " + "; ".join(
        f"{verdict.row} {WORDS[verdict.limit.bound]} {verdict.value:.6g} {verdict.limit.unit} at {verdict.corner} "
        f"({verdict.netlist}), {verdict.limit.bound} {verdict.limit.value:g} {verdict.limit.unit}"
        for verdict in verdicts.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
