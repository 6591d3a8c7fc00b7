"""CDL view for the kit's KLayout LVS

The kit's KLayout LVS deck turns only M, R, C, Q, L and D lines into devices,
and makes empty circuits of the X calls that Hdl21 writes for the kit's
subcircuits. This module writes a cell's Hdl21 netlist again in the kit's CDL
form, flat, with the kit's device names:

    Mxm D gate S pwell sg13_hv_nmos w=40u l=0.45u ng=8 m=1
    Rxr1 A n1 sub rppd w=2u l=1u m=1
    Rtap1 VSS sub ptap1 A=0.6084p P=3.12u

The deck also extracts a ptap1 device wherever the layout holds the kit's
ptap1 PCell, because the PCell carries the kit's ptap1 marker. It lies from
the tap's metal (the tie) to the well or substrate under it. The layout
generators record each such tap on their Canvas, and this module adds a
ptap1 line for each. Every MOS or rppd bulk on a tap's tie moves to the tap's
well, because to the deck the bulk is the well and not the metal.

The substrate is one net of its own, joined to VSS only through ptap1
devices, unless a cell draws its own p+ tap or substrate ring on VSS, which
ties the substrate to VSS directly. The deck drops a device whose terminals
all lie on one net within the cell that it is extracted in, so the view
leaves such a device out too. In the deck's flat mode that cell is the whole
layout. In its deep mode it is the device's own cell, so a tap that only the
cell above ties to its well stays in.

The view is never simulated. The kit's ptap1 subcircuit is a 262.8 Ohm
resistor, so a CDL view in a simulation would add resistors that the
extracted netlist does not hold.
"""

from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from .checks import CheckError, read_spice

# The substrate, as a tap's well names it
SUBSTRATE = "<substrate>"

# Net of the substrate where no cell ties it to another net
SUBSTRATE_NET = "sub"

# CDL letter and bulk position of each kit device that a netlist calls
KIT_DEVICES = {
    "sg13_hv_nmos": ("M", 3),
    "sg13_hv_pmos": ("M", 3),
    "rppd": ("R", 2),
    "cap_cmim": ("C", None),
}

# Nodes of each kind of device line
NODE_COUNTS = {"M": 4, "R": 3, "C": 2}

# Parameters of each device line, in this order
DEVICE_PARAMETERS = ("w", "l", "ng", "m")


class CdlError(RuntimeError):
    """A netlist or tap record that cannot be written as CDL."""


@dataclass(frozen=True)
class Tap:
    """One kit ptap1 PCell as drawn: tie net, well net (or SUBSTRATE), and its w and l in um."""

    tie: str
    well: str
    width: Decimal
    length: Decimal

    def __post_init__(self):
        object.__setattr__(self, "width", Decimal(str(self.width)))
        object.__setattr__(self, "length", Decimal(str(self.length)))
        if self.width <= 0 or self.length <= 0:
            raise CdlError(f"tap of {self.width} by {self.length} um has no area")

    @property
    def area(self):
        """Drawn area in um²."""
        return self.width * self.length

    @property
    def perimeter(self):
        """Drawn perimeter in um."""
        return 2 * (self.width + self.length)


@dataclass
class Device:
    """One device of the flat view: CDL name, model, nodes, parameters, and whether its own cell shorts it."""

    name: str
    model: str
    nodes: list
    params: dict
    shorted_in_cell: bool = False

    def line(self):
        if self.model == "ptap1":
            return f"{self.name} {' '.join(self.nodes)} ptap1 A={self.params['A']} P={self.params['P']}"
        params = " ".join(f"{key}={self.params[key]}" for key in DEVICE_PARAMETERS if key in self.params)
        return f"{self.name} {' '.join(self.nodes)} {self.model} {params}"


