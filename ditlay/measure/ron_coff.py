"""Ron and Coff of a switch cell or arm

The bench biases the cell as the switch does, with both channel ends at 0 V
DC, VDD at its port and the well table attached. It measures:

| Figure | State | Method |
| --- | --- | --- |
| ron_ohm | gate at VDD | DC step of +-5 mV from terminal to terminal |
| ron_ac_ohm | gate at VDD | 1 / Re(Y11) at 1 kHz, the second analysis |
| coff_ds_fF | gate at 0 V | -Im(Y21) / w at 2.45 GHz, second end held at 0 V |
| coff_ds_nodal_fF | gate at 0 V | the same from node voltages over two loads, the second analysis |
| coff_dg_fF | gate at 0 V | Im(Y11 + Y21) / w, first end to ground |
| ron_coff_fs | | ron_ohm times coff_ds_fF |

Given the cell's Hdl21 netlist too, it measures that as well and prints its
figures as schematic_NAME, and the ratios of Ron, Coff from D to S and their
product after extraction over the schematic's.

It also counts the wells whose n-well lies within 0.1 V of VDD and whose
body lies within 0.1 V of 0 V after .op, in each state. A run whose two
analyses of one figure disagree by more than AGREE_WITHIN fails.
"""

import math
import sys
from pathlib import Path

from .. import spice, wells
from . import print_figures, signoff_arguments, signoff_parser

# Frequency of the off capacitance, in Hz
FREQUENCY = 2.45e9

# Half of the DC step across the on cell, in V
STEP = 0.005

# Frequency of the second Ron analysis, in Hz
LOW_FREQUENCY = 1e3

# Loads on the second end in the nodal Coff analysis, in Ohm. The first run
# holds the second end through LOAD_SHORT, small enough to leave no voltage there.
LOADS = (50.0, 1000.0)
LOAD_SHORT = 1e-6

# Greatest relative difference between the two analyses of one figure
AGREE_WITHIN = 0.02


class MeasureError(RuntimeError):
    """A measurement that could not be made or whose two analyses disagree."""


# Decks


def _cell_lines(header, netlist, table, form, cell, vdd, gate_volts):
    """Corner, cell, bias sources and well table."""
    return [
        f"* Ron and Coff of {cell}, gate at {gate_volts} V",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f"vvdd vdd 0 dc {vdd}",
        f"vgate g 0 dc {gate_volts}",
        "vfirst first 0 dc 0 ac 1",
        "vsecond second load 0",
        f"rload load 0 {LOAD_SHORT}",
        f"{wells.DUT} first second g vdd 0 {cell}",
        f".lib {Path(table).resolve()} {form}",
    ]


def well_lines(nets):
    """Body and n-well voltage of every well after .op."""
    lines = ["op"]
    for index, (body, nwell, _, _) in enumerate(nets, 1):
        lines += [f"let body{index} = v({body})", f"let nwell{index} = v({nwell})", f"print body{index} nwell{index}"]
    return lines


