"""Well tables and the attachment proof"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ditlay import build, checks, spice, tech, wells
from ditlay.primitives import arm, switch_cell

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# Cells of the proof: one switch cell, and one arm for the hierarchical names
PROOF_CELLS = ["switch_cell_w40_f5", "arm_n2_w200_f5"]

# A switch cell of a random draw that settled at a false operating point on its
# extracted netlist when the table had no .nodeset
RANDOM_DRAW = switch_cell.SwitchCellParams(finger_width="2.33", fingers=53, group_fingers=33,
                                           rg=2.2e3, rb=43.5e3, rnw=11.4e3)

# Where the random draw's GDS, netlist and table go, apart from the build's cells
RANDOM_DRAW_FOLDER = "build/wells_cases"


@pytest.fixture(scope="module")
def netlists(built, extract):
    """Schematic and extracted netlist of each proof cell, by naming form."""
    return {name: {"hier": built / "netlist" / f"{name}.spice", "flat": extract(name)}
            for name in PROOF_CELLS}


@pytest.fixture(scope="module")
def random_draw(signoff_command, tmp_path_factory):
    """Table and extracted netlist of the random draw's switch cell.

    The cell is in no sign-off configuration, and signoff extract refuses a cell
    outside library.cells, so a scratch configuration lists it. The scratch
    configuration includes the primitives' locked limits and reads the cell
    from build/wells_cases.
    """
    name = RANDOM_DRAW.name
    folder = ROOT / RANDOM_DRAW_FOLDER
    print(f"drawing {name} into {RANDOM_DRAW_FOLDER}", flush=True)
    canvas = switch_cell.layout(RANDOM_DRAW)
    canvas.write(folder / "gds" / f"{name}.gds")
    build.write_netlist(switch_cell.netlist(RANDOM_DRAW), folder / "netlist" / f"{name}.spice")
    table = wells.write_table(name, canvas.wells, folder / "wells" / f"{name}.spice")

    configuration = tmp_path_factory.mktemp("signoff") / "random_draw.toml"
    configuration.write_text("\n".join([
        "# Scratch configuration of one switch cell of a random draw, for its extracted netlist",
        'include = "signoff/primitives.limits.toml"',
        "[library]",
        f'cells = ["{name}"]',
        f'layout = "{RANDOM_DRAW_FOLDER}/gds/{{cell}}.gds"',
        f'schematic = "{RANDOM_DRAW_FOLDER}/netlist/{{cell}}.spice"',
    ]) + "\n")
    print(f"signoff extract {configuration.name} {name}", flush=True)
    result = subprocess.run([signoff_command, "extract", str(configuration), name], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        pytest.fail(f"signoff extract {name} failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return {"name": name, "table": table, "flat": ROOT / "build" / "extracted" / f"{name}.spice"}


def _without_nodeset(table, folder):
    """A copy of a table without its .nodeset lines, as the tables were before the mend."""
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / table.name
    copy.write_text("".join(line for line in table.read_text().splitlines(True) if not line.startswith(".nodeset")))
    return copy


def _print_wells(label, result):
    print(f"{label}: wells_attached = {result['wells_attached']}, wells_unbalanced = {result['wells_unbalanced']}")
    for index, well in enumerate(result["wells"], 1):
        print("  " + "\n  ".join(wells.well_lines(index, well)), flush=True)


# Tables

@pytest.mark.parametrize("params", switch_cell.SIZES + arm.SIZES, ids=lambda params: params.name)
def test_table_holds_one_line_a_well(built, params):
    table = built / "wells" / f"{params.name}.spice"
    expected = getattr(params, "cells", 1)
    for form in wells.FORMS:
        rows = wells.read_table(table, form)
        print(f"{params.name} {form}: {[row[:2] for row in rows]}")
        assert len(rows) == expected
        assert all(length > 0 and width > 0 for _, _, length, width in rows)


def test_table_names_follow_each_netlist(built):
    hier = wells.read_table(built / "wells" / "arm_n3_w200_f5.spice", "hier")
    flat = wells.read_table(built / "wells" / "arm_n3_w200_f5.spice", "flat")
    print(hier[0][:2], flat[0][:2])
    assert hier[0][:2] == ("xdut.xcell1.body", "xdut.xcell1.nwell")
    assert flat[0][:2] == ("xdut.xcell1_body", "xdut.xcell1_nwell")


def test_table_starts_every_well_at_its_bias(built):
    text = (built / "wells" / "arm_n2_w200_f5.spice").read_text()
    print(text)
    assert ".nodeset v(xdut.xcell2.body)=0 v(xdut.xcell2.nwell)=3.3" in text
    assert ".nodeset v(xdut.xcell2_body)=0 v(xdut.xcell2_nwell)=3.3" in text


def test_table_nets_exist_in_the_schematic(built):
    circuits = checks.read_spice(built / "netlist" / "switch_cell_w200_f5.spice")
    nodes = {node for instance in circuits["switch_cell_w200_f5"].instances for node in instance.nodes}
    assert {"body", "nwell"} <= nodes


# Attachment and capacitance

@pytest.mark.parametrize("gate", [0.0, 3.3], ids=["off", "on"])
@pytest.mark.parametrize("form", wells.FORMS)
@pytest.mark.parametrize("name", PROOF_CELLS)
def test_wells_attach_and_add_their_junction_capacitance(netlists, tmp_path, name, form, gate):
    table = ROOT / "build" / "wells" / f"{name}.spice"
    rows = wells.read_table(table, form)
    print(f"{name}, {form} netlist, gate at {gate} V: runs with and without {table.name}", flush=True)
    attached = wells.run_proof(tmp_path / "with", name, netlists[name][form], table, form, gate)
    detached = wells.run_proof(tmp_path / "without", name, netlists[name][form], None, form, gate, nets_from=table)
    _print_wells("with the table", attached)
    assert attached["wells_attached"] == len(rows)
    assert attached["wells_unbalanced"] == detached["wells_unbalanced"] == 0

    for row, with_wells, without_wells in zip(rows, attached["wells"], detached["wells"]):
        body, nwell = wells.added_capacitance(with_wells["z"], without_wells["z"])
        well = wells.Well((), row[2], row[3])
        inner, outer = wells.hand_capacitance(well, with_wells["well_volts"] - with_wells["body_volts"],
                                              with_wells["well_volts"])
        print(f"{row[0]}: body gains {body * 1e15:.1f} fF (hand {inner * 1e15:.1f} fF), "
              f"n-well gains {nwell * 1e15:.1f} fF (hand {(inner + outer) * 1e15:.1f} fF)")
        assert body == pytest.approx(inner, rel=0.10, abs=0)
        assert nwell == pytest.approx(inner + outer, rel=0.10, abs=0)


def test_misspelled_attachment_fails_the_count(netlists, tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__"))
    patch = FAULTS / "well_misspelled.patch"
    print(f"applying {patch.name} to a copy", flush=True)
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True, timeout=60)
    subprocess.run([sys.executable, "-m", "ditlay", "build", "build"], cwd=copy, check=True,
                   capture_output=True, timeout=600)
    table = copy / "build" / "wells" / "switch_cell_w40_f5.spice"
    print(table.read_text())
    assert ".nodeset v(xdut.body)=0 v(xdut.nwel)=3.3" in table.read_text()
    result = wells.run_proof(tmp_path / "run", "switch_cell_w40_f5", netlists["switch_cell_w40_f5"]["flat"],
                             table, "flat", 0.0)
    _print_wells("the misspelled table, with its .nodeset", result)
    assert result["wells_attached"] != 1
    assert result["wells"][0]["state"] == "detached"


# False operating points

def test_false_point_of_the_700_um_cell_and_its_mend(built, tmp_path):
    name = "switch_cell_w700_f10"
    table = built / "wells" / f"{name}.spice"
    netlist = built / "netlist" / f"{name}.spice"
    bare = _without_nodeset(table, tmp_path / "bare")

    # The bench: Hdl21 netlist, tt, 27 °C, gate at 0 V, no probe
    print(f"{name}, hier netlist, gate at 0 V, no probe current: without and with the .nodeset", flush=True)
    false = wells.run_proof(tmp_path / "without", name, netlist, bare, "hier", 0.0, nets_from=table, probe_current=0)
    _print_wells("without the .nodeset", false)
    assert false["wells"][0]["state"] == "unbalanced"
    assert false["wells"][0]["well_volts"] > 8.0 and false["wells"][0]["body_volts"] < -1.0

    mended = wells.run_proof(tmp_path / "with", name, netlist, table, "hier", 0.0, probe_current=0)
    _print_wells("with the .nodeset", mended)
    assert [well["state"] for well in mended["wells"]] == ["attached"]


def test_false_point_of_the_random_draw_and_its_mend(random_draw, tmp_path):
    name, table, netlist = random_draw["name"], random_draw["table"], random_draw["flat"]
    bare = _without_nodeset(table, tmp_path / "bare")

    # No probe current, as a bench sees the cell. Since the stripe rework of the
    # layout, this netlist settles at the true point with the proof's 1 nA probes.
    print(f"{name}, extracted netlist, gate at 0 V, no probe current: without and with the .nodeset", flush=True)
    false = wells.run_proof(tmp_path / "without", name, netlist, bare, "flat", 0.0, nets_from=table, probe_current=0.0)
    _print_wells("without the .nodeset", false)
    assert false["wells"][0]["state"] == "unbalanced"

    mended = wells.run_proof(tmp_path / "with", name, netlist, table, "flat", 0.0, probe_current=0.0)
    _print_wells("with the .nodeset", mended)
    assert [well["state"] for well in mended["wells"]] == ["attached"]


def test_nodeset_lets_go_at_another_vdd(netlists, tmp_path):
    table = ROOT / "build" / "wells" / "switch_cell_w40_f5.spice"
    print("switch_cell_w40_f5, flat netlist, VDD at 3.0 V with the .nodeset at 3.3 V", flush=True)
    result = wells.run_proof(tmp_path, "switch_cell_w40_f5", netlists["switch_cell_w40_f5"]["flat"], table, "flat", 0.0,
                             vdd=3.0)
    _print_wells("VDD at 3.0 V", result)
    assert result["wells"][0]["state"] == "attached"
    assert result["wells"][0]["well_volts"] == pytest.approx(3.0, abs=0.01)


# The count and the readers on their own cases

def _well(body, nwell):
    return {"body_volts": body, "well_volts": nwell}


def test_bias_just_inside_counts():
    assert wells.count_attached([_well(0.0999, 3.3 - 0.0999)], 3.3) == 1


@pytest.mark.parametrize("body, nwell", [(0.1001, 3.3), (-0.1001, 3.3), (0.0, 3.1999), (0.0, 3.4001)])
def test_bias_just_past_the_limit_does_not_count(body, nwell):
    assert wells.count_attached([_well(body, nwell)], 3.3) == 0


def test_count_takes_wells_in_either_order():
    good, bad = _well(0.0, 3.3), _well(0.44, 0.0)
    assert wells.count_attached([good, bad], 3.3) == wells.count_attached([bad, good], 3.3) == 1


PROOF_TEXT = "body1 = 1e-05\nnwell1 = 3.3\ndrive1_body = 1 2 3 4\ndrive1_well = 1 2 3 4\n"


def test_proof_output_reads():
    result = wells.parse_proof(PROOF_TEXT, 1)
    print(result)
    assert (result["wells"][0]["body_volts"], result["wells"][0]["well_volts"]) == (1e-05, 3.3)


@pytest.mark.parametrize("dropped", ["body1", "nwell1", "drive1_body", "drive1_well"])
def test_proof_output_without_figures_fails(dropped):
    text = "".join(line for line in PROOF_TEXT.splitlines(True) if not line.startswith(dropped + " "))
    with pytest.raises(wells.WellError, match="printed no"):
        wells.parse_proof(text, 1)


@pytest.mark.parametrize("old, new", [("2 3 4\ndrive1_well", "2 3 nan?\ndrive1_well"),
                                      ("2 3 4\ndrive1_well", "2 3 inf\ndrive1_well"),
                                      ("nwell1 = 3.3", "nwell1 = nan"),
                                      ("body1 = 1e-05", "body1 = 1e-05V")])
def test_garbled_proof_line_fails(old, new):
    with pytest.raises(wells.WellError, match="not understood|no number|no finite figure"):
        wells.parse_proof(PROOF_TEXT.replace(old, new), 1)


def test_held_output_reads_and_a_missing_or_garbled_current_fails():
    text = "held_body1 = 1.5e-04\nheld_well1 = -1.5e-04\n"
    assert wells.parse_held(text, 1) == [(1.5e-04, -1.5e-04)]
    with pytest.raises(wells.WellError, match="printed no held_well1"):
        wells.parse_held(text.splitlines()[0], 1)
    with pytest.raises(wells.WellError, match="no finite figure"):
        wells.parse_held(text.replace("-1.5e-04", "nan"), 1)


# The classes of a well

def _held(body, nwell, residual_body, residual_nwell):
    return {"body_volts": body, "well_volts": nwell, "residual_body": residual_body, "residual_nwell": residual_nwell}


@pytest.mark.parametrize("residual", [0.999e-6, -0.999e-6])
def test_residual_just_inside_is_balanced(residual):
    assert wells.classify(_held(0.0, 3.3, residual, residual), 3.3) == "attached"


@pytest.mark.parametrize("residual_body, residual_nwell", [(1.001e-6, 0.0), (-1.001e-6, 0.0),
                                                           (0.0, 1.001e-6), (0.0, -1.001e-6)])
def test_residual_just_past_the_limit_is_unbalanced(residual_body, residual_nwell):
    assert wells.classify(_held(0.0, 3.3, residual_body, residual_nwell), 3.3) == "unbalanced"


def test_residual_takes_the_greater_net_in_either_order():
    assert wells.classify(_held(0.0, 3.3, 1e-4, 1e-9), 3.3) == "unbalanced"
    assert wells.classify(_held(0.0, 3.3, 1e-9, 1e-4), 3.3) == "unbalanced"


@pytest.mark.parametrize("body, nwell", [(0.1001, 3.3), (0.0, 3.1999), (-1.244, 8.483)])
def test_balanced_well_off_its_bias_is_detached(body, nwell):
    assert wells.classify(_held(body, nwell, 1e-12, -1e-12), 3.3) == "detached"


def test_unbalanced_well_is_not_attached_even_at_its_bias():
    assert wells.classify(_held(0.0, 3.3, 2e-6, 0.0), 3.3) == "unbalanced"


@pytest.mark.parametrize("key", ["residual_body", "residual_nwell", "body_volts", "well_volts"])
def test_well_without_a_figure_fails_its_class(key):
    well = _held(0.0, 3.3, 0.0, 0.0)
    del well[key]
    with pytest.raises(wells.WellError, match=f"has no {key}"):
        wells.classify(well, 3.3)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "1e-9"])
def test_well_with_a_garbled_residual_fails_its_class(value):
    with pytest.raises(wells.WellError, match="no finite"):
        wells.classify(_held(0.0, 3.3, value, 0.0), 3.3)


def test_main_fails_on_an_unbalanced_well(monkeypatch, capsys):
    def fake_proof(folder, cell, netlist, table, form, gate, **options):
        well = _held(-1.244, 8.483, 1.037e-4, -1.037e-4)
        well.update(cell_body=1.036e-4, cell_nwell=-1.036e-4, state=wells.classify(well, 3.3),
                    z=[[1j, 0.5j], [0.5j, 1j]])
        return {"wells": [well], "wells_attached": wells.count_attached([well], 3.3), "wells_unbalanced": 1}

    monkeypatch.setattr(wells, "run_proof", fake_proof)
    monkeypatch.setattr(wells, "read_table", lambda table, form: [("xdut.body", "xdut.nwell", 10.0, 10.0)])
    assert wells.main(["switch_cell_w700_f10", "netlist.spice", "hier"]) == 1
    output = capsys.readouterr().out
    print(output)
    assert "well1 = unbalanced" in output and "well1_residual_body_uA = 103.7" in output


def test_missing_table_fails(tmp_path):
    with pytest.raises(wells.WellError, match="missing"):
        wells.read_table(tmp_path / "absent.spice", "flat")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.spice"
    path.write_text(".lib flat\nxwell1 xdut.body xdut.nwell isolbox\n.endl flat\n")
    with pytest.raises(wells.WellError, match="not understood"):
        wells.read_table(path, "flat")


def test_table_without_a_nodeset_fails(tmp_path):
    path = tmp_path / "table.spice"
    text = wells.table_text("cell", [wells.Well(("x1",), 10.0, 10.0), wells.Well(("x2",), 10.0, 10.0)])
    path.write_text("".join(line for line in text.splitlines(True) if "xdut.x1_body)" not in line))
    with pytest.raises(wells.WellError, match="well 1 of section flat has no .nodeset"):
        wells.read_table(path, "flat")


def test_table_with_a_nodeset_of_other_nodes_fails(tmp_path):
    path = tmp_path / "table.spice"
    path.write_text(wells.table_text("cell", [wells.Well((), 10.0, 10.0)]).replace("v(xdut.nwell)=", "v(xdut.nwel)="))
    with pytest.raises(wells.WellError, match="has no .nodeset of xdut.body and xdut.nwell"):
        wells.read_table(path, "hier")


def test_table_with_a_nodeset_before_its_well_fails(tmp_path):
    path = tmp_path / "table.spice"
    path.write_text(".lib flat\n.nodeset v(xdut.body)=0 v(xdut.nwell)=3.3\n"
                    "xwell1 xdut.body xdut.nwell 0 isolbox l=10.000u w=10.000u\n.endl flat\n")
    with pytest.raises(wells.WellError, match="not understood"):
        wells.read_table(path, "flat")


def test_table_without_the_section_fails(tmp_path):
    path = tmp_path / "table.spice"
    path.write_text(wells.table_text("cell", [wells.Well((), 10.0, 10.0)]).replace(".lib flat", ".lib other"))
    with pytest.raises(wells.WellError, match="no well in section flat"):
        wells.read_table(path, "flat")


def test_singular_matrix_fails():
    with pytest.raises(wells.WellError, match="singular"):
        wells.admittance([[1, 1], [1, 1]])


# Hand capacitance

def test_hand_inner_junction_takes_the_cards_perimeter():
    well = wells.Well((), 74.1, 15.21)
    reverse = 3.3
    model = wells._models()["dincaparea_mod"]
    cj, cjsw = float(model["cj"]), float(model["cjsw"])
    mj, mjsw = float(model["mj"]), float(model["mjsw"])
    vj, php = float(model["vj"]), float(model["php"])

    # The card's dpwdnw: aws = (w - 2.1) (l - 2.1), pws = 2 (w + l) - 8 * 1.05, and pj = pws - 3
    area = (74.1 - 2.1) * (15.21 - 2.1)
    perimeter = 2 * (74.1 + 15.21) - 8 * 1.05 - 3
    expected = cj * area * (1 + reverse / vj) ** -mj + cjsw * perimeter * (1 + reverse / php) ** -mjsw
    inner, _ = wells.hand_capacitance(well, reverse, reverse)
    print(f"hand {inner * 1e15:.3f} fF, card's form {expected * 1e15:.3f} fF", flush=True)
    assert inner == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("length, width", [(74.1, 15.21), (20.0, 9.5)])
def test_card_geometry_equals_what_ngspice_gives_each_diode(tmp_path, length, width):
    geometry = wells.junction_geometry(wells.Well((), length, width))
    devices = {"dincaparea": "xdpwdnw", "doutcaparea": "xdnwpsub", "doutcapcorner": "xdnwpsub"}
    lines = [
        "* Capacitance diodes of one isolbox",
        f".lib {tech.kit().ngspice / 'models' / 'cornerDIO.lib'} dio_tt",
        "vbody body 0 dc 0",
        "vwell nwell 0 dc 3.3",
        f"xwell1 body nwell 0 isolbox l={length}u w={width}u",
        ".control",
        "op",
    ]
    for device, subckt in devices.items():
        lines += [f"let area = @d.xwell1.{subckt}.{device}[area]",
                  f"let perimeter = @d.xwell1.{subckt}.{device}[pj]",
                  f"echo {device} = $&area $&perimeter"]
    lines += [".endc", ".end"]
    output = spice.run("\n".join(lines), tmp_path, "geometry", timeout=60)
    for device in devices:
        _, area, perimeter, _ = geometry[device]
        simulated = [float(word) for word in re.search(rf"^{device} = (.+)$", output, re.M).group(1).split()]
        print(f"{device}: card {area:.4g} um², {perimeter:.4g} um; ngspice {simulated}", flush=True)
        assert simulated == pytest.approx([area, perimeter], rel=1e-5, abs=0)


@pytest.mark.parametrize("formula", ["2*w+__import__", "2*unknown", "3*(w", "1;2"])
def test_garbled_card_formula_fails(formula):
    with pytest.raises(wells.WellError, match="not understood"):
        wells._value(formula, {"w": 1.0})


def test_card_without_the_subcircuit_fails(monkeypatch):
    monkeypatch.setattr(wells, "_card", lambda: ".subckt isolbox isosub NWell bn\n.ends isolbox\n")
    with pytest.raises(wells.WellError, match="0 subcircuits named dpwdnw"):
        wells.junction_geometry(wells.Well((), 10.0, 10.0))


def test_card_subcircuit_without_its_end_fails(monkeypatch):
    monkeypatch.setattr(wells, "_card", lambda: ".subckt dpwdnw isosub NWell\n+l=3u\n")
    with pytest.raises(wells.WellError, match="no .ends"):
        wells.junction_geometry(wells.Well((), 10.0, 10.0))
