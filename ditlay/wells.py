"""Well junctions in simulation

The isolated wells are drawn without the kit's isolbox marker, so neither the
Hdl21 netlist nor Magic's extraction holds their junctions. The layout
generator therefore writes a well table (build/wells/CELL.spice) that attaches
the kit's isolbox model to each well's body net and to the metal net of its
n-well ring, the net of Rnw. Magic gives the nBuLay region a node of its own,
named from its coordinates and tied to ground through 1e15 Ohm, and the table
never attaches to that node.

ngspice makes a new floating node for a name it does not know and says
nothing, so the table comes in two naming forms, one for each netlist, and the
proof bench counts the wells that really reach their nets.

The table starts every well at its bias with a .nodeset, because without one
ngspice can stop at a false operating point. The proof bench tells such a
point apart from a detached well.

Every bench instantiates the cell as xdut with VSS on node 0.
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .tech import kit

# Instance name of the cell in every bench
DUT = "xdut"

# Forms of the table, one for each netlist
FORMS = ("hier", "flat")

# Probe current into each body and out of each n-well in the proof bench, in A.
# A detached name sees no Rb or Rnw, so the probe drives it far from its bias.
PROBE_CURRENT = 1e-9

# How close the bias must be for a well to count as attached, in V
ATTACHED_WITHIN = 0.1

# Nominal VDD in V, where the table's .nodeset starts every n-well. ngspice
# releases a .nodeset after the first solution, so a bench at another VDD
# still settles at its own.
VDD = 3.3

# Greatest current at a well's net that the circuit may leave unbalanced, in A.
# A false operating point leaves the whole current of Rb and Rnw there, 104
# and 117 uA in the two false-point tests, and a true one under 1 nA in every
# proof run of the tests.
BALANCED_WITHIN = 1e-6

# Frequency of the capacitance measurement, in Hz
FREQUENCY = 2.45e9


class WellError(RuntimeError):
    """A well table or proof run that cannot be read."""


@dataclass(frozen=True)
class Well:
    """One isolated well: the instance path of its switch cell and its drawn outer size in um."""

    path: tuple
    length: float
    width: float

    def node(self, net, form):
        """Name of one of the well's nets in the bench, in the naming form of one netlist."""
        if form == "hier":
            return ".".join((DUT,) + self.path + (net,))
        if form == "flat":
            return DUT + "." + self.flat_net(net)
        raise WellError(f"unknown naming form {form!r}")

    def flat_net(self, net):
        """Name of one of the well's nets inside the cell's flat extracted netlist."""
        return "_".join(self.path + (net,))


# Table


def table_text(cell_name, wells):
    """The well table of one cell, with one .lib section for each naming form."""
    lines = [
        f"* Well table of {cell_name}, written by ditlay's layout generator",
        f"* One isolbox a well. Instantiate the cell as {DUT} with VSS on node 0,",
        "* then load the section hier with the Hdl21 netlist or flat with the extracted one.",
        "* Each well's .nodeset starts it at its bias, and ngspice lets go of it after the first solution.",
    ]
    for form in FORMS:
        lines.append(f".lib {form}")
        for index, well in enumerate(wells, 1):
            body, nwell = well.node("body", form), well.node("nwell", form)
            lines.append(f"xwell{index} {body} {nwell} 0 isolbox l={well.length:.3f}u w={well.width:.3f}u")

            # Start the well at its bias. Without it ngspice starts the isolbox's
            # reverse-leakage diodes at their critical voltages, 31 to 91 V, and
            # can stop at a false point in the 9.7 V breakdown of the p-well junction.
            lines.append(f".nodeset v({body})=0 v({nwell})={VDD}")
        lines.append(f".endl {form}")
    return "\n".join(lines) + "\n"


def section_path(path, form):
    """The file beside a table that holds one section alone, for a deck that may only .include."""
    path = Path(path)
    return path.with_name(f"{path.stem}.{form}{path.suffix}")


