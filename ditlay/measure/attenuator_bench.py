"""Attenuator S-parameters

An ngspice .sp run of the pad alone between two ports of the pad's impedance,
at one frequency, compared with the pi-pad formula. A matched pad has the
formula's loss and no reflection at either port.

| Figure | What it is |
| --- | --- |
| loss_db | -20 log10 abs(S21), IN to OUT |
| return_loss_in_db | -20 log10 abs(S11), at IN |
| return_loss_out_db | -20 log10 abs(S22), at OUT |
| return_loss_db | the lesser of the two return losses |
"""

import sys
from pathlib import Path

from .. import checks, spice
from ..blocks import attenuator
from . import print_figures, signoff_arguments, signoff_parser

FREQUENCY = 2.45e9

# Limits of the comparison with the formula, in dB. Any arm at twice or half
# its value moves the loss of the 18.5 dB pad by 1.9 dB or more.
LOSS_TOLERANCE_DB = 0.3
LEAST_RETURN_LOSS_DB = 20.0

FIGURES = ("loss_db", "return_loss_in_db", "return_loss_out_db")


class AttenuatorBenchError(RuntimeError):
    """A run that could not be made or read."""


def deck(header, netlist, cell, impedance, frequency=FREQUENCY):
    """The pad as xdut between port 1 on IN and port 2 on OUT, with VSS on node 0."""
    lines = [
        "* Attenuator S-parameters",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f"vin in 0 dc 0 ac 1 portnum 1 z0 {impedance}",
        f"vout out 0 dc 0 ac 0 portnum 2 z0 {impedance}",
        f"xdut in out 0 {cell}",
        ".control",
        "set numdgt=10",
        f"sp lin 1 {frequency!r} {frequency!r}",
        "let loss_db = -db(S_2_1)",
        "let return_loss_in_db = -db(S_1_1)",
        "let return_loss_out_db = -db(S_2_2)",
        "print " + " ".join(FIGURES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def figures(text):
    """Loss and return loss at each port of a run, and the lesser return loss."""
    result = {}
    for name in FIGURES:
        try:
            result[name] = spice.printed(text, name)
        except spice.SpiceError as error:
            raise AttenuatorBenchError(str(error)) from None
    result["return_loss_db"] = min(result["return_loss_in_db"], result["return_loss_out_db"])
    return result


def faults(result, loss_db):
    """Faults of a run's figures against the formula's loss; none for a matched pad of that loss."""
    found = []
    error = result["loss_db"] - float(loss_db)
    if abs(error) > LOSS_TOLERANCE_DB:
        found.append(f"loss {result['loss_db']:.3f} dB is {error:+.3f} dB from the formula's {loss_db} dB, "
                     f"over {LOSS_TOLERANCE_DB} dB")
    if result["return_loss_db"] < LEAST_RETURN_LOSS_DB:
        found.append(f"return loss {result['return_loss_db']:.2f} dB is under {LEAST_RETURN_LOSS_DB} dB")
    return found


def check_ports(netlist, cell):
    """Refuse a netlist whose subcircuit of the pad is missing or has other ports."""
    try:
        circuits = checks.read_spice(netlist)
    except checks.CheckError as error:
        raise AttenuatorBenchError(str(error)) from None
    if cell not in circuits:
        raise AttenuatorBenchError(f"{netlist}: no subcircuit {cell}")
    if tuple(circuits[cell].ports) != attenuator.PORTS:
        raise AttenuatorBenchError(f"{cell} has ports {' '.join(circuits[cell].ports)}, "
                                   f"not {' '.join(attenuator.PORTS)}")


def sizes():
    """Parameters of every attenuator that the build writes, by cell name."""
    return {params.name: params for params in attenuator.SIZES}


def measure(header, netlist, cell, impedance, folder, frequency=FREQUENCY):
    """Figures of one run of the pad's subcircuit at one corner."""
    if not Path(header).is_file():
        raise AttenuatorBenchError(f"no corner header {header}")
    check_ports(netlist, cell)
    try:
        text = spice.run(deck(header, netlist, cell, impedance, frequency), folder, "sp")
    except spice.SpiceError as error:
        raise AttenuatorBenchError(str(error)) from None
    return figures(text)


def main(argv=None):
    """python -m ditlay.measure.attenuator_bench CELL: one corner, from signoff's environment or the options."""
    parser = signoff_parser("python -m ditlay.measure.attenuator_bench")
    parser.add_argument("cell")
    arguments = signoff_arguments(parser, argv)
    known = sizes()
    if arguments.cell not in known:
        print(f"attenuator_bench: FAIL: {arguments.cell} is not an attenuator that the build writes", file=sys.stderr)
        return 1
    params = known[arguments.cell]
    print(f"measuring {params.name} between {params.impedance} Ohm ports at {FREQUENCY / 1e9:g} GHz "
          f"(netlist {arguments.netlist})", flush=True)
    try:
        figures = measure(arguments.header, arguments.netlist, params.name, params.impedance, arguments.folder)
    except AttenuatorBenchError as error:
        print(f"attenuator_bench: FAIL: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
