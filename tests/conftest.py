"""Shared fixtures of the tests"""

import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def values_csv(folder, rows, netlist="schematic"):
    """A values.csv in folder as signoff writes it, of {row: {where: value}}, in the order given."""
    path = folder / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    for row, corners in rows.items():
        for corner, value in corners.items():
            lines.append(f"{row},{corner},{value},dB,{netlist}")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="session")
def built():
    """Every GDS and netlist, built once into build/ at the project's root."""
    from ditlay import build

    print("\nbuilding every cell into build/", flush=True)
    build.build(ROOT / "build")
    return ROOT / "build"


@pytest.fixture(scope="session")
def signoff_command():
    """The sign-off command; the tests that need it fail when it is missing."""
    command = shutil.which("signoff")
    if command is None:
        pytest.fail("signoff is not on PATH")
    return command


@pytest.fixture(scope="session")
def extract(built, signoff_command):
    """A function that runs signoff extract on one built cell and returns its extracted netlist."""
    import subprocess

    def run(name):
        print(f"signoff extract {name}", flush=True)
        result = subprocess.run([signoff_command, "extract", "signoff/primitives.toml", name],
                                cwd=ROOT, capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            pytest.fail(f"signoff extract {name} failed:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        return ROOT / "build" / "extracted" / f"{name}.spice"

    return run


@pytest.fixture
def kit_environment(monkeypatch):
    """The environment variables that name the kit, restored after the test."""
    for name in ("PDK_ROOT", "PDK"):
        if name in os.environ:
            monkeypatch.setenv(name, os.environ[name])
    return monkeypatch