def write_table(cell_name, wells, path):
    """Write a cell's well table, and each of its sections alone beside it.

    signoff refuses a deck with a .lib of its own, so its benches .include
    the section file of their netlist's form.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = table_text(cell_name, wells)
    path.write_text(text)
    for form in FORMS:
        inside = text.split(f".lib {form}\n", 1)[1].split(f".endl {form}\n", 1)[0]
        header = f"* Section {form} of the well table of {cell_name}, for .include\n"
        section_path(path, form).write_text(header + inside)
    return path


_TABLE_LINE = re.compile(r"^xwell\d+\s+(\S+)\s+(\S+)\s+0\s+isolbox\s+l=([0-9.]+)u\s+w=([0-9.]+)u$")
_NODESET_LINE = re.compile(r"^\.nodeset\s+v\((\S+)\)=0\s+v\((\S+)\)=([0-9.]+)$")


def read_table(path, form):
    """(body node, n-well node, l, w) of every well in one section of a table.

    Each well line must be followed by the .nodeset of the same two nodes.
    """
    path = Path(path)
    if not path.is_file():
        raise WellError(f"well table missing: {path}")
    rows, nodesets, inside = [], [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line == f".lib {form}":
            inside = True
        elif line == f".endl {form}":
            inside = False
        elif inside:
            well, nodeset = _TABLE_LINE.match(line), _NODESET_LINE.match(line)
            if well:
                rows.append((well.group(1), well.group(2), float(well.group(3)), float(well.group(4))))
            elif nodeset and len(nodesets) < len(rows):
                nodesets.append((nodeset.group(1), nodeset.group(2)))
            else:
                raise WellError(f"{path}:{number}: table line not understood: {line}")
    if not rows:
        raise WellError(f"{path}: no well in section {form}")
    for index, (body, nwell, _, _) in enumerate(rows):
        if nodesets[index:index + 1] != [(body, nwell)]:
            raise WellError(f"{path}: well {index + 1} of section {form} has no .nodeset of {body} and {nwell}")
    return rows


# Hand calculation


def _card():
    """Text of the kit's diodes.lib, which holds the isolbox."""
    return (kit().ngspice / "models" / "diodes.lib").read_text()


def _models():
    """Diode models of the kit's diodes.lib, as {name: {parameter: text}}."""
    models, current = {}, None
    for line in _card().splitlines():
        line = line.strip()
        if line.startswith(".model"):
            current = line.split()[1]
            models[current] = {}
        elif line.startswith("+") and current is not None and "=" in line:
            name, value = line[1:].split("=", 1)
            models[current][name.strip()] = value.strip().strip("'")
        elif not line.startswith("*"):
            current = None
    return models


def _value(text, names=None):
    """A card's number or formula, which may use SPICE's u suffix and the names given."""
    formula = re.sub(r"(?<![a-z_])([0-9]+\.?[0-9]*(?:e[+-]?[0-9]+)?)u(?![a-z_])", r"(\1e-6)", text.strip("'"))
    formula = formula.replace("^", "**")
    if not re.fullmatch(r"[0-9eE.+\-*/() a-z_]*", formula):
        raise WellError(f"card formula not understood: {text}")
    allowed = {"sqrt": math.sqrt, "ln": math.log, **(names or {})}
    try:
        return float(eval(formula, {"__builtins__": {}}, allowed))
    except (NameError, SyntaxError, ZeroDivisionError) as error:
        raise WellError(f"card formula not understood: {text}") from error


def _subckt(name):
    """Parameter defaults and diode lines of one subcircuit of the card.

    Returns ({parameter: formula}, {device: (model, {key: formula})}).
    """
    lines = _card().splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise WellError(f"diodes.lib holds {len(starts)} subcircuits named {name}")
    params, devices = {}, {}
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".ends":
            return params, devices
        if words[0].startswith("+") and "=" in line:
            key, formula = line.strip()[1:].split("=", 1)
            params[key.strip()] = formula.strip()
        elif words[0].startswith("d") and len(words) >= 4:
            devices[words[0]] = (words[3], dict(word.split("=", 1) for word in words[4:] if "=" in word))
    raise WellError(f"diodes.lib: subcircuit {name} has no .ends")


def junction_geometry(well):
    """Area in um² and perimeter in um of each capacitance diode of a well's isolbox.

    Evaluates the card's own formulas at the well's drawn length and width,
    as {device: (model, area, perimeter, names)} for dincaparea (p-well to
    n-well), doutcaparea and doutcapcorner (n-well to substrate). names holds
    the subcircuit's parameters, such as xds, which the models' formulas use.
    """
    geometry = {}
    for subckt, devices in (("dpwdnw", ("dincaparea",)), ("ddnwpsub", ("doutcaparea", "doutcapcorner"))):
        params, lines = _subckt(subckt)
        names = {"l": well.length * 1e-6, "w": well.width * 1e-6}
        for key, formula in params.items():
            if key not in names:
                names[key] = _value(formula, names)
        for device in devices:
            if device not in lines:
                raise WellError(f"diodes.lib: {subckt} has no {device}")
            model, keys = lines[device]
            geometry[device] = (model, _value(keys["area"], names), _value(keys["pj"], names), names)
    return geometry


