"""Written netlists against their layouts"""

import pytest

from ditlay import build, checks

CELLS = [params.name for _, params in build.cells()]

# Cells with a layout; the switch has its netlist only so far
DRAWN = [params.name for module, params in build.cells() if hasattr(module, "layout")]


@pytest.mark.parametrize("name", CELLS)
def test_every_device_size_has_an_si_prefix(built, name):
    spice = built / "netlist" / f"{name}.spice"
    print(f"reading {spice}")
    assert checks.unprefixed_sizes(spice) == []


@pytest.mark.parametrize("name", DRAWN)
def test_netlist_ports_equal_layout_labels(built, name):
    spice = built / "netlist" / f"{name}.spice"
    gds = built / "gds" / f"{name}.gds"
    print(f"comparing the ports of {spice} with the labels of {gds}")
    assert checks.port_faults(spice, gds, name) == []


def test_switch_cell_netlist_reads_as_built(built):
    circuits = checks.read_spice(built / "netlist" / "switch_cell_w200_f5.spice")
    cell = circuits["switch_cell_w200_f5"]
    devices = {instance.model: instance for instance in cell.instances}
    print(f"devices: {sorted(devices)}")
    assert cell.ports == ["D", "S", "G", "VDD", "VSS"]
    assert devices["sg13_hv_nmos"].params["w"] == "200u"
    assert devices["sg13_hv_nmos"].params["l"] == "0.45u"
    assert devices["sg13_hv_nmos"].params["ng"] == "40"


def test_arm_calls_its_cell_n_times(built):
    circuits = checks.read_spice(built / "netlist" / "arm_n3_w200_f5.spice")
    calls = [instance for instance in circuits["arm_n3_w200_f5"].instances if instance.model == "switch_cell_w200_f5"]
    print(f"cell calls: {[call.nodes for call in calls]}")
    assert len(calls) == 3
    assert calls[0].nodes[1] == "A" and calls[-1].nodes[0] == "Z"


@pytest.mark.parametrize("name", DRAWN)
def test_every_port_label_is_also_on_the_text_purpose(built, name):
    gds = built / "gds" / f"{name}.gds"
    print(f"reading the port labels of {gds}")
    assert checks.text_label_faults(gds, name) == []
