"""Switch cell: body taps, extracted nets and resistor values"""

import pytest

from ditlay import checks, spice, tech
from ditlay.primitives import switch_cell

SWITCH_CELLS = [params.name for params in switch_cell.SIZES]


@pytest.mark.parametrize("name", SWITCH_CELLS)
def test_body_taps_within_reach(built, name):
    distances = checks.tap_distances(built / "gds" / f"{name}.gds", name, tech.kit())
    print(f"{name}: {len(distances)} taps, furthest {max(distances):.3f} um from device active")
    assert checks.tap_reach_faults(distances, switch_cell.TAP_REACH) == []


@pytest.mark.parametrize("name", SWITCH_CELLS)
def test_bulk_and_rb_share_a_net_after_extraction(extract, name):
    assert checks.bulk_faults(extract(name), name) == []


def _ngspice_resistance(tmp_path, width, length):
    """Resistance of one rppd from an ngspice operating point at tt and 27 C."""
    deck = (
        "* rppd value at tt\n"
        f".lib {tech.kit().ngspice / 'models' / 'cornerRES.lib'} res_typ\n"
        ".temp 27\n"
        "vsense a 0 dc 0.1\n"
        f"xr a 0 0 rppd w={width}u l={length}u\n"
        ".control\nop\nlet ohms = 0.1/(-i(vsense))\nprint ohms\n.endc\n.end\n")
    return spice.printed(spice.run(deck, tmp_path, "rppd", timeout=120), "ohms")


@pytest.mark.parametrize("ohms", [12e3, 50e3])
def test_rppd_length_gives_its_value_in_ngspice(tmp_path, ohms):
    length = switch_cell.devices.rppd_length(ohms, "0.5")
    simulated = _ngspice_resistance(tmp_path, "0.5", length)
    print(f"{ohms:.0f} Ohm asked, l = {length} um, ngspice gives {simulated:.0f} Ohm at tt")
    assert abs(simulated / ohms - 1) < 0.005
