"""Ring check and ring cells: built cells pass, cut and missing rings fail"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ditlay import build, checks, ringcheck, tech
from ditlay.blocks import attenuator
from ditlay.primitives import arm, guard_ring, ladder, pair, switch_cell

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "guard_ring_deleted.patch"

ARMS = [params.name for params in arm.SIZES]
SWITCH_CELLS = [params.name for params in switch_cell.SIZES]
RING_CELLS = [params.name for params in guard_ring.SIZES]
PAIRS = {params.name: 2 * params.fingers + 4 for params in pair.SIZES}
LADDERS = {params.name: params.units + 2 for params in ladder.SIZES}
ATTENUATORS = {params.name: params.shunt.units * 2 + params.series.units for params in attenuator.SIZES}

# Contact row on the bottom side of nwell_ring_40x10, in dbu. The generator
# centres the contact ring in the n+ band, which lies 0.24 um (NW_e) inside
# each edge of the 1.05 um NWell ring, so the row lies 0.24 + 0.57 / 2 =
# 0.525 um below the inner box.
BOTTOM_ROW = -525


# Helpers


def run_check(*paths, cwd=ROOT):
    """The ring check's command line on some files: exit code and output."""
    command = [sys.executable, "-m", "ditlay.ringcheck", *map(str, paths)]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "PDK": tech.KIT_NAME})
    print(result.stdout, result.stderr)
    return result.returncode, result.stdout + result.stderr


def findings_of(path):
    """Findings of one file, each printed."""
    findings = ringcheck.check_file(path)
    for finding in findings:
        print(finding.line())
    return findings


def layer_index(layout, name):
    return layout.layer(*tech.kit().layer(name))


def edited(source, target, edit):
    """A flattened copy of a GDS file after edit(layout, top) has changed it."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    edit(layout, top)
    layout.write(str(target))
    return target


def cut(layer, box_of):
    """An edit that removes a box, given by box_of(layout, top) in dbu, from one layer."""
    def edit(layout, top):
        index = layer_index(layout, layer)
        region = db.Region(top.shapes(index)) - db.Region(box_of(layout, top))
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    return edit


def loop_box(layout, top, layer):
    """Outer box of the largest closed loop of a layer."""
    region = db.Region(top.shapes(layer_index(layout, layer))).merged()
    loops = [polygon for polygon in region.each() if polygon.holes()]
    return max(loops, key=lambda polygon: polygon.area()).bbox()


def across_left_side(layer):
    """A 1 um tall box across the left side of a layer's largest loop, at its middle height."""
    def box_of(layout, top):
        box = loop_box(layout, top, layer)
        middle = box.center().y
        return db.Box(box.left - 100, middle - 500, box.left + 1200, middle + 500)
    return box_of


def keep(layout, top, layer, wanted):
    """Keep only the shapes of a layer whose box is wanted."""
    index = layer_index(layout, layer)
    boxes = [shape.bbox() for shape in top.shapes(index).each()]
    top.shapes(index).clear()
    for box in boxes:
        if wanted(box):
            top.shapes(index).insert(box)


def contact_centres(layout, top):
    return [shape.bbox().center() for shape in top.shapes(layer_index(layout, "Cont")).each()]


def respace_bottom_row(gaps, start=5000, stop=12000, row=BOTTOM_ROW):
    """An edit that empties the bottom contact row between two x in dbu and refills it.

    New contacts follow the last kept one at the given gaps in dbu, then at the
    least pitch of 0.34 um up to the next kept contact.
    """
    def edit(layout, top):
        half = round(float(tech.kit().rule("Cnt_a")) * 500)
        keep(layout, top, "Cont", lambda box: not (box.center().y == row and start < box.center().x < stop))
        kept = [centre.x for centre in contact_centres(layout, top) if centre.y == row]
        index = layer_index(layout, "Cont")
        left = max(x for x in kept if x <= start)
        right = min(x for x in kept if x >= stop)
        position, placed = left, []
        for gap in gaps:
            position += gap
            placed.append(position)
        while right - position > 340:
            position += 340
            placed.append(position)
        for x in placed:
            top.shapes(index).insert(db.Box(x - half, row - half, x + half, row + half))
        print(f"bottom row refilled from x = {left} to {right} dbu with gaps {gaps}, then 340")
    return edit