def _junction(model, area, perimeter, reverse, names):
    """Depletion capacitance of one kit diode at a reverse bias, in F.

    A parameter that the card leaves out takes ngspice's level 1 default, with
    the sidewall potential php defaulting to vj.
    """
    vj = _value(model.get("vj", "1"), names)
    cj, mj = _value(model.get("cj", "0"), names), _value(model.get("mj", "0.5"), names)
    cjsw, mjsw = _value(model.get("cjsw", "0"), names), _value(model.get("mjsw", "0.33"), names)
    php = _value(model.get("php", str(vj)), names)
    return cj * area * (1 + reverse / vj) ** -mj + cjsw * perimeter * (1 + reverse / php) ** -mjsw


def hand_capacitance(well, well_bias, substrate_bias):
    """Junction capacitances of one well from the kit's diode parameters at the drawn size, in F.

    Returns the p-well to n-well capacitance and the n-well to substrate
    capacitance, at reverse biases well_bias and substrate_bias in V, with the
    areas and perimeters that the card gives each diode.
    """
    models = _models()
    geometry = junction_geometry(well)

    def junction(device, reverse):
        model, area, perimeter, names = geometry[device]
        return _junction(models[model], area, perimeter, reverse, names)

    inner = junction("dincaparea", well_bias)
    outer = junction("doutcaparea", substrate_bias) + junction("doutcapcorner", substrate_bias)
    return inner, outer


# Proof bench


def _deck_lines(purpose, cell_name, netlist, table, form, gate_volts, vdd):
    """Models, the cell with its bias sources, and the well table where one is attached."""
    library = kit().ngspice / "models"
    lines = [
        f"* {purpose} of {cell_name}, {form} netlist, gate at {gate_volts} V",
        f".lib {library / 'cornerMOShv.lib'} mos_tt",
        f".lib {library / 'cornerRES.lib'} res_typ",
        f".lib {library / 'cornerDIO.lib'} dio_tt",
        f".include {Path(netlist).resolve()}",
        ".temp 27",
        f"vvdd vdd 0 dc {vdd}",
        "vfirst first 0 dc 0",
        "vsecond second 0 dc 0",
        f"vgate g 0 dc {gate_volts}",
        f"{DUT} first second g vdd 0 {cell_name}",
    ]
    if table is not None:
        lines.append(f".lib {Path(table).resolve()} {form}")
    return lines


def _probe_lines(nets, probe_current):
    """Probe and drive sources on each well's nets."""
    lines = []
    for index, (body, nwell, _, _) in enumerate(nets, 1):
        lines.append(f"iprobebody{index} 0 {body} dc {probe_current}")
        lines.append(f"iprobewell{index} {nwell} 0 dc {probe_current}")
        lines.append(f"idrivebody{index} 0 {body} dc 0 ac 0")
        lines.append(f"idrivewell{index} 0 {nwell} dc 0 ac 0")
    return lines


def _control_lines(nets):
    """Operating point of each well's nets, then two AC runs a well."""
    lines = [".control", "set numdgt=10", "op"]
    for index, (body, nwell, _, _) in enumerate(nets, 1):
        lines += [
            f"let body{index} = v({body})",
            f"let nwell{index} = v({nwell})",
            f"print body{index} nwell{index}",
        ]
    for index, (body, nwell, _, _) in enumerate(nets, 1):
        for drive in ("body", "well"):
            lines += [
                f"alter @idrive{drive}{index}[acmag] = 1",
                f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                f"let body_real = real(v({body}))",
                f"let body_imag = imag(v({body}))",
                f"let well_real = real(v({nwell}))",
                f"let well_imag = imag(v({nwell}))",
                f"echo drive{index}_{drive} = $&body_real $&body_imag $&well_real $&well_imag",
                f"alter @idrive{drive}{index}[acmag] = 0",
            ]
    lines += [".endc", ".end"]
    return lines


def _held_lines(nets, measured_wells):
    """Sources that hold each well's nets where the proof run left them, and the currents they take."""
    lines = []
    for index, ((body, nwell, _, _), well) in enumerate(zip(nets, measured_wells), 1):
        lines.append(f"vholdbody{index} {body} 0 dc {well['body_volts']!r}")
        lines.append(f"vholdwell{index} {nwell} 0 dc {well['well_volts']!r}")
    lines += [".control", "set numdgt=10", "op"]
    for index in range(1, len(nets) + 1):
        lines += [
            f"let held_body{index} = i(vholdbody{index})",
            f"let held_well{index} = i(vholdwell{index})",
            f"print held_body{index} held_well{index}",
        ]
    lines += [".endc", ".end"]
    return lines


