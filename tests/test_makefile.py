"""Python of the venv

The Makefile picks python3.11, then python3.12, because ihp-hdl21 7.0.0 refuses
Python 3.13, which is a plain Debian 13 machine's python3. Each case runs
`make python` with a PATH that holds only the interpreters of the case.
"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")


def interpreter(version, folder):
    """A stand-in for Python of one version, which answers the Makefile's two calls as that version.

    The Makefile only runs each candidate and reads its version, so a script
    stands in for versions that this machine may lack, such as 3.12 here.
    """
    path = Path(folder) / f"stand-in-{version}"
    path.write_text(f"#!/bin/sh\n# Stand-in for Python {version} in the Makefile's tests\necho {version}\n")
    path.chmod(0o755)
    return path


def running_interpreter():
    """The real Python that runs the tests, which the venv's rule accepts."""
    return Path(sys.executable).resolve()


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
    latest = interpreter("3.13", tmp_path)
    result = run_make(path_of(tmp_path, python3=latest, python3_13=latest))
    assert result.returncode != 0
    assert "Python 3.11 or 3.12" in result.stderr
    assert "ihp-hdl21" in result.stderr


def test_python312_is_taken_when_it_is_the_only_one(tmp_path):
    result = run_make(path_of(tmp_path, python3=interpreter("3.13", tmp_path), python3_12=interpreter("3.12", tmp_path)))
    assert result.returncode == 0
    assert "venv Python: python3.12 (3.12)" in result.stdout


def test_python311_comes_before_python312(tmp_path):
    result = run_make(path_of(tmp_path, python3_12=interpreter("3.12", tmp_path), python3_11=interpreter("3.11", tmp_path)))
    assert result.returncode == 0
    assert "venv Python: python3.11 (3.11)" in result.stdout


def test_python311_that_does_not_run_is_passed_over(tmp_path):
    # A pyenv shim of a version that is not selected is on PATH but exits 127
    result = run_make(path_of(tmp_path, python3_11=tmp_path / "missing", python3_12=interpreter("3.12", tmp_path)))
    assert result.returncode == 0
    assert "venv Python: python3.12 (3.12)" in result.stdout


def test_python313_given_by_name_is_refused(tmp_path):
    latest = interpreter("3.13", tmp_path)
    result = run_make(path_of(tmp_path, python3_11=interpreter("3.11", tmp_path), python3_13=latest), "PYTHON=python3.13")
    assert result.returncode != 0
    assert "Python 3.11 or 3.12" in result.stderr


def test_real_python_of_the_tests_is_taken(tmp_path):
    version = "%d.%d" % sys.version_info[:2]
    result = run_make(path_of(tmp_path, **{f"python{version.replace('.', '_')}": running_interpreter()}))
    assert result.returncode == 0
    assert f"venv Python: python{version} ({version})" in result.stdout