@pytest.fixture(scope="session")
def ring_cells(tmp_path_factory):
    """Every ring cell's GDS and netlist, built into a folder of its own."""
    folder = tmp_path_factory.mktemp("rings")
    for params in guard_ring.SIZES:
        guard_ring.layout(params).write(folder / "gds" / f"{params.name}.gds")
        build.write_netlist(guard_ring.netlist(params), folder / "netlist" / f"{params.name}.spice")
        print(f"built {params.name} into {folder}")
    return folder


# Built cells pass


@pytest.mark.parametrize("name", ARMS + SWITCH_CELLS)
def test_built_cell_passes(built, name):
    findings = findings_of(built / "gds" / f"{name}.gds")
    assert findings
    assert all(finding.passed for finding in findings)


def test_command_passes_on_the_built_arms_and_switch_cells(built):
    paths = [built / "gds" / f"{name}.gds" for name in ARMS + SWITCH_CELLS]
    code, output = run_check(*paths)
    lines = output.strip().splitlines()
    assert code == 0
    assert lines[-1].startswith("ring check: PASS")
    for name in ARMS:
        assert f"arm {name}: pass" in output
    # One arm line a file, and one n-well ring line a switch cell
    assert sum(line.startswith("arm ") for line in lines) == len(ARMS)
    assert sum(line.startswith("n-well ring ") for line in lines) == sum(params.cells for params in arm.SIZES) + len(SWITCH_CELLS)


@pytest.mark.parametrize("name, devices", list(PAIRS.items()) + list(LADDERS.items()) + list(ATTENUATORS.items()))
def test_built_pair_and_ladder_pass_with_every_device_counted(built, name, devices):
    # A pair has its fingers and a dummy at each row end, a ladder its units and two dummies
    findings = findings_of(built / "gds" / f"{name}.gds")
    assert len(findings) == 1
    assert findings[0].passed
    assert findings[0].figures["gates"] == devices


@pytest.mark.parametrize("name", ["pair_nmos_w8_f2_l1", "pair_pmos_w8_f2_l1", "ladder_n4_w1_l4",
                                  attenuator.SIZES[0].name])
def test_pair_or_ladder_with_a_cut_ring_fails(built, tmp_path, name):
    path = edited(built / "gds" / f"{name}.gds", tmp_path / f"{name}.gds", cut("Activ", across_left_side("pSD")))
    findings = findings_of(path)
    assert not findings[0].passed


@pytest.mark.parametrize("name", RING_CELLS)
def test_ring_cell_passes(ring_cells, name):
    findings = findings_of(ring_cells / "gds" / f"{name}.gds")
    assert len(findings) == 1
    assert findings[0].passed


def test_gate_count_and_corner_gap_against_hand_values(built, ring_cells):
    # 40 fingers a switch_cell_w200_f5, three cells in arm_n3_w200_f5
    findings = findings_of(built / "gds" / "arm_n3_w200_f5.gds")
    assert findings[0].figures["gates"] == 120
    assert [finding.figures["gates"] for finding in findings[1:]] == [40, 40, 40]

    # nwell_ring_10x6: the contact row runs 0.525 um out from the 10 x 6 um box.
    # Bottom and top rows: 11.05 um of path hold 33 contacts at 0.345 um, the
    # first 0.005 um from the corner. Side rows start one pitch in: 6.36 um hold
    # 19 contacts, the first 0.075 um further in. The corner gap is
    # 0.005 + 0.345 + 0.075 = 0.425 um, the greatest along the loop.
    finding, = findings_of(ring_cells / "gds" / "nwell_ring_10x6.gds")
    assert finding.figures["contacts"] == 2 * 33 + 2 * 19
    assert abs(finding.figures["greatest_gap_um"] - 0.425) < 0.0005


def test_ring_cell_ports_equal_their_labels(ring_cells):
    for name in RING_CELLS:
        faults = checks.port_faults(ring_cells / "netlist" / f"{name}.spice", ring_cells / "gds" / f"{name}.gds", name)
        print(f"{name}: {faults or 'ports equal labels'}")
        assert faults == []