def _run(deck, folder, name, timeout):
    """One ngspice run of the proof."""
    try:
        return spice.run("\n".join(deck), folder, name, timeout)
    except spice.SpiceError as error:
        raise WellError(str(error)) from error


def run_proof(folder, cell_name, netlist, table, form, gate_volts, nets_from=None, vdd=VDD,
              probe_current=PROBE_CURRENT, timeout=300):
    """Run the proof bench in its own folder and return what it measured.

    The bench biases the cell with both channel ends at 0 V, VDD at vdd and
    the gate at gate_volts. After .op it prints the body and n-well voltage of
    every well, then drives a 1 A current at 2.45 GHz into each well's body
    and then into its n-well, and prints both nets' voltages. nets_from names
    the table whose nets the bench probes. It defaults to the attached table,
    and a run without wells probes the nets of the same table, so that both
    runs measure the same nodes. probe_current of 0 leaves the bias runs as a
    bench without probes would see them.

    Two more runs hold every well's nets at the voltages of the first, once
    with the table and once without it. The currents that the holding sources
    take are what the cell drives into each net and the residual that nothing
    in the circuit balances, so each well is classed as attached, detached or
    unbalanced.
    """
    folder = Path(folder)
    nets = read_table(nets_from or table, form)
    output = _run(_deck_lines("Well attachment proof", cell_name, netlist, table, form, gate_volts, vdd)
                  + _probe_lines(nets, probe_current) + _control_lines(nets), folder, "proof", timeout)
    measured = parse_proof(output, len(nets))

    # Residual with the table, and the cell's own currents without it
    held = _held_lines(nets, measured["wells"])
    output = _run(_deck_lines("Held well nets", cell_name, netlist, table, form, gate_volts, vdd)
                  + _probe_lines(nets, probe_current) + held, folder, "held", timeout)
    residuals = parse_held(output, len(nets))
    currents = residuals
    if table is not None:
        output = _run(_deck_lines("Held well nets without the table", cell_name, netlist, None, form, gate_volts, vdd)
                      + _probe_lines(nets, probe_current) + held, folder, "held_cell", timeout)
        currents = parse_held(output, len(nets))

    for well, residual, current in zip(measured["wells"], residuals, currents):
        well["residual_body"], well["residual_nwell"] = residual
        well["cell_body"], well["cell_nwell"] = current
        well["state"] = classify(well, vdd)
    measured["wells_attached"] = count_attached(measured["wells"], vdd)
    measured["wells_unbalanced"] = sum(1 for well in measured["wells"] if well["state"] == "unbalanced")
    return measured


def _number(word, line):
    """A finite number that a proof run printed."""
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise WellError(f"proof line not understood: {line}")
    return value


def _printed(text, name):
    """One finite figure that a proof run printed as 'name = value'."""
    try:
        return spice.printed(text, name)
    except spice.SpiceError as error:
        raise WellError(str(error)) from error


def parse_proof(text, wells):
    """Biases and AC voltages of every well from a proof run; anything missing is an error."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(drive\d+_body|drive\d+_well)\s*=\s*(.+)$", line)
        if match:
            found[match.group(1)] = [_number(word, line) for word in match.group(2).split()]
    result = {"wells": []}
    for index in range(1, wells + 1):
        keys = (f"drive{index}_body", f"drive{index}_well")
        missing = [key for key in keys if key not in found]
        if missing:
            raise WellError(f"the proof run printed no {', '.join(missing)}")
        body, well = (found[key] for key in keys)
        if len(body) != 4 or len(well) != 4:
            raise WellError(f"the proof run printed a short line for well {index}")
        result["wells"].append({
            "body_volts": _printed(text, f"body{index}"),
            "well_volts": _printed(text, f"nwell{index}"),
            "z": [[complex(body[0], body[1]), complex(well[0], well[1])],
                  [complex(body[2], body[3]), complex(well[2], well[3])]],
        })
    return result


def parse_held(text, wells):
    """(current into the body, current into the n-well) that each well's holding sources take, in A."""
    return [(_printed(text, f"held_body{index}"), _printed(text, f"held_well{index}")) for index in range(1, wells + 1)]


