"""rppd array: refusals, netlist, layout and values in ngspice"""

import re
from dataclasses import replace
from decimal import Decimal

import klayout.db as db
import pytest

from ditlay import build, checks, devices, spice, tech
from ditlay.layout import Canvas
from ditlay.primitives import resistor_array
from ditlay.primitives.ladder import LadderParams
from ditlay.primitives.resistor_array import ResistorArrayParams


ARRAYS = [params.name for params in resistor_array.SIZES]

# Relative tolerance of a simulated value against the hand formula. With the
# model card's xw in the formula, the three sizes agree within 0.001 % at tt
# and 0.1 V, so 0.5 % leaves room for printed digits and nothing else.
# A factor of 2 or a swapped connection is 50 % or more off.
TOLERANCE = 0.005


# Kit model values


def _section(text, name, path):
    """Lines of one .LIB section of a corner file."""
    match = re.search(rf"^\.LIB\s+{name}\s*$(.*?)^\.ENDL\s+{name}\s*$", text, re.M | re.S | re.I)
    if not match:
        pytest.fail(f"{path}: no section {name}")
    return match.group(1)


def _number(pattern, text, where):
    """One number that a pattern captures, or a failed test that names the file."""
    match = re.search(pattern, text, re.M | re.I)
    if not match:
        pytest.fail(f"{where}: no match for {pattern}")
    return float(match.group(1))


@pytest.fixture(scope="module")
def model():
    """rppd values of the kit's typical models: rsh in Ohm, widenings in um, rzspec in Ohm m."""
    models = tech.kit().ngspice / "models"
    corners = models / "cornerRES.lib"
    library = models / "resistors_mod.lib"
    typical = _section(corners.read_text(), "res_typ", corners)
    subcircuit = re.search(r"^\.subckt\s+rppd\s.*?^\.ends\s+rppd", library.read_text(), re.M | re.S | re.I)
    if not subcircuit:
        pytest.fail(f"{library}: no subcircuit rppd")
    body = subcircuit.group(0)
    card = body[body.lower().index(".model res_rppd"):]
    values = {
        "rsh": _number(r"^\s*\.param\s+rsh_rppd\s*=\s*([0-9.eE+-]+)", typical, corners),
        "widening": _number(r"^\+\s*weff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", body, library) * 1e6,
        "card_widening": _number(r"^\+\s*xw\s*=\s*([0-9.eE+-]+)", card, library),
        "rzspec": _number(r"^\+\s*rzspec\s*=\s*([0-9.eE+-]+)", body, library),
    }
    print(f"\nrppd at tt: {values}")
    return values


def unit_ohms(model, width, length, card_widening=True):
    """One straight rppd: sheet resistance over the effective width and a head at each end.

    ngspice's r3_cmc adds the model card's xw to the subcircuit's weff, so the
    effective width is w + 0.006 um + xw.
    """
    width, length = float(width), float(length)
    effective = width + model["widening"] + (model["card_widening"] if card_widening else 0.0)
    return model["rsh"] * length / effective + 2 * model["rzspec"] / (width * 1e-6)


def array_ohms(model, params, card_widening=True):
    """The array from its units, in series or in parallel."""
    unit = unit_ohms(model, params.width, params.length, card_widening)
    return unit * params.units if params.connection == "series" else unit / params.units


# ngspice


def _ngspice_ohms(folder, netlist, name):
    """Resistance from A to B of a subcircuit in a netlist file, from an ngspice .op at tt and 27 C."""
    kit = tech.kit()
    ports = checks.read_spice(netlist)[name].ports
    nodes = {"A": "a", "B": "0", "VSS": "0"}
    if sorted(ports) != sorted(nodes):
        pytest.fail(f"{netlist}: ports {ports}, not A, B and VSS")
    deck = (
        f"* {name} from A to B at tt\n"
        f".lib {kit.ngspice / 'models' / 'cornerRES.lib'} res_typ\n"
        f".include {netlist}\n"
        ".temp 27\n"
        "vsense a 0 dc 0.1\n"
        f"xdut {' '.join(nodes[port] for port in ports)} {name}\n"
        ".control\nop\nlet ohms = 0.1/(-i(vsense))\nprint ohms\n.endc\n.end\n")
    return spice.printed(spice.run(deck, folder, name, timeout=120), "ohms")

