"""Switch cell: body taps, extracted nets and resistor values"""

import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

from ditlay import checks, spice, tech
from ditlay.primitives import switch_cell

ROOT = Path(__file__).resolve().parents[1]
SWITCH_CELLS = [params.name for params in switch_cell.SIZES]


def narrowest_cells():
    """Least finger width that the build writes, and its cells."""
    least = min(params.finger_width for params in switch_cell.SIZES)
    return least, [params for params in switch_cell.SIZES if params.finger_width == least]


def signed_off_cells():
    """Cell list of the primitive library's sign-off configuration."""
    with open(ROOT / "signoff" / "primitives.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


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


# Narrow fingers


@pytest.mark.parametrize("finger, pad", [("0.3", "0.3"), ("0.31", "0.3"), ("0.32", "0.29"), ("5", "0.29")])
def test_pad_under_a_narrow_finger_is_widened(finger, pad):
    width = switch_cell._pad_width(tech.kit(), Decimal(finger))
    print(f"{finger} um finger: {width} um Metal1 pad", flush=True)
    assert width == Decimal(pad)


def test_pad_holds_the_least_metal1_area_at_every_width():
    rules = tech.kit()
    least = rules.rule("M1_d")
    for step in range(30, 101):
        finger = Decimal(step) / 100
        width = switch_cell._pad_width(rules, finger)
        assert width * finger >= least, f"{finger} um finger: pad {width} um holds {width * finger} um2"
        assert (width * 100) % 1 == 0, f"{finger} um finger: pad {width} um is off the 10 nm grid"
    print(f"pads of fingers 0.30 to 1.00 um hold at least {least} um2 of Metal1", flush=True)


def test_narrowest_finger_is_signed_off_at_one_and_more_groups():
    least, narrow = narrowest_cells()
    cells = signed_off_cells()
    print(f"narrowest finger {least} um: {[params.name for params in narrow]}", flush=True)
    assert least == tech.kit().rule("nmosHV_minW")
    assert any(params.fingers == 1 for params in narrow)
    assert any(params.fingers > 1 for params in narrow)
    assert any(len(params.groups) > 1 for params in narrow)
    for params in narrow:
        assert params.name in cells, f"{params.name} is not in signoff/primitives.toml"


def test_every_switch_cell_built_is_signed_off():
    cells = signed_off_cells()
    missing = [name for name in SWITCH_CELLS if name not in cells]
    print(f"switch cells built: {SWITCH_CELLS}, not signed off: {missing}", flush=True)
    assert missing == []


@pytest.mark.parametrize("finger, length", [
    ("0.3", "0.3"), ("1", "1"), ("2", "1"), ("2.33", "1.04"), ("2.25", "1.01"), ("5", "2.25"), ("10", "4.5")])
def test_vias_at_the_stripe_end(finger, length):
    assert switch_cell._via_length(Decimal(finger)) == Decimal(length)


@pytest.mark.parametrize("name", ["switch_cell_w700_f10", "switch_cell_w200_f5"])
def test_no_source_or_drain_metal_above_metal1_over_the_middle_of_the_fingers(built, name):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    kit = tech.kit()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(layer)))).merged()

    params = next(params for params in switch_cell.SIZES if params.name == name)
    finger = float(params.finger_width)
    via = float(switch_cell._via_length(params.finger_width))
    active = region("Activ").interacting(region("GatPoly"))
    middle = active & db.Region(db.Box(active.bbox().left, round(via * 1000), active.bbox().right,
                                       round((finger - via) * 1000)))
    metal2 = (region("Metal2") & middle).area() * 1e-6
    metal3 = (region("Metal3") & active).area() * 1e-6
    print(f"{name}: Metal2 over the fingers' middle {metal2:.3f} um2, Metal3 over active {metal3:.3f} um2", flush=True)
    assert not middle.is_empty()
    assert metal2 == 0
    assert metal3 == 0


def test_label_of_a_narrow_bus_stays_on_the_bus():
    bus = (1.18, -10.2, 1.68, -1.2)
    x0, y0, x1, y1 = switch_cell.label_box(bus)
    print(f"label {x0, y0, x1, y1} on bus {bus}", flush=True)
    assert (x0, y0, x1, y1) == pytest.approx(bus)
    assert switch_cell.label_box((0, 0, 80, 9)) == pytest.approx((35.5, 0, 44.5, 9))