def count_attached(measured_wells, vdd):
    """Wells whose n-well lies within 0.1 V of VDD and whose body lies within 0.1 V of 0 V."""
    return sum(1 for well in measured_wells
               if abs(well["well_volts"] - vdd) < ATTACHED_WITHIN and abs(well["body_volts"]) < ATTACHED_WITHIN)


def classify(well, vdd):
    """attached, detached or unbalanced, for one well of a proof run.

    A well is unbalanced when the residual at its body or its n-well exceeds
    BALANCED_WITHIN, for then ngspice returned no operating point. A balanced
    well is attached when count_attached counts it, and detached otherwise.
    """
    try:
        residual = (well["residual_body"], well["residual_nwell"])
        bias = (well["body_volts"], well["well_volts"])
    except KeyError as error:
        raise WellError(f"a well of the proof has no {error.args[0]}") from None
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in residual + bias):
        raise WellError(f"a well of the proof has no finite residual and bias: {residual} {bias}")
    if max(abs(value) for value in residual) > BALANCED_WITHIN:
        return "unbalanced"
    return "attached" if count_attached([well], vdd) else "detached"


def well_lines(index, well):
    """The figures of one well of a proof run, as 'name = value' lines."""
    return [
        f"well{index}_body_V = {well['body_volts']:.6f}",
        f"well{index}_nwell_V = {well['well_volts']:.6f}",
        f"well{index}_cell_into_body_uA = {well['cell_body'] * 1e6:.6g}",
        f"well{index}_cell_into_nwell_uA = {well['cell_nwell'] * 1e6:.6g}",
        f"well{index}_residual_body_uA = {well['residual_body'] * 1e6:.6g}",
        f"well{index}_residual_nwell_uA = {well['residual_nwell'] * 1e6:.6g}",
        f"well{index} = {well['state']}",
    ]


def admittance(z):
    """Inverse of a 2 by 2 impedance matrix, [[body, body-well], [well-body, well]]."""
    (a, b), (c, d) = z
    determinant = a * d - b * c
    if determinant == 0:
        raise WellError("singular impedance matrix")
    return [[d / determinant, -b / determinant], [-c / determinant, a / determinant]]


def added_capacitance(with_wells, without_wells):
    """Capacitance that one well adds to its body and to its n-well, in F.

    The well sits between body, n-well and ground, so the difference of the
    two admittance matrices is its own: the body gains the p-well junction and
    the n-well gains both junctions.
    """
    omega = 2 * math.pi * FREQUENCY
    y_with = admittance(with_wells)
    y_without = admittance(without_wells)
    body = (y_with[0][0] - y_without[0][0]).imag / omega
    nwell = (y_with[1][1] - y_without[1][1]).imag / omega
    return body, nwell


def main(argv=None):
    """python -m ditlay.wells CELL NETLIST FORM [FOLDER]: the proof of one cell, off and on."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (3, 4) or argv[2] not in FORMS:
        print("usage: python -m ditlay.wells CELL NETLIST hier|flat [FOLDER]", file=sys.stderr)
        return 2
    cell, netlist, form = argv[:3]
    folder = Path(argv[3] if len(argv) == 4 else f"build/wells_proof/{cell}_{form}")
    table = Path("build/wells") / f"{cell}.spice"
    expected = len(read_table(table, form))
    worst = 0
    for gate in (0.0, VDD):
        state = "on" if gate else "off"
        print(f"{cell} {form} {state}: running with and without the well table", flush=True)
        attached = run_proof(folder / f"{state}_with", cell, netlist, table, form, gate)
        detached = run_proof(folder / f"{state}_without", cell, netlist, None, form, gate, nets_from=table)
        print(f"wells_attached = {attached['wells_attached']} of {expected}")
        print(f"wells_unbalanced = {attached['wells_unbalanced']} with the table, "
              f"{detached['wells_unbalanced']} without it")
        for index, (with_wells, without_wells) in enumerate(zip(attached["wells"], detached["wells"]), 1):
            print("\n".join(well_lines(index, with_wells)))
            body, nwell = added_capacitance(with_wells["z"], without_wells["z"])
            print(f"well{index}_added_body_fF = {body * 1e15:.2f}")
            print(f"well{index}_added_nwell_fF = {nwell * 1e15:.2f}")
        if attached["wells_attached"] != expected or attached["wells_unbalanced"] or detached["wells_unbalanced"]:
            worst = 1
    return worst


if __name__ == "__main__":
    sys.exit(main())
