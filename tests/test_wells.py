"""Well tables and the attachment proof"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ditlay import checks, spice, tech, wells
from ditlay.primitives import arm, switch_cell

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# Cells of the proof: one switch cell, and one arm for the hierarchical names
PROOF_CELLS = ["switch_cell_w40", "arm_n2_w200"]


@pytest.fixture(scope="module")
def netlists(built, extract):
    """Schematic and extracted netlist of each proof cell, by naming form."""
    return {name: {"hier": built / "netlist" / f"{name}.spice", "flat": extract(name)}
            for name in PROOF_CELLS}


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
    hier = wells.read_table(built / "wells" / "arm_n3_w200.spice", "hier")
    flat = wells.read_table(built / "wells" / "arm_n3_w200.spice", "flat")
    print(hier[0][:2], flat[0][:2])
    assert hier[0][:2] == ("xdut.xcell1.body", "xdut.xcell1.nwell")
    assert flat[0][:2] == ("xdut.xcell1_body", "xdut.xcell1_nwell")


def test_table_nets_exist_in_the_schematic(built):
    circuits = checks.read_spice(built / "netlist" / "switch_cell_w200.spice")
    nodes = {node for instance in circuits["switch_cell_w200"].instances for node in instance.nodes}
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
    print(f"wells_attached = {attached['wells_attached']} of {len(rows)}")
    assert attached["wells_attached"] == len(rows)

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
    table = copy / "build" / "wells" / "switch_cell_w40.spice"
    result = wells.run_proof(tmp_path / "run", "switch_cell_w40", netlists["switch_cell_w40"]["flat"],
                             table, "flat", 0.0)
    print(f"wells_attached = {result['wells_attached']} of 1 with the misspelled table")
    assert result["wells_attached"] != 1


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


def test_proof_output_without_figures_fails():
    with pytest.raises(wells.WellError, match="printed no"):
        wells.parse_proof("bias1 = 0 3.3\n", 1)


def test_garbled_proof_line_fails():
    text = "bias1 = 0 3.3\ndrive1_body = 1 2 3 nan?\ndrive1_well = 1 2 3 4\n"
    with pytest.raises(wells.WellError, match="not understood"):
        wells.parse_proof(text, 1)


def test_missing_table_fails(tmp_path):
    with pytest.raises(wells.WellError, match="missing"):
        wells.read_table(tmp_path / "absent.spice", "flat")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.spice"
    path.write_text(".lib flat\nxwell1 xdut.body xdut.nwell isolbox\n.endl flat\n")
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
