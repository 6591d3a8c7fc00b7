"""Ladder linearity"""

import math
import re
import sys
from pathlib import Path

from .. import checks, spice
from . import print_figures, signoff_arguments, signoff_parser

# Voltage on T0, in V; TN is held at 0 V
TOP = 1.0

# A tap voltage as the deck prints it
TAP_LINE = re.compile(r"^\s*tap(\d+)\s*=\s*(.*?)\s*$")


class LinearityError(RuntimeError):
    """A measurement that could not be made or read."""


# Netlist and deck


def ladder_units(netlist, cell):
    """Units in series of a ladder subcircuit whose ports must read T0 .. TN VSS in this order."""
    try:
        circuits = checks.read_spice(netlist)
    except checks.CheckError as error:
        raise LinearityError(str(error)) from None
    if cell not in circuits:
        raise LinearityError(f"{netlist}: no subcircuit {cell}")
    ports = circuits[cell].ports
    units = len(ports) - 2
    expected = [f"T{index}" for index in range(units + 1)] + ["VSS"]
    if units < 2 or ports != expected:
        raise LinearityError(f"{cell} has ports {' '.join(ports)}, not T0 .. TN VSS with N of 2 or more")
    return units


def deck(header, netlist, cell, units):
    """T0 at TOP, TN and VSS at 0 V, and every tap voltage after .op."""
    taps = [f"t{index}" for index in range(units + 1)]
    lines = [
        f"* Linearity of {cell}, T0 at {TOP} V and T{units} at 0 V",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f"vfirst {taps[0]} 0 dc {TOP}",
        f"vlast {taps[-1]} 0 dc 0",
        f"xdut {' '.join(taps)} 0 {cell}",
        ".control",
        "set numdgt=10",
        "op",
    ]
    for index, tap in enumerate(taps):
        lines += [f"let tap{index} = v({tap})", f"print tap{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


# Figures


def tap_voltages(text, units):
    """Voltages of T0 .. TN as the deck printed them; a missing, repeated or garbled tap is an error."""
    found = {}
    for line in text.splitlines():
        match = TAP_LINE.match(line)
        if match is None:
            continue
        index, value = int(match.group(1)), match.group(2)
        if index in found:
            raise LinearityError(f"tap{index} is printed twice")
        try:
            voltage = float(value)
        except ValueError:
            raise LinearityError(f"tap{index} = {value}, which is no number") from None
        if not math.isfinite(voltage):
            raise LinearityError(f"tap{index} = {value}, which is no voltage")
        found[index] = voltage
    missing = [f"tap{index}" for index in range(units + 1) if index not in found]
    if missing:
        raise LinearityError(f"the run printed no {', '.join(missing)}")
    extra = [f"tap{index}" for index in sorted(found) if index > units]
    if extra:
        raise LinearityError(f"the run printed {', '.join(extra)}, beyond the {units + 1} taps of the ladder")
    return [found[index] for index in range(units + 1)]


def step(voltages):
    """One LSB in V, from T0 down to TN in N equal steps."""
    if len(voltages) < 3:
        raise LinearityError(f"{len(voltages)} taps are no ladder: it needs at least 3")
    if not all(math.isfinite(voltage) for voltage in voltages):
        raise LinearityError(f"tap voltages {voltages} are not all finite")
    span = voltages[0] - voltages[-1]
    if not span > 0:
        raise LinearityError(f"T0 at {voltages[0]} V does not lie above TN at {voltages[-1]} V")
    return span / (len(voltages) - 1)


def inl(voltages):
    """Worst |V(Ti) - ideal_i| in LSB, on the line through the end taps.

    With T0 at 1 V and TN at 0 V the ideal tap i lies at (N - i) / N V.
    """
    lsb = step(voltages)
    return max(abs(voltage - (voltages[0] - index * lsb)) / lsb for index, voltage in enumerate(voltages))


def dnl(voltages):
    """Worst |V(Ti-1) - V(Ti) - 1 LSB| over the N steps, in LSB."""
    lsb = step(voltages)
    return max(abs((higher - lower) / lsb - 1) for higher, lower in zip(voltages, voltages[1:]))


def measure(cell, header, netlist, folder):
    """inl_lsb, dnl_lsb and the number of taps read, at one corner."""
    units = ladder_units(netlist, cell)
    try:
        text = spice.run(deck(header, netlist, cell, units), folder, "ladder")
    except spice.SpiceError as error:
        raise LinearityError(str(error)) from None
    voltages = tap_voltages(text, units)
    return {"inl_lsb": inl(voltages), "dnl_lsb": dnl(voltages), "taps": len(voltages)}


def main(argv=None):
    """python -m ditlay.measure.ladder_inl CELL: one corner, from signoff's environment or the options."""
    parser = signoff_parser("python -m ditlay.measure.ladder_inl")
    parser.add_argument("cell")
    arguments = signoff_arguments(parser, argv)
    print(f"measuring {arguments.cell} (netlist {arguments.netlist})", flush=True)
    try:
        figures = measure(arguments.cell, arguments.header, arguments.netlist, arguments.folder)
    except LinearityError as error:
        print(f"ladder_inl: FAIL: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
