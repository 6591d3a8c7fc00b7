"""Python of the venv

The Makefile picks python3.11, then python3.12, because ihp-hdl21 7.0.0 refuses
Python 3.13, which is a plain Debian 13 machine's python3. Each case runs
`make python` with a PATH that holds only the interpreters of the case.
"""

import glob
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")


def interpreter(version):
    """A Python binary of one version on this machine, found on PATH, in pyenv's versions or in /usr/bin.

    Each candidate must run with an empty PATH, which passes over pyenv's
    shims, because they are scripts that look for bash on PATH.
    """
    candidates = [os.path.join(folder, f"python{version}") for folder in os.environ.get("PATH", "").split(os.pathsep)]
    pyenv = os.environ.get("PYENV_ROOT", "")
    if pyenv:
        candidates += sorted(glob.glob(os.path.join(pyenv, "versions", f"{version}*", "bin", f"python{version}")))
    candidates.append(f"/usr/bin/python{version}")
    for candidate in candidates:
        if not os.access(candidate, os.X_OK):
            continue
        result = subprocess.run([candidate, "-c", "import sys; print('%d.%d' % sys.version_info[:2])"],
                                capture_output=True, text=True, env={"PATH": ""}, timeout=60)
        if result.returncode == 0 and result.stdout.strip() == version:
            return candidate
    pytest.fail(f"no Python {version} on this machine to test the Makefile with")


def run_make(folder, *arguments):
    """make python in the project's root with only folder on PATH."""
    if MAKE is None:
        pytest.fail("make is not on PATH")
    environment = {"PATH": str(folder), "HOME": str(folder)}
    result = subprocess.run([MAKE, "--no-print-directory", "python", *arguments], cwd=ROOT,
                            capture_output=True, text=True, env=environment, timeout=120)
    print(f"make python {' '.join(arguments)}: exit {result.returncode}: {(result.stdout + result.stderr).strip()}",
          flush=True)
    return result


def path_of(tmp_path, **links):
    """A folder of links named as the Makefile looks for them."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, target in links.items():
        (folder / name.replace("_", ".")).symlink_to(target)
    return folder


def test_plain_debian13_machine_is_refused_with_the_need(tmp_path):
    latest = interpreter("3.13")
    result = run_make(path_of(tmp_path, python3=latest, python3_13=latest))
    assert result.returncode != 0
    assert "Python 3.11 or 3.12" in result.stderr
    assert "ihp-hdl21" in result.stderr


def test_python312_is_taken_when_it_is_the_only_one(tmp_path):
    result = run_make(path_of(tmp_path, python3=interpreter("3.13"), python3_12=interpreter("3.12")))
    assert result.returncode == 0
    assert "venv Python: python3.12 (3.12)" in result.stdout


def test_python311_comes_before_python312(tmp_path):
    result = run_make(path_of(tmp_path, python3_12=interpreter("3.12"), python3_11=interpreter("3.11")))
    assert result.returncode == 0
    assert "venv Python: python3.11 (3.11)" in result.stdout


def test_python311_that_does_not_run_is_passed_over(tmp_path):
    # A pyenv shim of a version that is not selected is on PATH but exits 127
    result = run_make(path_of(tmp_path, python3_11=tmp_path / "missing", python3_12=interpreter("3.12")))
    assert result.returncode == 0
    assert "venv Python: python3.12 (3.12)" in result.stdout


def test_python313_given_by_name_is_refused(tmp_path):
    latest = interpreter("3.13")
    result = run_make(path_of(tmp_path, python3_11=interpreter("3.11"), python3_13=latest), "PYTHON=python3.13")
    assert result.returncode != 0
    assert "Python 3.11 or 3.12" in result.stderr
