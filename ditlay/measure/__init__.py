"""Own measurements of ditlay's cells"""

import argparse
import os

# Supply of a run outside signoff, in V
VDD = 3.3


def signoff_parser(program):
    """A command-line parser whose header, netlist, run folder and VDD default to signoff's environment."""
    result = argparse.ArgumentParser(prog=program)
    result.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    result.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    result.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    result.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", VDD)))
    return result


def print_figures(figures):
    """Each figure as 'name = value', the form that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def signoff_arguments(command_parser, argv):
    """The arguments of a command; it stops when header, netlist or run folder is missing."""
    arguments = command_parser.parse_args(argv)
    for name in ("header", "netlist", "folder"):
        if not getattr(arguments, name):
            command_parser.error(f"no {name}: give --{name} or run under signoff")
    return arguments