def test_gap_limit_is_three_least_contact_pitches():
    rules = tech.kit()
    assert ringcheck.gap_limit() == pytest.approx(3 * float(rules.rule("Cnt_a") + rules.rule("Cnt_b")))
    assert ringcheck.gap_limit() == pytest.approx(1.02)


# Cut and missing rings fail


def test_arm_with_cut_substrate_ring_fails(built, tmp_path):
    gds = edited(built / "gds" / "arm_n3_w200_f5.gds", tmp_path / "arm_n3_w200_f5.gds",
                 cut("Activ", lambda layout, top: _substrate_ring_cut(layout, top)))
    code, output = run_check(gds)
    assert code != 0
    assert "arm arm_n3_w200_f5: FAIL: no closed substrate ring" in output
    assert output.strip().splitlines()[-1].startswith("ring check: FAIL")


def _substrate_ring_cut(layout, top):
    """A box across the left side of the p+ ring, which is the outermost Activ loop."""
    activ = db.Region(top.shapes(layer_index(layout, "Activ"))).merged()
    ring = max((polygon for polygon in activ.each() if polygon.holes()), key=lambda polygon: polygon.bbox().width())
    box = ring.bbox()
    return db.Box(box.left - 100, box.center().y - 500, box.left + 1000, box.center().y + 500)


def test_arm_with_a_gate_outside_its_ring_fails(built, tmp_path):
    def add_gate(layout, top):
        box = _substrate_ring_cut(layout, top)
        x, y = box.left - 5000, box.bottom
        top.shapes(layer_index(layout, "Activ")).insert(db.Box(x, y, x + 1000, y + 1000))
        top.shapes(layer_index(layout, "GatPoly")).insert(db.Box(x + 300, y - 200, x + 750, y + 1200))

    findings = findings_of(edited(built / "gds" / "arm_n2_w200_f5.gds", tmp_path / "arm_n2_w200_f5.gds", add_gate))
    assert findings[0].faults == ["no closed substrate ring holds all 81 gates"]


def test_arm_with_its_ring_off_vss_fails(built, tmp_path):
    def drop_ring_vias(layout, top):
        activ = db.Region(top.shapes(layer_index(layout, "Activ"))).merged()
        ring = db.Region(max((polygon for polygon in activ.each() if polygon.holes()),
                             key=lambda polygon: polygon.bbox().width()))
        keep(layout, top, "Via1", lambda box: (ring & db.Region(box)).is_empty())

    findings = findings_of(edited(built / "gds" / "arm_n2_w200_f5.gds", tmp_path / "arm_n2_w200_f5.gds", drop_ring_vias))
    assert findings[0].faults == ["the substrate ring is not on the net of VSS"]


def test_arm_without_a_vss_label_fails(built, tmp_path):
    def drop_vss_label(layout, top):
        index = layer_index(layout, "Metal4.pin")
        texts = [shape.text for shape in top.shapes(index).each() if shape.is_text()]
        top.shapes(index).clear()
        for text in texts:
            if text.string != "VSS":
                top.shapes(index).insert(text)

    findings = findings_of(edited(built / "gds" / "arm_n2_w200_f5.gds", tmp_path / "arm_n2_w200_f5.gds", drop_vss_label))
    assert findings[0].faults == ["no VSS label on metal in the top cell"]


def test_switch_cell_with_cut_nwell_ring_fails(built, tmp_path):
    gds = edited(built / "gds" / "switch_cell_w200_f5.gds", tmp_path / "switch_cell_w200_f5.gds",
                 cut("NWell", across_left_side("NWell")))
    findings = findings_of(gds)
    assert not findings[0].passed
    assert "not closed by an NWell loop" in findings[0].faults[0]


@pytest.mark.parametrize("layer, fault", [
    ("Metal1", "no closed Metal1 loop over the n+ loop"),
    ("Activ", "no closed n+ Activ loop inside the NWell ring"),
])
def test_switch_cell_with_cut_contact_ring_fails(built, tmp_path, layer, fault):
    # Across the left side of the n-well ring, where only the ring's own shapes lie
    gds = edited(built / "gds" / "switch_cell_w40_f5.gds", tmp_path / "switch_cell_w40_f5.gds",
                 cut(layer, across_left_side("NWell")))
    code, output = run_check(gds)
    assert code != 0
    assert f"n-well ring switch_cell_w40_f5: FAIL: {fault}" in output


