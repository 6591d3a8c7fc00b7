"""Decoder modes, levels and delays

The bench loads every output of the decoder with the gate line it drives in
the switch, GATE_CELLS cells each of GATE_RG in series with GATE_CAPACITANCE,
and prints:

| Figure | What it is |
| --- | --- |
| truth_errors | outputs on the wrong side of VDD / 2, over the four modes |
| low_level_V | highest output that should be low |
| high_drop_V | greatest drop below VDD of an output that should be high |
| open_input_errors | outputs off Idle with both inputs driven from VDD through OPEN_SOURCE |
| open_input_V | the higher input voltage in that run |
| delay_worst_ns | slowest output, from the 50 % point of the input that changes to the output's |
| delays | count of output changes measured, over the eight one-bit mode changes |

The delay run steps through the modes 00 01 11 10 00 10 11 01 00, so that
each bit rises and falls in both states of the other.
"""

import math
import sys
from pathlib import Path

from .. import design, spice
from . import print_figures, signoff_arguments, signoff_parser
from ..blocks import decoder

# Gate line of each output: the design point's stack of series cells, each its
# Rg in series with its gate when on
POINT = design.read()
GATE_CELLS = POINT.stack
GATE_RG = float(POINT.series.rg)

# The 700 um series cell's gate when on, as the cell simulated for design
# review M4. The sizing study's Rg table gives 1572 to 1574 fF at ss_hot, a
# little less, so the load errs on the heavy side.
GATE_CAPACITANCE = 1.64e-12

# Source resistance of an open input, in Ohm
OPEN_SOURCE = 1e9

