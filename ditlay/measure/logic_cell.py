"""Logic cell truth table, levels and delay

The bench runs one logic cell at one corner and prints:

| Figure | What it is |
| --- | --- |
| truth_errors | input combinations whose output lies on the wrong side of VDD / 2 |
| low_level_V | highest output where it should be low, with LOAD_CURRENT into it |
| high_drop_V | greatest drop below VDD where it should be high, with LOAD_CURRENT out of it |
| tphl_ns, tplh_ns | delay from input A's 50 % point to the output's, falling and rising, into LOAD_CAPACITANCE |
| pull_down_uA, pull_up_uA | current of the output stage with its output at the other rail |

The other input of a two-input cell sits at its non-controlling level during
the delay run: VDD for nand2, 0 V for nor2.
"""

import itertools
import math
import sys
from pathlib import Path

from .. import spice
from . import print_figures, signoff_arguments, signoff_parser
from ..primitives import logic

# DC load on the output: the leakage of a gate line, with a wide margin, in A
LOAD_CURRENT = 1e-6

# Delay load on the output, in F
LOAD_CAPACITANCE = 50e-15

# Input edge and the time each level is held in the delay run, in s
EDGE = 100e-12
HOLD = 10e-9

# Time step of the delay run, in s
STEP = 10e-12


class LogicError(RuntimeError):
    """A run that could not be made or read."""


def sizes():
    """Parameters of every logic cell that the build writes, by cell name."""
    return {params.name: params for params in logic.SIZES}


def inputs(params):
    """Input ports of a cell."""
    return ("A",) if params.function == "inv" else ("A", "B")


def function(params, levels):
    """Output level of a cell for input levels, 1 high and 0 low."""
    if params.function == "inv":
        return 1 - levels[0]
    if params.function == "nand2":
        return 1 - (levels[0] & levels[1])
    return 1 - (levels[0] | levels[1])


def quiet_level(params):
    """Level of input B that lets A through."""
    return 1 if params.function == "nand2" else 0


def combinations(params):
    """Every combination of input levels, A first."""
    return list(itertools.product((0, 1), repeat=len(inputs(params))))


# Decks


def _header(params, header, netlist, vdd):
    pins = " ".join(f"in{pin.lower()}" for pin in inputs(params))
    lines = [
        f"* {params.name} at {vdd} V",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f"vvdd vdd 0 dc {vdd}",
        f"xdut {pins} out vdd 0 {params.name}",
    ]
    return lines


def dc_deck(params, header, netlist, vdd):
    """The output at every input combination, then the output stage's currents."""
    lines = _header(params, header, netlist, vdd)
    lines += [f"v{pin.lower()} in{pin.lower()} 0 dc 0" for pin in inputs(params)]
    lines += ["iload out 0 dc 0", "vforce force 0 dc 0", "rforce out force 1e15", ".control", "set numdgt=10"]

    # Levels, with the load against the expected level
    for levels in combinations(params):
        code = "".join(map(str, levels))
        high = function(params, levels)
        for pin, level in zip(inputs(params), levels):
            lines.append(f"alter v{pin.lower()} dc = {vdd if level else 0}")
        lines += [f"alter iload dc = {LOAD_CURRENT if high else -LOAD_CURRENT}", "op", f"let out{code} = v(out)",
                  f"print out{code}"]

    # Output stage currents with the output held at the other rail
    lines += ["alter iload dc = 0"]
    for name, level, force in (("pull_down", 1, vdd), ("pull_up", 0, 0)):
        pins = [(pin, level if pin == "A" else quiet_level(params)) for pin in inputs(params)]
        for pin, value in pins:
            lines.append(f"alter v{pin.lower()} dc = {vdd if value else 0}")
        lines += [f"alter vforce dc = {force}", "alter rforce = 1e-3",
                  "op", f"let {name} = abs(i(vforce)) * 1e6", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def tran_deck(params, header, netlist, vdd):
    """Input A up and down once, the other input quiet, output into LOAD_CAPACITANCE."""
    lines = _header(params, header, netlist, vdd)
    rise, fall = HOLD, 2 * HOLD
    lines.append(f"va ina 0 pwl(0 0 {rise!r} 0 {rise + EDGE!r} {vdd} {fall!r} {vdd} {fall + EDGE!r} 0)")
    if len(inputs(params)) == 2:
        lines.append(f"vb inb 0 dc {vdd if quiet_level(params) else 0}")
    half = vdd / 2
    lines += [
        f"cload out 0 {LOAD_CAPACITANCE!r}",
        ".control",
        "set numdgt=10",
        f"tran {STEP!r} {3 * HOLD!r}",
        f"meas tran tphl trig v(ina) val={half} rise=1 targ v(out) val={half} fall=1",
        f"meas tran tplh trig v(ina) val={half} fall=1 targ v(out) val={half} rise=1",
        "let tphl_ns = tphl * 1e9",
        "let tplh_ns = tplh * 1e9",
        "print tphl_ns tplh_ns",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


# Figures


def _figure(text, name):
    try:
        return spice.printed(text, name)
    except spice.SpiceError as error:
        raise LogicError(str(error)) from None


def dc_figures(text, params, vdd):
    """Truth errors, worst low level, worst high drop and the output stage's currents of a DC run."""
    errors, low, drop = 0, -math.inf, -math.inf
    for levels in combinations(params):
        code = "".join(map(str, levels))
        value = _figure(text, f"out{code}")
        high = function(params, levels)
        if (value > vdd / 2) != bool(high):
            errors += 1
        if high:
            drop = max(drop, vdd - value)
        else:
            low = max(low, value)
    return {"truth_errors": errors, "low_level_V": low, "high_drop_V": drop,
            "pull_down_uA": _figure(text, "pull_down"), "pull_up_uA": _figure(text, "pull_up")}


def tran_figures(text):
    """Falling and rising delay of a delay run, in ns; a missing or negative delay is an error."""
    result = {}
    for name in ("tphl_ns", "tplh_ns"):
        value = _figure(text, name)
        if value <= 0:
            raise LogicError(f"{name} = {value} is no delay")
        result[name] = value
    return result


def measure(params, header, netlist, vdd, folder):
    """Every figure of one cell at one corner."""
    try:
        dc = spice.run(dc_deck(params, header, netlist, vdd), folder, "dc")
        tran = spice.run(tran_deck(params, header, netlist, vdd), folder, "tran")
    except spice.SpiceError as error:
        raise LogicError(str(error)) from None
    return {**dc_figures(dc, params, vdd), **tran_figures(tran)}


def main(argv=None):
    """python -m ditlay.measure.logic_cell CELL: one corner, from signoff's environment or the options."""
    parser = signoff_parser("python -m ditlay.measure.logic_cell")
    parser.add_argument("cell")
    arguments = signoff_arguments(parser, argv)
    known = sizes()
    if arguments.cell not in known:
        print(f"logic_cell: FAIL: {arguments.cell} is not a logic cell that the build writes", file=sys.stderr)
        return 1
    params = known[arguments.cell]
    print(f"measuring {params.name} at {arguments.vdd} V", flush=True)
    try:
        figures = measure(params, arguments.header, arguments.netlist, arguments.vdd, arguments.folder)
    except LogicError as error:
        print(f"logic_cell: FAIL: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
