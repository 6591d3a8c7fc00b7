"""T/R/Calibration switch

The four-port switch from the library only: six stacked arms, the Cal DC
block and attenuator, the mode decoder and an rppd bleed from each RF node to
VSS. Every size comes from the design point (design/trcal_switch.toml).

| Element | Instance | Between |
| --- | --- | --- |
| Rx series arm | rx_series | ANT and RX |
| Tx series arm | tx_series | TX and ANT |
| Cal series arm | cal_series | the Cal node and RX |
| Rx, Tx and Cal shunt arms | rx_shunt, tx_shunt, cal_shunt | RX, TX and the Cal node, and VSS |
| DC block | dc_block | CAL and the attenuator |
| Attenuator | attenuator | the DC block and the Cal node |
| Decoder | decoder | B1, B0 and the six gate lines |
| Bleeds | bleed_ant, bleed_tx, bleed_rx | ANT, TX and RX, and VSS |

The switch has no layout yet, so the build writes its netlist and its well
table only.
"""

from dataclasses import dataclass

from .. import design, devices, wells
from ..primitives import arm, dc_block, resistor_array
from . import attenuator, decoder

NAME = "trcal_switch"

PORTS = ("ANT", "TX", "RX", "CAL", "B1", "B0", "VDD", "VSS")

# Inner nets: the node between the DC block and the attenuator, the Cal node and the gate lines
SIGNALS = ("cal_block", "cal_node") + tuple(output.lower() for output in decoder.OUTPUTS)

# Each arm: instance, design point entry, first end, second end and gate line
ARMS = (
    ("rx_series", "series", "ANT", "RX", "rxse"),
    ("tx_series", "series", "TX", "ANT", "txse"),
    ("cal_series", "cal_series", "cal_node", "RX", "calse"),
    ("rx_shunt", "shunt", "RX", "VSS", "rxsh"),
    ("tx_shunt", "shunt", "TX", "VSS", "txsh"),
    ("cal_shunt", "shunt", "cal_node", "VSS", "calsh"),
)

# RF nodes with a bleed to VSS; the Cal node has the attenuator's shunt arm
BLEEDS = ("ANT", "TX", "RX")


@dataclass(frozen=True)
class SwitchParams:
    """The switch at one design point."""

    point: design.DesignPoint

    @property
    def name(self):
        return NAME

    def arm(self, entry):
        """Parameters of the arm of a design point entry."""
        return arm.ArmParams(self.point.stack, getattr(self.point, entry))


def sizes():
    """The switch at the committed design point."""
    return (SwitchParams(design.read()),)


SIZES = sizes()


# Netlist


def netlist(params):
    """The switch as an Hdl21 module."""
    switch = devices.module(NAME, PORTS, SIGNALS)
    modules = {}

    def module(generator, module_params):
        if module_params.name not in modules:
            modules[module_params.name] = generator.netlist(module_params)
        return modules[module_params.name]

    # Arms
    for instance, entry, first, second, gate in ARMS:
        cell = module(arm, params.arm(entry))
        switch.add(cell(A=getattr(switch, first), Z=getattr(switch, second), G=getattr(switch, gate),
                        VDD=switch.VDD, VSS=switch.VSS), name=instance)

    # Cal path
    block = module(dc_block, dc_block.DcBlockParams(params.point.dc_block_pf))
    switch.add(block(A=switch.CAL, B=switch.cal_block), name="dc_block")
    pad = module(attenuator, attenuator.AttenuatorParams(params.point.attenuator_db))
    switch.add(pad(IN=switch.cal_block, OUT=switch.cal_node, VSS=switch.VSS), name="attenuator")

    # Decoder
    logic = module(decoder, decoder.DecoderParams())
    connections = {port: getattr(switch, port) for port in decoder.INPUTS + ("VDD", "VSS")}
    connections.update({output: getattr(switch, output.lower()) for output in decoder.OUTPUTS})
    switch.add(logic(**connections), name="decoder")

    # Bleeds
    bleed = module(resistor_array, params.point.bleed)
    for node in BLEEDS:
        switch.add(bleed(A=getattr(switch, node), B=switch.VSS, VSS=switch.VSS), name=f"bleed_{node.lower()}")
    return switch


def well_list(params):
    """Every well of every arm, with its path from the switch down to its cell."""
    result = []
    for instance, entry, _, _, _ in ARMS:
        for well in arm.layout(params.arm(entry)).wells:
            result.append(wells.Well(("x" + instance,) + well.path, well.length, well.width))
    return result