# Modes of the delay run, the time each is held and the input edge, in s
SEQUENCE = ((0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (1, 0), (1, 1), (0, 1), (0, 0))
HOLD = 100e-9
EDGE = 100e-12
STEP = 20e-12


class DecoderError(RuntimeError):
    """A run that could not be made or read."""


def _lines(header, netlist, vdd):
    """Corner, decoder, inputs and the gate line on every output."""
    nodes = " ".join(port.lower() for port in decoder.PORTS[:-2])
    lines = [
        "* Decoder modes, levels and delays",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f"vvdd vdd 0 dc {vdd}",
        f"xdut {nodes} vdd 0 {decoder.NAME}",
    ]
    for output in decoder.OUTPUTS:
        node = output.lower()
        for cell in range(1, GATE_CELLS + 1):
            lines += [f"rg{node}{cell} {node} g{node}{cell} {GATE_RG!r}",
                      f"cg{node}{cell} g{node}{cell} 0 {GATE_CAPACITANCE!r}"]
    return lines


def dc_deck(header, netlist, vdd):
    """Every output in each mode, then both inputs open."""
    lines = _lines(header, netlist, vdd)
    for port in decoder.INPUTS:
        node = port.lower()
        lines += [f"v{node} {node}source 0 dc 0", f"r{node} {node}source {node} 1e-3"]
    lines += [".control", "set numdgt=10"]
    for (b1, b0) in decoder.MODES:
        lines += [f"alter vb1 dc = {vdd if b1 else 0}", f"alter vb0 dc = {vdd if b0 else 0}", "op"]
        for output in decoder.OUTPUTS:
            lines += [f"let {output.lower()}_{b1}{b0} = v({output.lower()})", f"print {output.lower()}_{b1}{b0}"]
    lines += [f"alter vb1 dc = {vdd}", f"alter vb0 dc = {vdd}", f"alter rb1 = {OPEN_SOURCE!r}",
              f"alter rb0 = {OPEN_SOURCE!r}", "op", "let open_b1 = v(b1)", "let open_b0 = v(b0)",
              "print open_b1 open_b0"]
    for output in decoder.OUTPUTS:
        lines += [f"let {output.lower()}_open = v({output.lower()})", f"print {output.lower()}_open"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def changes():
    """(index, bit, output) of every output change of the delay run, after mode index."""
    result = []
    for index, (before, after) in enumerate(zip(SEQUENCE, SEQUENCE[1:])):
        bits = [name for name, old, new in zip(decoder.INPUTS, before, after) if old != new]
        if len(bits) != 1:
            raise DecoderError(f"the delay run changes {bits} between {before} and {after}, not one bit")
        old, new = decoder.expected(*before), decoder.expected(*after)
        for output in decoder.OUTPUTS:
            if old[output] != new[output]:
                result.append((index, bits[0], output))
    return result


def _wave(levels, vdd):
    """A PWL source through the modes of SEQUENCE for one bit."""
    points = [f"0 {vdd if levels[0] else 0}"]
    for index, (old, new) in enumerate(zip(levels, levels[1:])):
        start = (index + 1) * HOLD
        points += [f"{start!r} {vdd if old else 0}", f"{start + EDGE!r} {vdd if new else 0}"]
    return "pwl(" + " ".join(points) + ")"


def tran_deck(header, netlist, vdd):
    """The modes of SEQUENCE in turn, with a delay measure for every output that changes."""
    lines = _lines(header, netlist, vdd)
    for position, port in enumerate(decoder.INPUTS):
        lines.append(f"v{port.lower()} {port.lower()} 0 {_wave([mode[position] for mode in SEQUENCE], vdd)}")
    half = vdd / 2
    lines += [".control", "set numdgt=10", f"tran {STEP!r} {len(SEQUENCE) * HOLD!r}"]
    for index, bit, output in changes():
        start = (index + 1) * HOLD - EDGE
        name = f"delay_{index}_{output.lower()}"
        lines += [f"meas tran {name} trig v({bit.lower()}) val={half} cross=1 td={start!r} "
                  f"targ v({output.lower()}) val={half} cross=1 td={start!r}",
                  f"let {name}_ns = {name} * 1e9", f"print {name}_ns"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


# Figures


def _figure(text, name):
    try:
        return spice.printed(text, name)
    except spice.SpiceError as error:
        raise DecoderError(str(error)) from None


def dc_figures(text, vdd):
    """Truth errors, levels and the open-input run of a DC run."""
    errors, low, drop = 0, -math.inf, -math.inf
    for (b1, b0) in decoder.MODES:
        for output, high in decoder.expected(b1, b0).items():
            value = _figure(text, f"{output.lower()}_{b1}{b0}")
            if (value > vdd / 2) != bool(high):
                errors += 1
            if high:
                drop = max(drop, vdd - value)
            else:
                low = max(low, value)
    idle = decoder.expected(0, 0)
    open_errors = sum(1 for output, high in idle.items()
                      if (_figure(text, f"{output.lower()}_open") > vdd / 2) != bool(high))
    open_input = max(_figure(text, "open_b1"), _figure(text, "open_b0"))
    return {"truth_errors": errors, "low_level_V": low, "high_drop_V": drop,
            "open_input_errors": open_errors, "open_input_V": open_input}


def tran_figures(text):
    """Worst delay and the count of delays of a delay run; a missing or negative delay is an error."""
    delays = []
    for index, _, output in changes():
        value = _figure(text, f"delay_{index}_{output.lower()}_ns")
        if value <= 0:
            raise DecoderError(f"delay_{index}_{output.lower()}_ns = {value} is no delay")
        delays.append(value)
    if not delays:
        raise DecoderError("the delay run measured no output change")
    return {"delay_worst_ns": max(delays), "delays": len(delays)}


def measure(header, netlist, vdd, folder):
    """Every figure of the decoder at one corner."""
    try:
        dc = spice.run(dc_deck(header, netlist, vdd), folder, "dc")
        tran = spice.run(tran_deck(header, netlist, vdd), folder, "tran", timeout=1200)
    except spice.SpiceError as error:
        raise DecoderError(str(error)) from None
    return {**dc_figures(dc, vdd), **tran_figures(tran)}


def main(argv=None):
    """python -m ditlay.measure.decoder_bench: one corner, from signoff's environment or the options."""
    parser = signoff_parser("python -m ditlay.measure.decoder_bench")
    arguments = signoff_arguments(parser, argv)
    print(f"measuring {decoder.NAME} at {arguments.vdd} V", flush=True)
    try:
        figures = measure(arguments.header, arguments.netlist, arguments.vdd, arguments.folder)
    except DecoderError as error:
        print(f"decoder_bench: FAIL: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