def flatten(circuits, top, taps=None, ties=None, deep=False):
    """Kit devices and taps of a subcircuit and all below it, with flat net names.

    taps maps a subcircuit's name to its Tap records and ties maps it to the
    net that its own p+ taps tie the substrate to, both in that subcircuit's
    own net names. An inner net of instance xcell1 is named xcell1_net, as
    in the flat netlists that signoff extracts. deep drops only the devices
    that their own cell shorts, as the deck's deep mode does.
    """
    taps = taps or {}
    ties = ties or {}
    if top not in circuits:
        raise CdlError(f"no subcircuit {top} in the netlist")
    devices, substrate_nets = [], set()

    def visit(name, prefix, ports):
        circuit = circuits[name]

        def net(local):
            if local == SUBSTRATE:
                return SUBSTRATE
            return ports.get(local, prefix + local)

        def shorted(nodes):
            own = {ties.get(name, SUBSTRATE) if node == SUBSTRATE else node for node in nodes}
            return len(own) == 1

        if circuit.elements:
            raise CdlError(f"{name}: element {circuit.elements[0][0]} is no kit device, "
                           f"and CDL for the kit's LVS has none")
        for instance in circuit.instances:
            if instance.model in KIT_DEVICES:
                letter, _ = KIT_DEVICES[instance.model]
                if len(instance.nodes) != NODE_COUNTS[letter]:
                    raise CdlError(f"{name}.{instance.name}: {instance.model} with {len(instance.nodes)} nodes")
                nodes = [net(node) for node in instance.nodes]
                params = {key: value for key, value in instance.params.items() if key in DEVICE_PARAMETERS}
                devices.append(Device(f"{letter}{prefix}{instance.name}", instance.model, nodes, params,
                                      shorted(instance.nodes)))
            elif instance.model in circuits:
                child = circuits[instance.model]
                if len(child.ports) != len(instance.nodes):
                    raise CdlError(f"{name}.{instance.name}: {len(instance.nodes)} nodes on "
                                   f"{instance.model}'s {len(child.ports)} ports")
                inner = {port: net(node) for port, node in zip(child.ports, instance.nodes)}
                visit(instance.model, f"{prefix}{instance.name}_", inner)
            else:
                raise CdlError(f"{name}.{instance.name}: subcircuit {instance.model} is neither in the "
                               f"netlist nor a kit device")
        for index, tap in enumerate(taps.get(name, []), 1):
            devices.append(Device(f"R{prefix}tap{index}", "ptap1", [net(tap.tie), net(tap.well)],
                                  {"A": f"{tap.area.normalize():f}p", "P": f"{tap.perimeter.normalize():f}u"},
                                  shorted([tap.tie, tap.well])))
        if name in ties:
            substrate_nets.add(net(ties[name]))

    visit(top, "", {port: port for port in circuits[top].ports})

    # The substrate net
    if len(substrate_nets) > 1:
        raise CdlError(f"{top}: the substrate is tied to more than one net: {', '.join(sorted(substrate_nets))}")
    nets = {node for device in devices for node in device.nodes}
    if substrate_nets:
        substrate = substrate_nets.pop()
    elif SUBSTRATE_NET in nets:
        raise CdlError(f"{top}: a net is already named {SUBSTRATE_NET}, the name of the substrate")
    else:
        substrate = SUBSTRATE_NET
    for device in devices:
        device.nodes = [substrate if node == SUBSTRATE else node for node in device.nodes]

    # Bulks on a tap's tie move to its well
    wells = {}
    for device in devices:
        if device.model == "ptap1":
            tie, well = device.nodes
            if wells.get(tie, well) != well:
                raise CdlError(f"{top}: taps on {tie} reach two wells, {wells[tie]} and {well}")
            wells[tie] = well
    for device in devices:
        _, bulk = KIT_DEVICES.get(device.model, (None, None))
        if bulk is not None and device.nodes[bulk] in wells:
            device.nodes[bulk] = wells[device.nodes[bulk]]

    # Devices on one net, which the deck drops from the layout
    if deep:
        return [device for device in devices if not device.shorted_in_cell]
    return [device for device in devices if len(set(device.nodes)) > 1]


def text(circuits, top, taps=None, ties=None, deep=False):
    """The CDL view of one cell as text, for the deck's deep mode or its flat mode."""
    devices = flatten(circuits, top, taps, ties, deep)
    lines = [
        f"* CDL view of {top} for the kit's KLayout LVS, written by ditlay.cdl from its Hdl21 netlist",
        "* Not for simulation: the kit's ptap1 subcircuit is a resistor",
        f".SUBCKT {top} {' '.join(circuits[top].ports)}",
    ]
    lines += [device.line() for device in devices]
    lines += [f".ENDS {top}", ""]
    return "\n".join(lines)


def write(netlist, top, path, taps=None, ties=None, deep=False):
    """Write the CDL view of the cell top of a written Hdl21 netlist."""
    try:
        circuits = read_spice(netlist)
    except CheckError as error:
        raise CdlError(str(error)) from None
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(circuits, top, taps, ties, deep))
    return path


def device_count(path):
    """Devices of a written CDL view; a file that is missing or not a view is an error."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"CDL view missing: {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    if not lines or lines[0][0].upper() != ".SUBCKT" or lines[-1][0].upper() != ".ENDS":
        raise CdlError(f"{path}: not one .SUBCKT to .ENDS")
    body = lines[1:-1]
    for words in body:
        if words[0][0].upper() not in "MRC":
            raise CdlError(f"{path}: line not understood: {' '.join(words)[:60]}")
    return len(body)
