"""Commands as the README gives them"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def readme_command(start):
    """The README's command line that begins with start, in a code block."""
    lines = [line.strip() for line in (ROOT / "README.md").read_text().splitlines()]
    found = [line for line in lines if line.startswith(start)]
    if len(found) != 1:
        pytest.fail(f"the README holds {len(found)} command lines that begin with {start!r}, not one")
    return found[0]


def test_wells_proof_command_runs_from_the_root(built):
    command = readme_command("python -m ditlay.wells ")
    arguments = command.split()[1:]
    print(f"running the README's command from the project's root: {command}", flush=True)
    result = subprocess.run([sys.executable, *arguments], cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0
    counts = re.findall(r"^wells_attached = (\d+) of (\d+)$", result.stdout, re.M)
    assert len(counts) == 2
    assert all(attached == expected for attached, expected in counts)