def test_ring_cut_off_from_rnw_fails(built, tmp_path):
    def drop_ring_vias(layout, top):
        ring = db.Region(top.shapes(layer_index(layout, "NWell")))
        keep(layout, top, "Via1", lambda box: (ring & db.Region(box)).is_empty())

    findings = findings_of(edited(built / "gds" / "switch_cell_w200_f5.gds", tmp_path / "switch_cell_w200_f5.gds",
                                  drop_ring_vias))
    assert findings[0].faults == ["no rppd joins the contact ring to VDD"]


def test_ring_tied_straight_to_vdd_fails(built, tmp_path):
    def short_resistors(layout, top):
        bodies = db.Region(top.shapes(layer_index(layout, "PolyRes"))).merged()
        for body in bodies.each():
            top.shapes(layer_index(layout, "Metal1")).insert(body.bbox().enlarged(400, 400))

    findings = findings_of(edited(built / "gds" / "switch_cell_w40_f5.gds", tmp_path / "switch_cell_w40_f5.gds",
                                  short_resistors))
    assert findings[0].faults == ["the contact ring is on VDD itself, not through an rppd"]


@pytest.mark.parametrize("outward, passes", [(0, False), (5, True)])
def test_nbulay_must_reach_under_the_ring_all_round(ring_cells, tmp_path, outward, passes):
    # The nBuLay box's left edge at the ring's inner edge fails, 5 nm under the ring passes
    def move_left_edge(layout, top):
        index = layer_index(layout, "nBuLay")
        box = db.Region(top.shapes(index)).bbox()
        top.shapes(index).clear()
        top.shapes(index).insert(db.Box(-outward, box.bottom, box.right, box.top))

    finding, = findings_of(edited(ring_cells / "gds" / "nwell_ring_40x10.gds",
                                  tmp_path / "nwell_ring_40x10.gds", move_left_edge))
    assert finding.passed == passes


@pytest.mark.parametrize("past, passes", [(0, True), (5, False)])
def test_nbulay_must_stay_inside_the_ring(ring_cells, tmp_path, past, passes):
    # The nBuLay box's left edge at the ring's outer edge passes, 5 nm past it fails
    def move_left_edge(layout, top):
        index = layer_index(layout, "nBuLay")
        box = db.Region(top.shapes(index)).bbox()
        outer = loop_box(layout, top, "NWell")
        top.shapes(index).clear()
        top.shapes(index).insert(db.Box(outer.left - past, box.bottom, box.right, box.top))

    finding, = findings_of(edited(ring_cells / "gds" / "nwell_ring_40x10.gds",
                                  tmp_path / "nwell_ring_40x10.gds", move_left_edge))
    assert finding.passed == passes


# Contact gaps


@pytest.mark.parametrize("gap, passes", [(1020, True), (1025, False)])
def test_contact_gap_just_past_the_limit(ring_cells, tmp_path, gap, passes):
    finding, = findings_of(edited(ring_cells / "gds" / "nwell_ring_40x10.gds", tmp_path / "nwell_ring_40x10.gds",
                                  respace_bottom_row([gap])))
    assert abs(finding.figures["greatest_gap_um"] - gap / 1000) < 0.0005
    assert finding.passed == passes


@pytest.mark.parametrize("gaps, greatest", [
    ([800, 1000], 1.0),
    ([1000, 800], 1.0),
    ([900, 1100], 1.1),
    ([1100, 900], 1.1),
])
def test_greatest_contact_gap_in_either_order(ring_cells, tmp_path, gaps, greatest):
    finding, = findings_of(edited(ring_cells / "gds" / "nwell_ring_40x10.gds", tmp_path / "nwell_ring_40x10.gds",
                                  respace_bottom_row(gaps)))
    assert abs(finding.figures["greatest_gap_um"] - greatest) < 0.0005
    assert finding.passed == (greatest <= ringcheck.gap_limit())