def _simulate(folder, params):
    """Write the array's netlist into a folder and simulate it."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = build.write_netlist(resistor_array.netlist(params), folder / f"{params.name}.spice")
    return _ngspice_ohms(folder, netlist, params.name)


# Refusals


def test_no_units_is_refused():
    with pytest.raises(ValueError, match="at least 1"):
        ResistorArrayParams(width="0.5", length=10, units=0)


def test_one_unit_is_taken():
    assert ResistorArrayParams(width="0.5", length=10, units=1).name == "resistor_array_s1_w0p5_l10"


def test_units_that_are_no_whole_number_are_refused():
    with pytest.raises(ValueError, match="whole number"):
        ResistorArrayParams(width="0.5", length=10, units=2.5)


def test_unknown_connection_is_refused():
    with pytest.raises(ValueError, match="connection 'ladder' is unknown"):
        ResistorArrayParams(width="0.5", length=10, units=2, connection="ladder")


def test_connection_is_case_sensitive():
    with pytest.raises(ValueError, match="is unknown"):
        ResistorArrayParams(width="0.5", length=10, units=2, connection="Series")


def test_width_off_the_10nm_grid_is_refused():
    with pytest.raises(ValueError, match="width 0.505 um is not on the 10 nm grid"):
        ResistorArrayParams(width="0.505", length=10, units=2)


def test_width_on_the_grid_is_taken():
    assert ResistorArrayParams(width="0.51", length=10, units=2).width == Decimal("0.51")


def test_width_under_the_kit_minimum_is_refused():
    least = tech.kit().rule("Rppd_a")
    with pytest.raises(ValueError, match="under the kit's rppd minimum"):
        ResistorArrayParams(width=least - Decimal("0.01"), length=10, units=2)


def test_width_at_the_kit_minimum_is_taken():
    ResistorArrayParams(width=tech.kit().rule("Rppd_a"), length=10, units=2)


def test_length_off_the_10nm_grid_is_refused():
    with pytest.raises(ValueError, match="length 10.005 um is not on the 10 nm grid"):
        ResistorArrayParams(width="0.5", length="10.005", units=2)


def test_length_under_the_kit_minimum_is_refused():
    least = tech.kit().rule("rppd_minL")
    with pytest.raises(ValueError, match="length 0.49 um is under the kit's rppd minimum"):
        ResistorArrayParams(width="0.5", length=least - Decimal("0.01"), units=2)


def test_length_at_the_kit_minimum_is_taken():
    ResistorArrayParams(width="0.5", length=tech.kit().rule("rppd_minL"), units=2)


# Arrays and ladders, whose units take the array's rppd limits
UNIT_CLASSES = {"array": lambda **size: ResistorArrayParams(units=2, **size),
                "ladder": lambda **size: LadderParams(units=4, **size)}


@pytest.mark.parametrize("kind", UNIT_CLASSES)
@pytest.mark.parametrize("offset", ["-0.01", "0"])
def test_length_up_to_the_kit_maximum_is_taken(kind, offset):
    width, length = Decimal("0.5"), devices.rppd_maximum_length() + Decimal(offset)
    print(f"{kind} unit length {length} um", flush=True)
    assert UNIT_CLASSES[kind](width=width, length=length).length == length


@pytest.mark.parametrize("kind", UNIT_CLASSES)
def test_length_over_the_kit_maximum_is_refused(kind):
    width, length = Decimal("0.5"), devices.rppd_maximum_length() + Decimal("0.01")
    with pytest.raises(ValueError, match=f"length {length} um is over the kit's rppd maximum"):
        UNIT_CLASSES[kind](width=width, length=length)


@pytest.mark.parametrize("kind", UNIT_CLASSES)
@pytest.mark.parametrize("offset", ["-0.01", "0"])
def test_width_up_to_the_kit_maximum_is_taken(kind, offset):
    width, length = devices.rppd_maximum_width() + Decimal(offset), Decimal(10)
    print(f"{kind} unit width {width} um", flush=True)
    assert UNIT_CLASSES[kind](width=width, length=length).width == width


@pytest.mark.parametrize("kind", UNIT_CLASSES)
def test_width_over_the_kit_maximum_is_refused(kind):
    width, length = devices.rppd_maximum_width() + Decimal("0.01"), Decimal(10)
    with pytest.raises(ValueError, match=f"width {width} um is over the kit's rppd maximum"):
        UNIT_CLASSES[kind](width=width, length=length)


def test_width_that_is_no_number_is_refused():
    with pytest.raises(ValueError, match="not a number"):
        ResistorArrayParams(width="wide", length=10, units=2)


def test_names_carry_size_and_form():
    names = [params.name for params in resistor_array.SIZES]
    print(f"sizes: {names}")
    assert names == ["resistor_array_s2_w2_l1", "resistor_array_p4_w2_l2", "resistor_array_s8_w0p5_l10",
                     "resistor_array_p4_w0p5_l2"]
    assert len({params.units for params in resistor_array.SIZES}) == 3
    assert min(params.width for params in resistor_array.SIZES if params.connection == "parallel") \
        == tech.kit().rule("Rppd_a")
    assert {params.connection for params in resistor_array.SIZES} == {"series", "parallel"}


# Netlist


@pytest.mark.parametrize("params", resistor_array.SIZES, ids=ARRAYS)
def test_netlist_joins_the_units(tmp_path, params):
    netlist = build.write_netlist(resistor_array.netlist(params), tmp_path / f"{params.name}.spice")
    cell = checks.read_spice(netlist)[params.name]
    units = [instance for instance in cell.instances if instance.model == "rppd"]
    print(f"{params.name}: {[instance.nodes for instance in units]}")
    assert cell.ports == ["A", "B", "VSS"]
    assert len(units) == len(cell.instances) == params.units
    for instance in units:
        assert instance.nodes[2] == "VSS"
        assert instance.params["w"] == f"{params.width.normalize():f}u"
        assert instance.params["l"] == f"{params.length.normalize():f}u"
    if params.connection == "series":
        chain = ["A"] + [f"n{index}" for index in range(1, params.units)] + ["B"]
        assert [instance.nodes[:2] for instance in units] == [list(pair) for pair in zip(chain, chain[1:])]
    else:
        assert all(instance.nodes[:2] == ["A", "B"] for instance in units)


# Values in ngspice


def test_model_values_equal_the_tech_json(model):
    rules = tech.kit().rules
    print(f"tech json: rppdG2_rspec {rules['rppdG2_rspec']}, rppdG2_lwd {rules['rppdG2_lwd']}, "
          f"rppd_rzspec {rules['rppd_rzspec']}")
    assert model["rsh"] == float(rules["rppdG2_rspec"])
    assert model["widening"] == pytest.approx(float(rules["rppdG2_lwd"].rstrip("u")), abs=1e-9)
    assert model["rzspec"] == float(rules["rppd_rzspec"])


def test_hand_formula_matches_the_kit_pcell_label(model):
    # The kit's PCell writes its own value into a label; it leaves out the card's xw
    canvas = Canvas("label")
    unit = canvas.pcell("rppd", {"w": "0.5u", "l": "10u"})
    texts = [shape.text.string for shape in unit.each_shape(canvas.index("TEXT")) if shape.is_text()]
    labelled = [float(text.split("r=")[1]) for text in texts if text.startswith("rppd r=")]
    formula = unit_ohms(model, "0.5", "10", card_widening=False)
    print(f"PCell label {labelled}, hand formula without xw {formula:.2f} Ohm")
    assert len(labelled) == 1
    assert labelled[0] == pytest.approx(formula, rel=1e-5)


@pytest.mark.parametrize("params", resistor_array.SIZES, ids=ARRAYS)
def test_value_in_ngspice_equals_the_hand_formula(tmp_path, model, params):
    simulated = _simulate(tmp_path, params)
    expected = array_ohms(model, params)
    without = array_ohms(model, params, card_widening=False)
    print(f"{params.name}: ngspice {simulated:.6g} Ohm, formula {expected:.6g} Ohm "
          f"({simulated / expected - 1:+.4%}); without the card's xw {without:.6g} Ohm "
          f"({simulated / without - 1:+.3%})")
    assert abs(simulated / expected - 1) < TOLERANCE


@pytest.mark.parametrize("params", resistor_array.SIZES, ids=ARRAYS)
def test_tolerance_catches_a_swap_and_a_factor_of_two(tmp_path, model, params):
    expected = array_ohms(model, params)
    other = "parallel" if params.connection == "series" else "series"
    for wrong in (replace(params, connection=other), replace(params, units=2 * params.units)):
        simulated = _simulate(tmp_path / wrong.name, wrong)
        print(f"{wrong.name} against {params.name}: {simulated:.4g} Ohm, formula {expected:.4g} Ohm "
              f"({simulated / expected - 1:+.1%})")
        assert abs(simulated / expected - 1) > TOLERANCE


# Layout


@pytest.mark.parametrize("params", resistor_array.SIZES, ids=ARRAYS)
def test_layout_places_every_unit_and_one_tap(tmp_path, params):
    gds = resistor_array.layout(params).write(tmp_path / f"{params.name}.gds")
    netlist = build.write_netlist(resistor_array.netlist(params), tmp_path / f"{params.name}.spice")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(params.name)
    placed = {}
    for instance in top.each_inst():
        name = instance.cell.name.split("$")[0]
        placed[name] = placed.get(name, 0) + 1
    print(f"{params.name}: placed {placed}")
    assert placed.get("rppd") == params.units
    assert placed.get("ptap1") == 1
    assert checks.port_faults(netlist, gds, params.name) == []


def test_units_sit_at_the_least_pitch_of_the_spacing_rules():
    canvas = Canvas("pitch")
    rules = canvas.kit
    for width in ("0.5", "2"):
        unit = canvas.pcell("rppd", {"w": f"{width}u", "l": "10u"})
        salblock = float(width) + 2 * float(rules.rule("Sal_c"))
        pitch = resistor_array.unit_pitch(canvas, unit)
        print(f"w = {width} um: SalBlock {salblock} um wide, pitch {pitch} um")
        assert pitch == pytest.approx(salblock + float(rules.rule("Sal_b")), abs=1e-9)


# Port landings

# Arrays whose port landing is wider than the unit's head metal: 13 parallel
# units of 0.7 um, which broke rule M1.b twice with head-wide metal, and both
# ends of series and parallel arrays at the kit's least rppd width
LANDING_CASES = [
    ResistorArrayParams(width="0.7", length="1.57", units=13, connection="parallel"),
    ResistorArrayParams(width="0.5", length="1.57", units=2, connection="parallel"),
    ResistorArrayParams(width="0.5", length=10, units=2, connection="series"),
    ResistorArrayParams(width="0.5", length=10, units=3, connection="series"),
]


def _port_boxes(canvas, layer):
    """Pin box of each labelled port of the top cell on one metal, in dbu."""
    top = canvas.top
    pins = [shape.box for shape in top.shapes(canvas.index(f"{layer}.pin")).each() if shape.is_box()]
    boxes = {}
    for shape in top.shapes(canvas.index(f"{layer}.pin")).each():
        if shape.is_text():
            point = shape.text.trans.disp
            boxes[shape.text.string] = next(box for box in pins if box.contains(db.Point(point.x, point.y)))
    return boxes


@pytest.mark.parametrize("params", LANDING_CASES, ids=lambda params: params.name)
def test_port_landing_is_joined_to_its_head_across_its_width(params):
    canvas = resistor_array.layout(params)
    metal = db.Region(canvas.top.begin_shapes_rec(canvas.index("Metal1"))).merged()
    rules = canvas.kit
    landings = _port_boxes(canvas, "Metal2")
    gap = round(resistor_array.LANDING_GAP / 1e-3)

    # The band between each landing and its head must be Metal1 all across
    for port in ("A", "B"):
        landing = landings[port]
        above = db.Box(landing.left, landing.top, landing.right, landing.top + gap)
        below = db.Box(landing.left, landing.bottom - gap, landing.right, landing.bottom)
        bands = [band for band in (above, below) if not (db.Region(band) & metal).is_empty()]
        uncovered = [db.Region(band) - metal for band in bands]
        print(f"{params.name} {port}: landing {landing}, bands {bands}, "
              f"uncovered {[str(region) for region in uncovered]}")
        assert len(bands) == 1
        assert uncovered[0].is_empty()

    # No notch or gap on Metal1 under the kit's least space
    least = round(float(rules.rule("M1_b")) / 1e-3)
    faults = metal.space_check(least)
    shown = [str(pair) for pair in faults.each()][:4]
    print(f"{params.name}: {faults.count()} Metal1 spaces under {least} nm: {shown}")
    assert faults.is_empty()


# Extraction


@pytest.mark.parametrize("params", resistor_array.SIZES, ids=ARRAYS)
def test_extracted_units_and_value(extract, model, tmp_path, params):
    name = params.name
    extracted = extract(name)

    # LVS merges series units, so count them here
    units = [instance for instance in checks.read_spice(extracted)[name].instances if instance.model == "rppd"]
    print(f"{name}: {len(units)} rppd extracted: {[(unit.nodes, unit.params) for unit in units]}")
    assert len(units) == params.units
    for unit in units:
        assert unit.nodes[2] == "VSS"
        assert Decimal(unit.params["w"].rstrip("u")) == params.width
        assert Decimal(unit.params["l"].rstrip("u")) == params.length

    # Value of the extracted netlist
    simulated = _ngspice_ohms(tmp_path, extracted, name)
    expected = array_ohms(model, params)
    print(f"{name}: extracted {simulated:.6g} Ohm, formula {expected:.6g} Ohm ({simulated / expected - 1:+.4%})")
    assert abs(simulated / expected - 1) < TOLERANCE
