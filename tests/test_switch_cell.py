"""Switch cell: body taps, extracted nets and resistor values"""

import os
from pathlib import Path
import subprocess

import pytest

from ditlay import checks, tech
from ditlay.primitives import switch_cell

ROOT = Path(__file__).resolve().parents[1]

SWITCH_CELLS = [params.name for params in switch_cell.SIZES]


@pytest.mark.parametrize("name", SWITCH_CELLS)
def test_body_taps_within_reach(built, name):
    distances = checks.tap_distances(built / "gds" / f"{name}.gds", name, tech.kit())
    print(f"{name}: {len(distances)} taps, furthest {max(distances):.3f} um from device active")
    assert checks.tap_reach_faults(distances, switch_cell.TAP_REACH) == []


@pytest.mark.parametrize("name", SWITCH_CELLS)
def test_bulk_and_rb_share_a_net_after_extraction(built, signoff_command, name):
    print(f"signoff extract {name}")
    result = subprocess.run([signoff_command, "extract", "signoff/primitives.toml", name],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0
    assert checks.bulk_faults(ROOT / "build" / "extracted" / f"{name}.spice", name) == []


def _ngspice_resistance(tmp_path, width, length):
    """Resistance of one rppd from an ngspice operating point at tt and 27 C."""
    kit = tech.kit()
    (tmp_path / ".spiceinit").write_text(f"osdi '{kit.ngspice / 'osdi' / 'r3_cmc.osdi'}'\n")
    deck = tmp_path / "rppd.sp"
    deck.write_text(
        "* rppd value at tt\n"
        f".lib {kit.ngspice / 'models' / 'cornerRES.lib'} res_typ\n"
        ".temp 27\n"
        "vsense a 0 dc 0.1\n"
        f"xr a 0 0 rppd w={width}u l={length}u\n"
        ".control\nop\nprint 0.1/(-i(vsense))\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    for line in result.stdout.splitlines():
        if line.startswith("0.1/(-i(vsense))"):
            return float(line.split("=")[1])
    raise AssertionError(f"no resistance printed:\n{result.stdout}\n{result.stderr}")


@pytest.mark.parametrize("ohms", [12e3, 50e3])
def test_rppd_length_gives_its_value_in_ngspice(tmp_path, ohms):
    length = switch_cell.devices.rppd_length(ohms, "0.5")
    simulated = _ngspice_resistance(tmp_path, "0.5", length)
    print(f"{ohms:.0f} Ohm asked, l = {length} um, ngspice gives {simulated:.0f} Ohm at tt")
    assert abs(simulated / ohms - 1) < 0.005