def test_gap_across_the_start_of_the_loop(ring_cells, tmp_path):
    # The path around the hole starts at its lower left corner, at (-0.525, -0.525) um
    def clear_corner(layout, top):
        keep(layout, top, "Cont", lambda box: box.center().x >= 475 or box.center().y >= 475)

    gds = edited(ring_cells / "gds" / "nwell_ring_40x10.gds", tmp_path / "nwell_ring_40x10.gds", clear_corner)
    layout = db.Layout()
    layout.read(str(gds))
    centres = contact_centres(layout, layout.top_cell())
    up = min(centre.y for centre in centres if centre.x == BOTTOM_ROW)
    along = min(centre.x for centre in centres if centre.y == BOTTOM_ROW)
    expected = ((up - BOTTOM_ROW) + (along - BOTTOM_ROW)) / 1000
    print(f"first contacts after the corner: {up} dbu up, {along} dbu along; gap {expected} um by hand")

    finding, = findings_of(gds)
    assert abs(finding.figures["greatest_gap_um"] - expected) < 0.0005
    assert not finding.passed


def test_contact_gaps_of_one_contact_span_the_loop():
    hole = db.Region(db.Box(0, 0, 10000, 6000))
    gaps = ringcheck.contact_gaps([db.Point(-500, 3000)], hole)
    print(f"one contact: gaps {gaps}")
    assert gaps == [pytest.approx(2 * (11000 + 7000))]


# Middle of the bottom contact row of a substrate ring cell, in dbu
SUBSTRATE_BOTTOM_ROW = -390


@pytest.mark.parametrize("gap, passes", [(1020, True), (1025, False)])
def test_substrate_ring_contact_gap_just_past_the_limit(ring_cells, tmp_path, gap, passes):
    finding, = findings_of(edited(ring_cells / "gds" / "substrate_ring_20x10.gds", tmp_path / "substrate_ring_20x10.gds",
                                  respace_bottom_row([gap], row=SUBSTRATE_BOTTOM_ROW)))
    print(finding.line())
    assert abs(finding.figures["greatest_gap_um"] - gap / 1000) < 0.0005
    assert finding.passed == passes


def test_substrate_ring_without_contacts_fails(ring_cells, tmp_path):
    def clear(layout, top):
        top.shapes(layer_index(layout, "Cont")).clear()

    finding, = findings_of(edited(ring_cells / "gds" / "substrate_ring_20x10.gds",
                                  tmp_path / "substrate_ring_20x10.gds", clear))
    print(finding.line())
    assert finding.faults == ["the substrate ring is not on the net of VSS"]


def test_ring_with_no_contact_fails(ring_cells, tmp_path):
    def clear(layout, top):
        top.shapes(layer_index(layout, "Cont")).clear()

    finding, = findings_of(edited(ring_cells / "gds" / "nwell_ring_10x6.gds", tmp_path / "nwell_ring_10x6.gds", clear))
    assert "no contact joins the Metal1 loop to the n+ loop" in finding.faults


# Inputs that cannot be read


def test_missing_gds_fails(tmp_path):
    missing = tmp_path / "arm_n3_w200_f5.gds"
    with pytest.raises(ringcheck.RingCheckError, match="layout missing"):
        ringcheck.check_file(missing)
    code, output = run_check(missing)
    assert code != 0
    assert "layout missing" in output
    assert output.strip().splitlines()[-1].startswith("ring check: FAIL")


