"""Switch cell: resistor rows at short and wide resistors"""

import json
import subprocess
from pathlib import Path

import pytest

from ditlay import build, devices, wide_space
from ditlay.primitives import switch_cell

ROOT = Path(__file__).resolve().parents[1]

FOLDER = "build/resistor_cases"

# Three draws of the size probe (seed 20261220) that failed DRC or LVS, then
# two cells whose outer resistor heads lie over each other's drop on Metal2
DRAWN = {
    "short_rb_and_rnw": switch_cell.SwitchCellParams(
        "2.51", 9, group_fingers=2, rg=1198.3, rb=457.4, rnw=421.8),
    "wide_rows_rg_over_rb": switch_cell.SwitchCellParams(
        "8.94", 3, length="0.6", group_fingers=9, rg=921.9, rb=713.3, rnw=20348.8, resistor_width=2),
    "wide_rows": switch_cell.SwitchCellParams(
        "6.17", 1, group_fingers=18, rg=359.4, rb=1620, rnw=1098.2, resistor_width=2),
    "rg_head_over_rnw_head": switch_cell.SwitchCellParams(
        "1", 2, rg=round(devices.rppd_resistance("0.5", 2), 1), rnw=round(devices.rppd_resistance("0.5", 4), 1)),
    "rb_head_over_rnw_head": switch_cell.SwitchCellParams(
        "1", 2, rb=round(devices.rppd_resistance("0.5", 1), 1), rnw=round(devices.rppd_resistance("0.5", 5), 1)),
}


@pytest.fixture(scope="module")
def drawn():
    """Every case's GDS and netlist in FOLDER, by case."""
    paths = {}
    for case, params in DRAWN.items():
        print(f"drawing {case} as {params.name}", flush=True)
        canvas = switch_cell.layout(params)
        paths[case] = ROOT / FOLDER / "gds" / f"{params.name}.gds"
        canvas.write(paths[case])
        build.write_netlist(switch_cell.netlist(params), ROOT / FOLDER / "netlist" / f"{params.name}.spice")
    return paths


@pytest.fixture(scope="module")
def report(drawn, signoff_command, tmp_path_factory):
    """drc and lvs items of every case, from one scratch sign-off run."""
    names = [DRAWN[case].name for case in drawn]

    # signoff run refuses a cell outside library.cells, so a scratch configuration lists them
    configuration = tmp_path_factory.mktemp("signoff") / "resistor_rows.toml"
    configuration.write_text("\n".join([
        "# Scratch configuration of the resistor-row cases",
        'include = "signoff/primitives.limits.toml"',
        "[library]",
        "cells = [" + ", ".join(f'"{name}"' for name in names) + "]",
        f'layout = "{FOLDER}/gds/{{cell}}.gds"',
        f'schematic = "{FOLDER}/netlist/{{cell}}.spice"',
    ]) + "\n")
    print(f"signoff run {configuration.name} --only drc,lvs", flush=True)
    subprocess.run([signoff_command, "run", str(configuration), "--only", "drc,lvs"], cwd=ROOT,
                   capture_output=True, text=True, timeout=1200)
    path = ROOT / "build" / "signoff" / "resistor_rows" / "report.json"
    if not path.exists():
        pytest.fail(f"signoff wrote no {path.relative_to(ROOT)}")
    checks = json.loads(path.read_text())["checks"]
    items = {}
    for check in ("drc", "lvs"):
        if check not in checks:
            pytest.fail(f"signoff's report holds no {check} check")
        for item in checks[check]["items"]:
            cell = item["name"].split("/")[0]
            items.setdefault((check, cell), []).append(item)
    return items


@pytest.mark.parametrize("check", ["drc", "lvs"])
@pytest.mark.parametrize("case", list(DRAWN))
def test_resistor_rows_are_clean(report, check, case):
    name = DRAWN[case].name
    items = report.get((check, name))
    assert items, f"signoff's {check} reported nothing on {name}"
    failed = [f"{item['name']}: {item['text']}" for item in items if item["status"] != "pass"]
    print(f"{check} {case} ({name}): {len(items) - len(failed)} of {len(items)} items passed", flush=True)
    assert failed == []


@pytest.mark.parametrize("case", list(DRAWN))
def test_port_drops_keep_the_wide_line_space(drawn, case):
    # signoff's drc passes two wide Metal2 lines that break rule M2.e, so the own check measures them
    findings = wide_space.check_file(drawn[case])
    for finding in findings:
        print(f"{case}: {finding.line()}", flush=True)
    assert [fault for finding in findings for fault in finding.faults] == []


def test_outer_heads_clear_the_heads_below():
    rules = switch_cell.kit()

    # Each drop is 0.7 um wide, over the 0.39 um of rule Mn.e, so two drops
    # stand 0.24 um apart. Rnw of 4 um with Rg of 2.92 or 2.94 um puts Rg's
    # head just inside and just at that space before any shift.
    clearance = 0.7 + 0.24
    assert 2 * switch_cell.HEAD_PAD == 0.7 and float(rules.rule("Mn_e")) == 0.24
    lengths = [0.5, 1.0, 1.9, 2.0, 2.1, 2.92, 2.94, 4.0, 23.0, 96.0]
    checked = 0
    for rnw in lengths:
        for rg in lengths:
            for rb in lengths:
                sizes = {"rnw": rnw, "rg": rg, "rb": rb}
                starts = switch_cell._row_starts(rules, 0.0, sizes)
                heads = {name: starts[name] + sizes[name] for name in sizes}
                assert starts["rg"] >= starts["rnw"] + switch_cell.ROW_STEP
                assert starts["rb"] >= starts["rg"] + switch_cell.ROW_STEP
                for upper, lower in (("rg", "rnw"), ("rb", "rnw"), ("rb", "rg")):
                    assert abs(heads[upper] - heads[lower]) >= clearance - 1e-9, (sizes, upper, lower)
                checked += 1
    print(f"{checked} length triples keep every outer head {clearance:.2f} um from the heads below", flush=True)