def on_deck(header, netlist, table, form, cell, vdd):
    """The on cell: wells, the DC step and the low-frequency admittance."""
    nets = wells.read_table(table, form)
    lines = _cell_lines(header, netlist, table, form, cell, vdd, vdd)
    lines += [".control", "set numdgt=10"] + well_lines(nets)
    lines += [
        f"dc vfirst {-STEP} {STEP} {STEP}",
        f"let ron_ohm = {2 * STEP} / (i(vfirst)[0] - i(vfirst)[2])",
        "print ron_ohm",
        f"ac lin 1 {LOW_FREQUENCY} {LOW_FREQUENCY}",
        "let y_low_real = real(-i(vfirst))",
        "print y_low_real",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def off_deck(header, netlist, table, form, cell, vdd):
    """The off cell: wells, Y11 and Y21 at FREQUENCY, then the second end's voltage over each load."""
    nets = wells.read_table(table, form)
    lines = _cell_lines(header, netlist, table, form, cell, vdd, 0)
    lines += [".control", "set numdgt=10"] + well_lines(nets)
    lines += [
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
        "let y11_real = real(-i(vfirst))",
        "let y11_imag = imag(-i(vfirst))",
        "let y21_real = real(-i(vsecond))",
        "let y21_imag = imag(-i(vsecond))",
        "print y11_real y11_imag y21_real y21_imag",
    ]
    for index, load in enumerate(LOADS, 1):
        lines += [
            f"alter rload = {load}",
            f"ac lin 1 {FREQUENCY} {FREQUENCY}",
            f"let h{index}_real = real(v(second) / v(first))",
            f"let h{index}_imag = imag(v(second) / v(first))",
            f"print h{index}_real h{index}_imag",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines)


# Figures


def _figure(text, name):
    try:
        return spice.printed(text, name)
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None


def attached(text, nets, vdd):
    """Wells of a run whose n-well lies within 0.1 V of VDD and whose body within 0.1 V of 0 V."""
    measured = [{"body_volts": _figure(text, f"body{index}"), "well_volts": _figure(text, f"nwell{index}")}
                for index in range(1, len(nets) + 1)]
    return wells.count_attached(measured, vdd)


def through_admittance(loads, ratios):
    """Y21 of a two-port from the second port's voltage ratio over two loads in Ohm.

    With the first port driven by a source and the second loaded by Y_L,
    V2 / V1 = -Y21 / (Y22 + Y_L), so two loads give
    Y21 = -(Y_L1 - Y_L2) / (1 / H1 - 1 / H2).
    """
    (first_load, second_load), (first, second) = loads, ratios
    if first_load == second_load:
        raise MeasureError("the nodal analysis needs two different loads")
    if first == 0 or second == 0:
        raise MeasureError("a load ratio of zero leaves no through admittance")
    difference = 1 / first - 1 / second
    if difference == 0:
        raise MeasureError("both loads gave the same ratio")
    return -(1 / first_load - 1 / second_load) / difference


def disagreement(first, second):
    """Relative difference of two analyses of one figure, against the first."""
    if not (math.isfinite(first) and math.isfinite(second)) or first == 0:
        raise MeasureError(f"no finite figures to compare: {first!r} and {second!r}")
    return abs(second - first) / abs(first)


def on_figures(text, nets, vdd):
    """Ron by the DC step and by the low-frequency admittance, and the wells of the on run."""
    ron = _figure(text, "ron_ohm")
    conductance = _figure(text, "y_low_real")
    if not (math.isfinite(ron) and ron > 0):
        raise MeasureError(f"ron_ohm = {ron} is no resistance")
    if not (math.isfinite(conductance) and conductance > 0):
        raise MeasureError(f"y_low_real = {conductance} is no conductance")
    return {"ron_ohm": ron, "ron_ac_ohm": 1 / conductance, "wells_attached_on": attached(text, nets, vdd)}


def off_figures(text, nets, vdd):
    """Coff from D to S by both analyses, from D to ground, and the wells of the off run."""
    omega = 2 * math.pi * FREQUENCY
    y11 = complex(_figure(text, "y11_real"), _figure(text, "y11_imag"))
    y21 = complex(_figure(text, "y21_real"), _figure(text, "y21_imag"))
    ratios = [complex(_figure(text, f"h{index}_real"), _figure(text, f"h{index}_imag"))
              for index in range(1, len(LOADS) + 1)]
    nodal = through_admittance(LOADS, ratios)
    figures = {
        "coff_ds_fF": -y21.imag / omega * 1e15,
        "coff_ds_nodal_fF": -nodal.imag / omega * 1e15,
        "coff_dg_fF": (y11 + y21).imag / omega * 1e15,
        "wells_attached_off": attached(text, nets, vdd),
    }
    if not figures["coff_ds_fF"] > 0:
        raise MeasureError(f"coff_ds_fF = {figures['coff_ds_fF']} is no capacitance")
    return figures


def check_agreement(figures):
    """Refuse a run whose two analyses of Ron or of Coff disagree by more than AGREE_WITHIN."""
    for first, second in (("ron_ohm", "ron_ac_ohm"), ("coff_ds_fF", "coff_ds_nodal_fF")):
        difference = disagreement(figures[first], figures[second])
        if difference > AGREE_WITHIN:
            raise MeasureError(f"{first} = {figures[first]:.6g} and {second} = {figures[second]:.6g} "
                               f"differ by {difference:.1%}, more than {AGREE_WITHIN:.0%}")


def measure(cell, header, netlist, table, form, vdd, folder):
    """Every figure of one cell at one corner."""
    nets = wells.read_table(table, form)
    try:
        on = spice.run(on_deck(header, netlist, table, form, cell, vdd), folder, "on")
        off = spice.run(off_deck(header, netlist, table, form, cell, vdd), folder, "off")
    except spice.SpiceError as error:
        raise MeasureError(str(error)) from None
    figures = {**on_figures(on, nets, vdd), **off_figures(off, nets, vdd)}
    figures["ron_coff_fs"] = figures["ron_ohm"] * figures["coff_ds_fF"]
    figures["wells"] = len(nets)
    check_agreement(figures)
    return figures


def ratios(extracted, schematic):
    """Ron, Coff from D to S and their product after extraction, each over the schematic's."""
    result = {}
    for name, figure in (("ron_ratio", "ron_ohm"), ("coff_ratio", "coff_ds_fF"), ("ron_coff_ratio", "ron_coff_fs")):
        ours, reference = extracted[figure], schematic[figure]
        if not (math.isfinite(ours) and math.isfinite(reference) and reference > 0):
            raise MeasureError(f"no ratio of {figure}: {ours!r} over {reference!r}")
        result[name] = ours / reference
    return result


def main(argv=None):
    """python -m ditlay.measure.ron_coff CELL: one corner, from signoff's environment or the options."""
    parser = signoff_parser("python -m ditlay.measure.ron_coff")
    parser.add_argument("cell")
    parser.add_argument("--form", choices=wells.FORMS, default="flat")
    parser.add_argument("--table", help="default build/wells/CELL.spice")
    parser.add_argument("--schematic", help="the cell's Hdl21 netlist, measured too for the ratios")
    arguments = signoff_arguments(parser, argv)
    table = arguments.table or f"build/wells/{arguments.cell}.spice"
    print(f"measuring {arguments.cell} ({arguments.form} netlist {arguments.netlist})", flush=True)
    try:
        figures = measure(arguments.cell, arguments.header, arguments.netlist, table, arguments.form,
                          arguments.vdd, arguments.folder)
        if arguments.schematic:
            print(f"measuring {arguments.cell} (hier netlist {arguments.schematic})", flush=True)
            schematic = measure(arguments.cell, arguments.header, arguments.schematic, table, "hier",
                                arguments.vdd, Path(arguments.folder) / "schematic")
            figures.update({f"schematic_{name}": value for name, value in schematic.items()})
            figures.update(ratios(figures, schematic))
    except (MeasureError, wells.WellError) as error:
        print(f"ron_coff: FAIL: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