@pytest.mark.parametrize("content", ["text", "empty", "truncated"])
def test_unreadable_gds_fails(built, tmp_path, content):
    gds = tmp_path / "arm_n2_w200_f5.gds"
    data = (built / "gds" / "arm_n2_w200_f5.gds").read_bytes()
    gds.write_bytes({"text": b"not a layout\n", "empty": b"", "truncated": data[:len(data) // 2]}[content])
    with pytest.raises(ringcheck.RingCheckError, match="not readable"):
        ringcheck.check_file(gds)
    code, output = run_check(gds)
    assert code != 0
    assert output.strip().splitlines()[-1].startswith("ring check: FAIL")


def test_one_missing_file_among_good_ones_fails(built, tmp_path):
    code, output = run_check(built / "gds" / "arm_n2_w200_f5.gds", tmp_path / "nothing.gds")
    assert code != 0
    assert "arm arm_n2_w200_f5: pass" in output
    assert output.strip().splitlines()[-1].startswith("ring check: FAIL")


def test_cell_of_unknown_name_fails(built, tmp_path):
    def rename(layout, top):
        top.name = "mystery_cell"

    findings = findings_of(edited(built / "gds" / "switch_cell_w40_f5.gds", tmp_path / "mystery_cell.gds", rename))
    assert [finding.passed for finding in findings] == [False]


def test_wrong_kit_fails(built):
    command = [sys.executable, "-m", "ditlay.ringcheck", str(built / "gds" / "arm_n2_w200_f5.gds")]
    print("running", " ".join(command[1:]), "with PDK=nokit")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "PDK": "nokit"})
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "nokit" in result.stdout
    assert result.stdout.strip().splitlines()[-1].startswith("ring check: FAIL")


def test_no_file_given_fails():
    code, output = run_check()
    assert code != 0
    assert ringcheck.check_files([], out=print) is False


# Ring cell parameters


@pytest.mark.parametrize("arguments, message", [
    (("moat", 10, 10), "ring kind"),
    (("nwell", 10, "0.615"), "under the least 0.62"),
    (("substrate", "0.555", 10), "under the least 0.56"),
    (("substrate", "0.555", 10, 5), "under the least 0.56"),
    (("nwell", "10.002", 10), "5 nm grid"),
    (("nwell", 10, 10, "1.045"), "under the least"),
    (("nwell", 10, 10, "2.505"), "over the widest"),
    (("substrate", 10, 10, "0.775"), "under the least"),
])
def test_ring_sizes_the_generator_cannot_draw_are_refused(arguments, message):
    with pytest.raises(ValueError, match=message):
        guard_ring.RingParams(*arguments)


@pytest.mark.parametrize("arguments", [
    ("nwell", 10, "0.62"),
    ("substrate", "0.56", 10),
    ("substrate", "0.56", 10, 5),
    ("nwell", 10, 10, "1.05"),
    ("nwell", "1.46", 10, "2.5"),
    ("substrate", 10, 10, "0.78"),
])
def test_ring_sizes_at_each_limit_are_taken(arguments):
    params = guard_ring.RingParams(*arguments)
    print(f"{params.name}: least inner side {params.least_inner()} um")


def test_ring_names_carry_their_size():
    assert guard_ring.RingParams("nwell", 40, 10).name == "nwell_ring_40x10"
    assert guard_ring.RingParams("substrate", "20.5", 10).name == "substrate_ring_20p5x10"
    assert guard_ring.RingParams("nwell", 40, 10, "1.5").name == "nwell_ring_40x10_r1p5"
    assert len(guard_ring.SIZES) == 6
    assert sorted(params.kind for params in guard_ring.SIZES) == ["nwell"] * 3 + ["substrate"] * 3


# Planted fault: the arm without its substrate ring


def test_deleted_guard_ring_is_caught_naming_each_arm(tmp_path):
    assert PATCH.read_text().startswith("Deliberate test bug")

    # Copy of the project without .git, .venv and build
    project = tmp_path / "project"
    skipped = {".git", ".venv", "build", ".pytest_cache"}
    shutil.copytree(ROOT, project, ignore=lambda folder, names: [
        name for name in names if (Path(folder) == ROOT and name in skipped) or name == "__pycache__"])
    print(f"copied the project to {project}")

    # Plant the fault and build there
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=project, capture_output=True, text=True,
                            timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    environment = {**os.environ, "PDK": tech.KIT_NAME, "PYTHONPATH": str(project)}
    result = subprocess.run([sys.executable, "-m", "ditlay", "build"], cwd=project, capture_output=True, text=True,
                            timeout=600, env=environment)
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    # The ring check there fails on every arm and passes the switch cells
    arms = [project / "build" / "gds" / f"{name}.gds" for name in ARMS]
    code, output = run_check(*arms, cwd=project)
    assert code != 0
    for name in ARMS:
        assert f"arm {name}: FAIL: no closed substrate ring" in output
    code, output = run_check(*[project / "build" / "gds" / f"{name}.gds" for name in SWITCH_CELLS], cwd=project)
    assert code == 0
